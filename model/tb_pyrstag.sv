// pyrstag model testbench
`timescale 1ps/1fs

module tb_pyrstag;

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_PS = 1.0;
    localparam real RAMP_START_DBM = -40.0;
    localparam real RAMP_STEP_DB = 0.5;
    localparam int RAMP_STEPS = 93;

    real rfin_i = 0.0;
    real rfin_q = 0.0;
    real rfout_i;
    real rfout_q;
    logic en = 1'b0;
    real vcc = 0.9;
    real vddb = 1.2;
    real icc;
    real iddb;

    real known_rfin_i = 0.0;
    real known_rfout_i;
    real known_rfout_q;
    logic known_en = 1'b0;
    real known_icc;
    real known_iddb;

    real unset_rfout_i;
    real unset_rfout_q;
    real unset_icc;
    real unset_iddb;

    pyrstag #(
`include "pyrstag_tt.svh"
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

    // A set with known numbers: 10 dB a block, no compression or AM-PM within
    // reach, and a detector that is clamped at BMAX_UA above 0.2 V, so that
    // the boost does not depend on block 2's own output.
    pyrstag #(
        .G1_DB(10.0), .G1_DEG(0.0), .TAU1_PS(10.0), .A1_V(1.0e3), .P1(1.0), .S1(0.5),
        .PHI1_DEG(0.0), .APHI1_V(1.0e3), .Q1(2.0), .ICC1_MA(5.0), .DICC1_MA(0.0),
        .AI1_V(1.0), .DIB1_MA(0.0),
        .G2_DB(10.0), .G2_DEG(0.0), .TAU2_PS(10.0), .A2_V(1.0e3), .P2(1.0), .S2(0.5),
        .PHI2_DEG(0.0), .APHI2_V(1.0e3), .Q2(2.0), .ICC2_MA(10.0), .DICC2_MA(0.0),
        .AI2_V(1.0), .DIB2_MA(0.0),
        .G3_DB(10.0), .G3_DEG(0.0), .TAU3_PS(10.0), .A3_V(1.0e3), .P3(1.0), .S3(0.5),
        .PHI3_DEG(0.0), .APHI3_V(1.0e3), .Q3(2.0), .ICC3_MA(40.0), .DICC3_MA(0.0),
        .AI3_V(1.0), .DIB3_MA(0.0),
        .B_UA(100.0), .AB_V(0.1), .NB(2.0), .BMAX_UA(200.0), .SHARE2(0.5),
        .KIDDB(1.5), .TAUB_NS(1.0),
        .KB2_DB_PER_UA(0.02), .IB2_UA(100.0), .KPHI2_DEG_PER_UA(-0.05), .IPHI2_UA(100.0),
        .KICC2_MA_PER_UA(0.1), .TAUCT2_NS(2.0),
        .KB3_DB_PER_UA(0.01), .IB3_UA(200.0), .KPHI3_DEG_PER_UA(-0.02), .IPHI3_UA(400.0),
        .KICC3_MA_PER_UA(0.12), .TAUCT3_NS(3.0),
        .ICC0_MA(0.0), .IDDB_MA(15.0), .ICC_OFF_UA(10.0), .IDDB_OFF_UA(100.0),
        .TON_NS(10.0), .TOFF_NS(10.0),
        .VCC_MIN(0.855), .VCC_MAX(0.945), .VDDB_MIN(1.14), .VDDB_MAX(1.26)
    ) known (
        .rfin_i(known_rfin_i),
        .rfin_q(0.0),
        .rfout_i(known_rfout_i),
        .rfout_q(known_rfout_q),
        .en(known_en),
        .vcc(vcc),
        .vddb(vddb),
        .icc(known_icc),
        .iddb(known_iddb)
    );

    pyrstag unset (
        .rfin_i(rfin_i),
        .rfin_q(rfin_q),
        .rfout_i(unset_rfout_i),
        .rfout_q(unset_rfout_q),
        .en(en),
        .vcc(vcc),
        .vddb(vddb),
        .icc(unset_icc),
        .iddb(unset_iddb)
    );

    // timing and limits of the instance under test
    real chain_delay_ps = dut.TAU1_PS + dut.TAU2_PS + dut.TAU3_PS;
    real hold_ps = chain_delay_ps + 10.0;
    real boost_lag_ps = 1000.0 * (dut.TAUB_NS + (dut.TAUCT2_NS > dut.TAUCT3_NS ?
                                                  dut.TAUCT2_NS : dut.TAUCT3_NS));
    real settle_ps = hold_ps + 8.0 * boost_lag_ps;
    real turn_on_ps = dut.TON_NS * 1000.0;
    real turn_off_ps = dut.TOFF_NS * 1000.0;
    real small_signal_db = dut.G1_DB + dut.G2_DB + dut.G3_DB;
    real small_signal_deg = dut.G1_DEG + dut.G2_DEG + dut.G3_DEG;

    int checks = 0;
    int failures = 0;
    int samples = 0;
    int nonnumber_samples = 0;
    int unknown_samples = 0;

    bit watching = 1'b0;
    real peak_amplitude = 0.0;
    real least_amplitude = 0.0;

    // Helpers

    function automatic bit is_number(input real value);
        return value - value == 0.0;
    endfunction

    function automatic real available_amplitude(input real power_dbm);
        return $sqrt(100.0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
    endfunction

    function automatic real wrap_deg(input real angle);
        real wrapped;
        wrapped = angle - 360.0 * $floor(angle / 360.0);
        return wrapped > 180.0 ? wrapped - 360.0 : wrapped;
    endfunction

    function automatic real output_amplitude();
        return $hypot(rfout_i, rfout_q);
    endfunction

    function automatic real output_phase_deg();
        return $atan2(rfout_q, rfout_i) * 180.0 / PI;
    endfunction

    function automatic bit output_zero();
        return rfout_i == 0.0 && rfout_q == 0.0;
    endfunction

    function automatic bit currents_off();
        return $abs(icc - 1.0e-6 * dut.ICC_OFF_UA) < 1.0e-12 &&
               $abs(iddb - 1.0e-6 * dut.IDDB_OFF_UA) < 1.0e-12;
    endfunction

    function automatic bit currents_on();
        return icc > 1.0e-3 * (dut.ICC1_MA + dut.ICC2_MA + dut.ICC3_MA) &&
               iddb > 0.5e-3 * dut.IDDB_MA;
    endfunction

    task automatic check(input bit condition, input string description);
        checks = checks + 1;
        if (condition)
            $display("PASS %s", description);
        else begin
            failures = failures + 1;
            $display("FAIL %s", description);
        end
    endtask

    task automatic drive(input real power_dbm, input real phase_deg);
        rfin_i = available_amplitude(power_dbm) * $cos(phase_deg * PI / 180.0);
        rfin_q = available_amplitude(power_dbm) * $sin(phase_deg * PI / 180.0);
    endtask

    task automatic watch_start();
        peak_amplitude = output_amplitude();
        least_amplitude = output_amplitude();
        watching = 1'b1;
    endtask

    // Monitors

    // sample every output and enable change
    always @(rfout_i, rfout_q, icc, iddb, en, dut.powered, dut.active) begin
        samples = samples + 1;
        if (!(is_number(rfout_i) && is_number(rfout_q) && is_number(icc) &&
              is_number(iddb)))
            nonnumber_samples = nonnumber_samples + 1;
        if ($isunknown(dut.powered) || $isunknown(dut.active) ||
            $isunknown(dut.enable_unknown) || $isunknown(dut.enable_target))
            unknown_samples = unknown_samples + 1;
    end

    always @(rfout_i, rfout_q)
        if (watching) begin
            if (output_amplitude() > peak_amplitude)
                peak_amplitude = output_amplitude();
            if (output_amplitude() < least_amplitude)
                least_amplitude = output_amplitude();
        end

    // Tests

    task automatic test_parameters();
        #(STEP_PS);
        check(dut.parameters_valid && dut.message_count == 0,
              "parameters: the tt set is accepted without a message");
        check(!unset.parameters_valid && unset.message_count == 1,
              "parameters: the defaults are rejected with one message");
    endtask

    task automatic test_enable();
        real start_ps;
        int messages;

        // check the off state
        #(5000.0);
        check(output_zero() && currents_off(), "enable: output 0 and off currents with en low");

        // drive while off, twice
        messages = dut.message_count;
        drive(-40.0, 0.0);
        #(1000.0);
        drive(-39.0, 0.0);
        #(1000.0);
        check(dut.message_count == messages + 1 && output_zero() && currents_off(),
              "enable: drive while off gives one message and no output");

        // pulse en high for half the turn-on time
        watch_start();
        en = 1'b1;
        #(0.5 * turn_on_ps);
        en = 1'b0;
        #(turn_on_ps + turn_off_ps);
        watching = 1'b0;
        check(peak_amplitude == 0.0 && !dut.powered && currents_off(),
              "enable: an en pulse shorter than TON_NS leaves the amplifier off");
        check(dut.message_count == messages + 1,
              "enable: no second drive message in the same off period");

        // turn on, one step either side of TON_NS
        en = 1'b1;
        start_ps = $realtime;
        #(turn_on_ps - STEP_PS);
        check(output_zero() && currents_off(), "enable: output still 0 one step before TON_NS");
        #(2.0 * STEP_PS);
        check(output_amplitude() > 0.0 && currents_on(),
              "enable: output and currents on one step after TON_NS");
        #(hold_ps);

        // pulse en low for half the turn-off time
        watch_start();
        en = 1'b0;
        #(0.5 * turn_off_ps);
        en = 1'b1;
        #(turn_on_ps + turn_off_ps);
        watching = 1'b0;
        check(least_amplitude > 0.0 && dut.powered,
              "enable: an en pulse shorter than TOFF_NS leaves the amplifier on");

        // turn off, one step either side of TOFF_NS
        en = 1'b0;
        #(turn_off_ps - STEP_PS);
        check(output_amplitude() > 0.0, "enable: output still on one step before TOFF_NS");
        #(2.0 * STEP_PS);
        check(output_zero() && currents_off(), "enable: output 0 and off currents one step after TOFF_NS");

        // turn on for the next tests
        drive(-40.0, 0.0);
        en = 1'b1;
        #(turn_on_ps + hold_ps);
    endtask

    task automatic test_small_signal();
        real gain_db;
        real phase_deg;

        // drive -60 dBm at 30 degrees, where a soft knee takes no 0.01 dB
        drive(-60.0, 30.0);
        #(hold_ps);
        gain_db = 20.0 * $log10(output_amplitude() / $hypot(rfin_i, rfin_q));
        phase_deg = wrap_deg(output_phase_deg() - 30.0 - small_signal_deg);
        $display("tb_pyrstag: small-signal gain %.4f dB (sum %.4f dB), phase error %.4f deg",
                 gain_db, small_signal_db, phase_deg);
        check($abs(gain_db - small_signal_db) < 0.01,
              "small signal: gain is G1_DB + G2_DB + G3_DB within 0.01 dB");
        check($abs(phase_deg) < 0.1,
              "small signal: phase is G1_DEG + G2_DEG + G3_DEG within 0.1 deg");
    endtask

    task automatic test_delay();
        real first_amplitude;
        real first_phase_deg;
        real ratio_db;
        real turn_deg;

        // settle at -70 dBm, 0 degrees
        drive(-70.0, 0.0);
        #(hold_ps);
        first_amplitude = output_amplitude();
        first_phase_deg = output_phase_deg();

        // step up 10 dB and 90 degrees, then down again 10 ps later
        drive(-60.0, 90.0);
        #(10.0);
        drive(-70.0, 0.0);
        #(chain_delay_ps - 10.0 - 0.01);
        check($abs(output_amplitude() - first_amplitude) < 1.0e-12 * first_amplitude,
              "delay: output unchanged 0.01 ps before the chain delay");
        #(0.02);
        ratio_db = 20.0 * $log10(output_amplitude() / first_amplitude);
        turn_deg = wrap_deg(output_phase_deg() - first_phase_deg);
        check($abs(ratio_db - 10.0) < 0.05 && $abs(turn_deg - 90.0) < 0.5,
              "delay: the step arrives 0.01 ps after the chain delay");
        #(10.0);
        check($abs(output_amplitude() - first_amplitude) < 1.0e-9 * first_amplitude,
              "delay: a second change 10 ps later arrives 10 ps later");
        #(hold_ps);
    endtask

    task automatic test_ramp();
        real pin_dbm;
        real pout_dbm;
        real gain_db;
        real last_pout_dbm;
        real last_gain_db;
        real first_icc;
        real first_iddb;
        real last_icc;
        real last_iddb;
        real peak_gain_db;
        real peak_pin_dbm;
        real gains_db[RAMP_STEPS];
        int peak_step;
        bit power_rises;
        bit gain_falls;
        bit currents_rise;

        power_rises = 1'b1;
        gain_falls = 1'b1;
        currents_rise = 1'b1;
        peak_gain_db = -1.0e9;
        peak_pin_dbm = RAMP_START_DBM;

        // step from -40 to +6 dBm, each step held until the boost settles
        for (int step = 0; step < RAMP_STEPS; step++) begin
            pin_dbm = RAMP_START_DBM + RAMP_STEP_DB * step;
            drive(pin_dbm, 0.0);
            #(settle_ps);
            pout_dbm = 10.0 * $log10(output_amplitude() * output_amplitude() / 100.0 / 1.0e-3);
            gain_db = pout_dbm - pin_dbm;
            gains_db[step] = gain_db;
            if (gain_db > peak_gain_db) begin
                peak_gain_db = gain_db;
                peak_pin_dbm = pin_dbm;
                peak_step = step;
            end
            if (step == 0) begin
                first_icc = icc;
                first_iddb = iddb;
            end else begin
                if (!(pout_dbm > last_pout_dbm))
                    power_rises = 1'b0;
                if (icc < last_icc || iddb < last_iddb)
                    currents_rise = 1'b0;
            end
            last_pout_dbm = pout_dbm;
            last_gain_db = gain_db;
            last_icc = icc;
            last_iddb = iddb;
        end
        $display("tb_pyrstag: at +6 dBm %.3f dBm out, gain %.3f dB, icc %.3f mA, iddb %.4f mA",
                 last_pout_dbm, last_gain_db, 1.0e3 * last_icc, 1.0e3 * last_iddb);
        $display("tb_pyrstag: peak gain %.3f dB at %.1f dBm, %.3f dB over small signal",
                 peak_gain_db, peak_pin_dbm, peak_gain_db - small_signal_db);
        for (int step = peak_step + 1; step < RAMP_STEPS; step++)
            if (!(gains_db[step] < gains_db[step - 1]))
                gain_falls = 1'b0;

        check(power_rises, "ramp: output power rises at every step");
        check(gain_falls && peak_gain_db - last_gain_db > 1.0,
              "ramp: gain falls at every step after its peak, by over 1 dB at +6 dBm");
        check(currents_rise && last_icc > first_icc && last_iddb > first_iddb,
              "ramp: icc and iddb rise with drive");
    endtask

    // Expected figures of the known set, from its equations:
    // below 0.1 V at the stage-2 collectors the boost is off and the gain is
    // 30 dB. At 0.03 V in the detector is clamped at 200 uA, so I3 = 200 uA
    // and I2 = 100 uA, and the gain is 30 + 2 (1 - e^-1) + 2 (1 - e^-1) dB,
    // the phase -5 (1 - e^-1) - 8 (1 - e^-0.5) deg, icc 55 + 0.1 * 100 +
    // 0.12 * 200 mA and iddb 15 + 1.5 * 300e-3 mA.
    task automatic test_known_boost();
        real gain_db;
        real phase_deg;
        real expected_db;
        real expected_deg;

        // drive in the dead zone and turn on
        known_rfin_i = 0.005;
        known_en = 1'b1;
        #(10000.0 + 100000.0);
        gain_db = 20.0 * $log10($hypot(known_rfout_i, known_rfout_q) / known_rfin_i);
        check($abs(gain_db - 30.0) < 1.0e-6 && known.detector_ua == 0.0,
              "boost: 30 dB and no boost below the detector threshold");

        // turn off, drive into the clamp, then time the detector lag after turn-on
        known_en = 1'b0;
        #(10000.0 + 100000.0);
        known_rfin_i = 0.03;
        #(1000.0);
        known_en = 1'b1;
        wait (known.powered);
        #(1000.0 - 0.5 * known.BOOST_STEP_PS);
        $display("tb_pyrstag: known detector %.6f uA after 1 ns, expected %.6f uA",
                 known.detector_ua, 200.0 * (1.0 - $exp(-1.0)));
        check($abs(known.detector_ua - 200.0 * (1.0 - $exp(-1.0))) < 1.0e-6,
              "boost: the detector reaches 1 - 1/e of its target after TAUB_NS");

        // settle and compare with the hand figures
        #(100000.0);
        gain_db = 20.0 * $log10($hypot(known_rfout_i, known_rfout_q) / known_rfin_i);
        phase_deg = $atan2(known_rfout_q, known_rfout_i) * 180.0 / PI;
        expected_db = 30.0 + 4.0 * (1.0 - $exp(-1.0));
        expected_deg = -5.0 * (1.0 - $exp(-1.0)) - 8.0 * (1.0 - $exp(-0.5));
        $display("tb_pyrstag: known boost %.6f dB, %.6f deg, icc %.6f mA, iddb %.6f mA",
                 gain_db, phase_deg, 1.0e3 * known_icc, 1.0e3 * known_iddb);
        check($abs(gain_db - expected_db) < 1.0e-4,
              $sformatf("boost: gain %.4f dB at 0.03 V within 1e-4 dB", expected_db));
        check($abs(phase_deg - expected_deg) < 1.0e-3,
              $sformatf("boost: phase %.4f deg at 0.03 V within 1e-3 deg", expected_deg));
        check($abs(known_icc - 89.0e-3) < 1.0e-9 && $abs(known_iddb - 15.45e-3) < 1.0e-9,
              "boost: icc 89 mA and iddb 15.45 mA with 100 and 200 uA in the centre taps");

        // the boost decays with en low
        known_en = 1'b0;
        #(10000.0 + 100000.0);
        check(known.detector_ua == 0.0 && known.tap2_ua == 0.0 && known.tap3_ua == 0.0,
              "boost: the centre-tap currents return to 0 with en low");
    endtask

    task automatic expect_fault(input string description, input int messages);
        check(output_zero() && currents_off() && dut.message_count == messages + 1,
              {"bad input: ", description, " gives output 0, off currents, one message"});
    endtask

    task automatic expect_recovery(input string description, input real normal_amplitude);
        #(hold_ps);
        check($abs(output_amplitude() - normal_amplitude) < 1.0e-9 * normal_amplitude,
              {"bad input: output returns after ", description});
    endtask

    // Each fault is applied twice and must give one message, then cleared.
    task automatic test_bad_inputs();
        real normal_amplitude;
        real nan;
        real infinity;
        int messages;

        nan = $sqrt(-1.0);
        infinity = 1.0 / 0.0;
        // let the boost land on its target from the top of the ramp
        drive(-20.0, 0.0);
        #(hold_ps + 40.0 * boost_lag_ps);
        normal_amplitude = output_amplitude();

        // put NaN on rfin_i
        messages = dut.message_count;
        rfin_i = nan;
        #(1000.0);
        rfin_q = 0.001;
        #(1000.0);
        expect_fault("NaN on rfin_i", messages);
        drive(-20.0, 0.0);
        expect_recovery("NaN on rfin_i", normal_amplitude);

        // put infinity on rfin_q
        messages = dut.message_count;
        rfin_q = infinity;
        #(1000.0);
        rfin_q = -infinity;
        #(1000.0);
        expect_fault("infinite rfin_q", messages);
        drive(-20.0, 0.0);
        expect_recovery("infinite rfin_q", normal_amplitude);

        // drop vcc to 0.8 V
        messages = dut.message_count;
        vcc = 0.8;
        #(1000.0);
        vcc = 0.79;
        #(1000.0);
        expect_fault("vcc at 0.8 V", messages);
        vcc = 0.9;
        expect_recovery("vcc at 0.8 V", normal_amplitude);

        // raise vcc to 1.0 V
        messages = dut.message_count;
        vcc = 1.0;
        #(1000.0);
        vcc = 1.01;
        #(1000.0);
        expect_fault("vcc at 1.0 V", messages);
        vcc = 0.9;
        expect_recovery("vcc at 1.0 V", normal_amplitude);

        // drop vddb to 1.1 V
        messages = dut.message_count;
        vddb = 1.1;
        #(1000.0);
        vddb = 1.09;
        #(1000.0);
        expect_fault("vddb at 1.1 V", messages);
        vddb = 1.2;
        expect_recovery("vddb at 1.1 V", normal_amplitude);

        // leave en unknown
        messages = dut.message_count;
        en = 1'bx;
        #(1000.0);
        en = 1'bz;
        #(1000.0);
        expect_fault("en = x", messages);
        en = 1'b1;
        expect_recovery("en = x", normal_amplitude);
    endtask

    task automatic test_samples();
        check(!unset.parameters_valid && unset_rfout_i == 0.0 && unset_rfout_q == 0.0 &&
              unset_icc == 0.0 && unset_iddb == 0.0,
              "parameters: the rejected instance keeps its outputs at 0");
        check(samples > 0 && nonnumber_samples == 0,
              $sformatf("samples: all %0d output samples are numbers", samples));
        check(unknown_samples == 0, "samples: en-derived logic never x or z");
    endtask

    initial begin
        $display("tb_pyrstag: chain delay %g ps, TON_NS %g, TOFF_NS %g",
                 chain_delay_ps, dut.TON_NS, dut.TOFF_NS);
        test_parameters();
        test_known_boost();
        test_enable();
        test_small_signal();
        test_delay();
        test_ramp();
        test_bad_inputs();
        test_samples();

        $display("tb_pyrstag: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_pyrstag: %0d checks failed", failures);
        $finish;
    end

endmodule
