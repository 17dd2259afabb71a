// pyrstag model measurements
`timescale 1ps/1fs

module pyrstag_measure;

    localparam real PI = 3.14159265358979323846;
    localparam real SMALL_SIGNAL_DBM = -40.0;
    localparam real RAMP_START_DBM = -40.0;
    localparam int RAMP_STEPS = 461;
    localparam real RAMP_STEP_DB = 0.1;

    real rfin_i = 0.0;
    real rfin_q = 0.0;
    real rfout_i;
    real rfout_q;
    logic en = 1'b0;
    real vcc = 0.0;
    real vddb = 0.0;
    real icc;
    real iddb;

    pyrstag #(
`include "pyrstag_params.svh"
    ) dut (
        .rfin_i(rfin_i),
        .rfin_q(rfin_q),
        .rfout_i(rfout_i),
        .rfout_q(rfout_q),
        .en(en),
        .vcc(vcc),
        .vddb(vddb),
        .icc(icc),
        .iddb(iddb)
    );

    // timing from the instance's parameters
    real chain_delay_ps = dut.TAU1_PS + dut.TAU2_PS + dut.TAU3_PS;
    real hold_ps = chain_delay_ps + 10.0;
    // The boost follows the drive through two lags in series, the detector's
    // and the slower centre tap's: eight of their sum leave 3e-4 of a step.
    real boost_lag_ps = 1000.0 * (dut.TAUB_NS + (dut.TAUCT2_NS > dut.TAUCT3_NS ?
                                                  dut.TAUCT2_NS : dut.TAUCT3_NS));
    real settle_ps = hold_ps + 8.0 * boost_lag_ps;
    real turn_on_ps = dut.TON_NS * 1000.0;
    // give up on a transition after ten enable times
    real give_up_ps = 10.0 * (dut.TON_NS + dut.TOFF_NS) * 1000.0 + 1000.0;

    real drive_dbm;
    string out_file;

    function automatic real available_amplitude(input real power_dbm);
        return $sqrt(100.0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
    endfunction

    function automatic real power_dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / 100.0 / 1.0e-3);
    endfunction

    function automatic real wrap_deg(input real angle);
        real wrapped;
        wrapped = angle - 360.0 * $floor(angle / 360.0);
        return wrapped > 180.0 ? wrapped - 360.0 : wrapped;
    endfunction

    function automatic real output_amplitude();
        return $hypot(rfout_i, rfout_q);
    endfunction

    // drive one level and let it through the chain and the boost lags
    task automatic apply_drive(input real level_dbm, input real wait_ps);
        rfin_i = available_amplitude(level_dbm);
        rfin_q = 0.0;
        #(wait_ps);
    endtask

    // wait until the output amplitude is within a tolerance of a target
    task wait_output(input real target, input real tolerance);
        bit reached;
        reached = 1'b0;
        fork
            begin
                while ($abs(output_amplitude() - target) > tolerance)
                    @(rfout_i, rfout_q);
                reached = 1'b1;
            end
            #(give_up_ps);
        join_any
        disable fork;
        if (!reached)
            $fatal(1, "pyrstag_measure: output did not reach %g V within %.3f ns",
                   target, give_up_ps / 1000.0);
    endtask

    initial begin : measure
        real gain_db;
        real phase_deg;
        real small_signal_phase_deg;
        real pin_dbm;
        real pout_dbm;
        real icc_ma;
        real iddb_ma;
        real pae_pct;
        real final_amplitude;
        realtime edge_time;
        integer file;

        // read the run's settings
        if (!$value$plusargs("vcc=%f", vcc))
            $fatal(1, "pyrstag_measure: +vcc=V is missing");
        if (!$value$plusargs("vddb=%f", vddb))
            $fatal(1, "pyrstag_measure: +vddb=V is missing");
        if (!$value$plusargs("drive_dbm=%f", drive_dbm))
            $fatal(1, "pyrstag_measure: +drive_dbm=P is missing");
        if (!$value$plusargs("out=%s", out_file))
            $fatal(1, "pyrstag_measure: +out=FILE is missing");
        $display("pyrstag_measure: vcc %g V, vddb %g V, drive %g dBm, chain delay %g ps, settling %g ns",
                 vcc, vddb, drive_dbm, chain_delay_ps, settle_ps / 1000.0);

        // hold en low, then turn the amplifier on
        #(1000.0);
        en = 1'b1;
        #(turn_on_ps + hold_ps);
        if (!dut.powered || !dut.active)
            $fatal(1, "pyrstag_measure: the model is not on after TON_NS (see its messages)");

        // read the idle currents without drive
        icc_ma = 1.0e3 * icc;
        iddb_ma = 1.0e3 * iddb;

        // measure the small-signal gain and phase
        apply_drive(SMALL_SIGNAL_DBM, settle_ps);
        if (!(output_amplitude() > 0.0))
            $fatal(1, "pyrstag_measure: no output at %g dBm", SMALL_SIGNAL_DBM);
        gain_db = 20.0 * $log10(output_amplitude() / rfin_i);
        small_signal_phase_deg = wrap_deg($atan2(rfout_q, rfout_i) * 180.0 / PI);
        $display("model_gss_db = %.6g", gain_db);
        $display("model_phase_deg = %.6g", small_signal_phase_deg);
        $display("model_icc_idle_ma = %.6g", icc_ma);
        $display("model_iddb_idle_ma = %.6g", iddb_ma);

        // step the power ramp into the file
        file = $fopen(out_file, "w");
        if (file == 0)
            $fatal(1, "pyrstag_measure: cannot write %s", out_file);
        $fdisplay(file, "pin_dbm pout_dbm gain_db phase_deg icc_ma iddb_ma pae_pct");
        for (int step = 0; step < RAMP_STEPS; step++) begin
            pin_dbm = RAMP_START_DBM + RAMP_STEP_DB * step;
            apply_drive(pin_dbm, settle_ps);
            pout_dbm = power_dbm(output_amplitude());
            gain_db = pout_dbm - pin_dbm;
            phase_deg = wrap_deg($atan2(rfout_q, rfout_i) * 180.0 / PI -
                                 small_signal_phase_deg);
            icc_ma = 1.0e3 * icc;
            iddb_ma = 1.0e3 * iddb;
            pae_pct = 100.0 * 1.0e-3 * ($pow(10.0, pout_dbm / 10.0) -
                                        $pow(10.0, pin_dbm / 10.0)) /
                      (vcc * icc + vddb * iddb);
            $fdisplay(file, "%.6g %.6g %.6g %.6g %.6g %.6g %.6g", pin_dbm, pout_dbm,
                      gain_db, phase_deg, icc_ma, iddb_ma, pae_pct);
        end
        $fclose(file);
        $display("pyrstag_measure: wrote %0d steps to %s", RAMP_STEPS, out_file);

        // measure the gain at the one drive level, settled from the top of the ramp
        apply_drive(drive_dbm, 3.0 * settle_ps);
        final_amplitude = output_amplitude();
        $display("model_gain_drive_db = %.6g", power_dbm(final_amplitude) - drive_dbm);
        if (!(final_amplitude > 0.0))
            $fatal(1, "pyrstag_measure: no output at %g dBm", drive_dbm);

        // time the turn-off
        en = 1'b0;
        edge_time = $realtime;
        wait_output(0.0, 0.0);
        $display("model_turn_off_ns = %.6g", ($realtime - edge_time) / 1000.0);

        // time the turn-on, to within 5% of the final amplitude
        #(hold_ps);
        en = 1'b1;
        edge_time = $realtime;
        wait_output(final_amplitude, 0.05 * final_amplitude);
        $display("model_turn_on_ns = %.6g", ($realtime - edge_time) / 1000.0);

        $display("pyrstag_measure: done");
        $finish;
    end

endmodule
