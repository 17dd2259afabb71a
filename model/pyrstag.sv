// pyrstag real-number model
`timescale 1ps/1fs

module pyrstag (
    input  real  rfin_i,
    input  real  rfin_q,
    output real  rfout_i,
    output real  rfout_q,
    input  logic en,
    input  real  vcc,
    input  real  vddb,
    output real  icc,
    output real  iddb
);

    // Every default is the unset marker, so an instance without a corner's
    // parameter file, or a file that lacks a line, is rejected at time 0.
    localparam real UNSET = -1.0e30;

    // block 1: incident wave at rfin to the stage-1 collectors
    parameter real G1_DB = UNSET;
    parameter real G1_DEG = UNSET;
    parameter real TAU1_PS = UNSET;
    parameter real A1_V = UNSET;
    parameter real P1 = UNSET;
    parameter real S1 = UNSET;
    parameter real PHI1_DEG = UNSET;
    parameter real APHI1_V = UNSET;
    parameter real Q1 = UNSET;
    parameter real ICC1_MA = UNSET;
    parameter real DICC1_MA = UNSET;
    parameter real AI1_V = UNSET;
    parameter real DIB1_MA = UNSET;

    // block 2: stage-1 collectors to the stage-2 collectors
    parameter real G2_DB = UNSET;
    parameter real G2_DEG = UNSET;
    parameter real TAU2_PS = UNSET;
    parameter real A2_V = UNSET;
    parameter real P2 = UNSET;
    parameter real S2 = UNSET;
    parameter real PHI2_DEG = UNSET;
    parameter real APHI2_V = UNSET;
    parameter real Q2 = UNSET;
    parameter real ICC2_MA = UNSET;
    parameter real DICC2_MA = UNSET;
    parameter real AI2_V = UNSET;
    parameter real DIB2_MA = UNSET;

    // block 3: stage-2 collectors to the 50 ohm load
    parameter real G3_DB = UNSET;
    parameter real G3_DEG = UNSET;
    parameter real TAU3_PS = UNSET;
    parameter real A3_V = UNSET;
    parameter real P3 = UNSET;
    parameter real S3 = UNSET;
    parameter real PHI3_DEG = UNSET;
    parameter real APHI3_V = UNSET;
    parameter real Q3 = UNSET;
    parameter real ICC3_MA = UNSET;
    parameter real DICC3_MA = UNSET;
    parameter real AI3_V = UNSET;
    parameter real DIB3_MA = UNSET;

    // drive detector on the stage-2 collectors, feeding the centre taps of
    // MCR2 and MCR3
    parameter real B_UA = UNSET;
    parameter real AB_V = UNSET;
    parameter real NB = UNSET;
    parameter real BMAX_UA = UNSET;
    parameter real SHARE2 = UNSET;
    parameter real KIDDB = UNSET;
    parameter real TAUB_NS = UNSET;
    parameter real KB2_DB_PER_UA = UNSET;
    parameter real IB2_UA = UNSET;
    parameter real KPHI2_DEG_PER_UA = UNSET;
    parameter real IPHI2_UA = UNSET;
    parameter real KICC2_MA_PER_UA = UNSET;
    parameter real TAUCT2_NS = UNSET;
    parameter real KB3_DB_PER_UA = UNSET;
    parameter real IB3_UA = UNSET;
    parameter real KPHI3_DEG_PER_UA = UNSET;
    parameter real IPHI3_UA = UNSET;
    parameter real KICC3_MA_PER_UA = UNSET;
    parameter real TAUCT3_NS = UNSET;

    // bias, enable and operating range
    parameter real ICC0_MA = UNSET;
    parameter real IDDB_MA = UNSET;
    parameter real ICC_OFF_UA = UNSET;
    parameter real IDDB_OFF_UA = UNSET;
    parameter real TON_NS = UNSET;
    parameter real TOFF_NS = UNSET;
    parameter real VCC_MIN = UNSET;
    parameter real VCC_MAX = UNSET;
    parameter real VDDB_MIN = UNSET;
    parameter real VDDB_MAX = UNSET;

    localparam real PI = 3.14159265358979323846;

    // Clamp the delays at zero so that a rejected set never schedules a
    // negative delay before the check has run.
    localparam real CHAIN_DELAY_PS = TAU1_PS + TAU2_PS + TAU3_PS > 0.0 ?
                                     TAU1_PS + TAU2_PS + TAU3_PS : 0.0;
    localparam real TURN_ON_PS = TON_NS > 0.0 ? TON_NS * 1000.0 : 0.0;
    localparam real TURN_OFF_PS = TOFF_NS > 0.0 ? TOFF_NS * 1000.0 : 0.0;

    // The boost lags are stepped at a fixed interval. Each step is the exact
    // first-order response, so the interval sets the time grain only.
    localparam real BOOST_STEP_PS = 20.0;
    localparam real BOOST_SETTLED_UA = 1.0e-6;

    bit parameters_checked = 1'b0;
    bit parameters_valid = 1'b0;
    bit powered = 1'b0;
    bit enable_unknown = 1'b0;
    bit vcc_fault = 1'b0;
    bit vddb_fault = 1'b0;
    bit input_fault = 1'b0;
    bit off_drive_reported = 1'b0;
    int message_count = 0;

    bit enable_target = 1'b0;
    int unsigned enable_edges = 0;
    int unsigned enable_due = 0;

    real chain_i = 0.0;
    real chain_q = 0.0;
    real chain_icc_ma = 0.0;
    real chain_iddb_ma = 0.0;

    real sense_amplitude = 0.0;
    real detector_ua = 0.0;
    real tap2_ua = 0.0;
    real tap3_ua = 0.0;

    wire active = parameters_valid && powered && !enable_unknown &&
                  !vcc_fault && !vddb_fault && !input_fault;

    // Block laws

    function automatic bit is_number(input real value);
        return value - value == 0.0;
    endfunction

    function automatic real decibels_to_ratio(input real gain_db);
        return $pow(10.0, gain_db / 20.0);
    endfunction

    // gain change against input amplitude: none below the knee, a slope of
    // -slope dB/dB above it, sharpness setting the bend
    function automatic real compression(input real amplitude, input real knee,
                                        input real sharpness, input real slope);
        real ratio;
        ratio = amplitude / knee;

        // Fold the large-signal side so that a huge drive gives no inf / inf.
        if (ratio <= 1.0)
            return 1.0 / $pow(1.0 + $pow(ratio, 2.0 * sharpness),
                              slope / (2.0 * sharpness));
        return $pow(ratio, -slope) /
               $pow($pow(ratio, -2.0 * sharpness) + 1.0, slope / (2.0 * sharpness));
    endfunction

    // u / (1 + u) with u = (amplitude / knee)^order
    function automatic real knee_share(input real amplitude, input real knee,
                                       input real order);
        if (amplitude <= knee)
            return $pow(amplitude / knee, order) /
                   (1.0 + $pow(amplitude / knee, order));
        return 1.0 / (1.0 + $pow(knee / amplitude, order));
    endfunction

    // AM-PM, the phase added to the small-signal phase
    function automatic real am_pm(input real amplitude, input real shift_deg,
                                  input real knee, input real order);
        return shift_deg * knee_share(amplitude, knee, order);
    endfunction

    // supply current rise against drive: square law below the knee, linear
    // above it, as a class-A stage turns rectifying
    function automatic real drive_share(input real amplitude, input real knee);
        return $sqrt(1.0 + (amplitude / knee) * (amplitude / knee)) - 1.0;
    endfunction

    // boost current into the MCR3 centre tap against the stage-2 collector
    // amplitude: B ((a / AB)^N - 1) above AB, at most BMAX, the first ceiling
    // that the circuit reaches
    function automatic real detector_current(input real amplitude);
        real current;
        if (!(amplitude > AB_V))
            return 0.0;
        current = B_UA * ($pow(amplitude / AB_V, NB) - 1.0);
        return current < BMAX_UA ? current : BMAX_UA;
    endfunction

    // gain or phase change against a centre-tap current: slope at zero,
    // approaching slope * knee
    function automatic real tap_change(input real current, input real slope,
                                       input real knee);
        return slope * knee * (1.0 - $exp(-current / knee));
    endfunction

    // one step of a first-order lag, landing on the target once within
    // BOOST_SETTLED_UA so that a settled boost stops scheduling steps
    function automatic real lag_step(input real value, input real target,
                                     input real time_constant_ns);
        real next;
        next = target + (value - target) * $exp(-BOOST_STEP_PS / (1000.0 * time_constant_ns));
        return $abs(next - target) < BOOST_SETTLED_UA ? target : next;
    endfunction

    // Icarus rejects function outputs, so the block law is a task.
    task automatic block_law(
        input  real in_i,
        input  real in_q,
        input  real gain_db,
        input  real gain_deg,
        input  real knee,
        input  real sharpness,
        input  real slope,
        input  real shift_deg,
        input  real shift_knee,
        input  real shift_order,
        output real out_i,
        output real out_q
    );
        real amplitude;
        real magnitude;
        real phase;

        amplitude = $hypot(in_i, in_q);
        magnitude = decibels_to_ratio(gain_db) * amplitude *
                    compression(amplitude, knee, sharpness, slope);
        phase = $atan2(in_q, in_i) +
                (gain_deg + am_pm(amplitude, shift_deg, shift_knee, shift_order)) *
                PI / 180.0;
        out_i = magnitude * $cos(phase);
        out_q = magnitude * $sin(phase);
    endtask

    task automatic report(input string text);
        $display("pyrstag: %s", text);
        message_count = message_count + 1;
    endtask

    // Parameter check

    task automatic require_set(inout string missing, input string name,
                               input real value);
        if (value == UNSET || !is_number(value))
            missing = {missing, " ", name};
    endtask

    task automatic require_positive(inout string invalid, input string name,
                                    input real value);
        if (value != UNSET && !(value > 0.0))
            invalid = {invalid, " ", name};
    endtask

    task automatic require_not_negative(inout string invalid, input string name,
                                        input real value);
        if (value != UNSET && !(value >= 0.0))
            invalid = {invalid, " ", name};
    endtask

    initial begin : check_parameters
        string missing;
        string invalid;
        missing = "";
        invalid = "";

        // list the unset parameters
        require_set(missing, "G1_DB", G1_DB);
        require_set(missing, "G1_DEG", G1_DEG);
        require_set(missing, "TAU1_PS", TAU1_PS);
        require_set(missing, "A1_V", A1_V);
        require_set(missing, "P1", P1);
        require_set(missing, "S1", S1);
        require_set(missing, "PHI1_DEG", PHI1_DEG);
        require_set(missing, "APHI1_V", APHI1_V);
        require_set(missing, "Q1", Q1);
        require_set(missing, "ICC1_MA", ICC1_MA);
        require_set(missing, "DICC1_MA", DICC1_MA);
        require_set(missing, "AI1_V", AI1_V);
        require_set(missing, "DIB1_MA", DIB1_MA);
        require_set(missing, "G2_DB", G2_DB);
        require_set(missing, "G2_DEG", G2_DEG);
        require_set(missing, "TAU2_PS", TAU2_PS);
        require_set(missing, "A2_V", A2_V);
        require_set(missing, "P2", P2);
        require_set(missing, "S2", S2);
        require_set(missing, "PHI2_DEG", PHI2_DEG);
        require_set(missing, "APHI2_V", APHI2_V);
        require_set(missing, "Q2", Q2);
        require_set(missing, "ICC2_MA", ICC2_MA);
        require_set(missing, "DICC2_MA", DICC2_MA);
        require_set(missing, "AI2_V", AI2_V);
        require_set(missing, "DIB2_MA", DIB2_MA);
        require_set(missing, "G3_DB", G3_DB);
        require_set(missing, "G3_DEG", G3_DEG);
        require_set(missing, "TAU3_PS", TAU3_PS);
        require_set(missing, "A3_V", A3_V);
        require_set(missing, "P3", P3);
        require_set(missing, "S3", S3);
        require_set(missing, "PHI3_DEG", PHI3_DEG);
        require_set(missing, "APHI3_V", APHI3_V);
        require_set(missing, "Q3", Q3);
        require_set(missing, "ICC3_MA", ICC3_MA);
        require_set(missing, "DICC3_MA", DICC3_MA);
        require_set(missing, "AI3_V", AI3_V);
        require_set(missing, "DIB3_MA", DIB3_MA);
        require_set(missing, "B_UA", B_UA);
        require_set(missing, "AB_V", AB_V);
        require_set(missing, "NB", NB);
        require_set(missing, "BMAX_UA", BMAX_UA);
        require_set(missing, "SHARE2", SHARE2);
        require_set(missing, "KIDDB", KIDDB);
        require_set(missing, "TAUB_NS", TAUB_NS);
        require_set(missing, "KB2_DB_PER_UA", KB2_DB_PER_UA);
        require_set(missing, "IB2_UA", IB2_UA);
        require_set(missing, "KPHI2_DEG_PER_UA", KPHI2_DEG_PER_UA);
        require_set(missing, "IPHI2_UA", IPHI2_UA);
        require_set(missing, "KICC2_MA_PER_UA", KICC2_MA_PER_UA);
        require_set(missing, "TAUCT2_NS", TAUCT2_NS);
        require_set(missing, "KB3_DB_PER_UA", KB3_DB_PER_UA);
        require_set(missing, "IB3_UA", IB3_UA);
        require_set(missing, "KPHI3_DEG_PER_UA", KPHI3_DEG_PER_UA);
        require_set(missing, "IPHI3_UA", IPHI3_UA);
        require_set(missing, "KICC3_MA_PER_UA", KICC3_MA_PER_UA);
        require_set(missing, "TAUCT3_NS", TAUCT3_NS);
        require_set(missing, "ICC0_MA", ICC0_MA);
        require_set(missing, "IDDB_MA", IDDB_MA);
        require_set(missing, "ICC_OFF_UA", ICC_OFF_UA);
        require_set(missing, "IDDB_OFF_UA", IDDB_OFF_UA);
        require_set(missing, "TON_NS", TON_NS);
        require_set(missing, "TOFF_NS", TOFF_NS);
        require_set(missing, "VCC_MIN", VCC_MIN);
        require_set(missing, "VCC_MAX", VCC_MAX);
        require_set(missing, "VDDB_MIN", VDDB_MIN);
        require_set(missing, "VDDB_MAX", VDDB_MAX);

        // check the values that divide, raise or delay
        require_positive(invalid, "A1_V", A1_V);
        require_positive(invalid, "S1", S1);
        require_positive(invalid, "A2_V", A2_V);
        require_positive(invalid, "S2", S2);
        require_positive(invalid, "A3_V", A3_V);
        require_positive(invalid, "S3", S3);
        require_positive(invalid, "P1", P1);
        require_positive(invalid, "P2", P2);
        require_positive(invalid, "P3", P3);
        require_positive(invalid, "APHI1_V", APHI1_V);
        require_positive(invalid, "APHI2_V", APHI2_V);
        require_positive(invalid, "APHI3_V", APHI3_V);
        require_positive(invalid, "Q1", Q1);
        require_positive(invalid, "Q2", Q2);
        require_positive(invalid, "Q3", Q3);
        require_positive(invalid, "AI1_V", AI1_V);
        require_positive(invalid, "AI2_V", AI2_V);
        require_positive(invalid, "AI3_V", AI3_V);
        require_positive(invalid, "AB_V", AB_V);
        require_positive(invalid, "NB", NB);
        require_positive(invalid, "IB2_UA", IB2_UA);
        require_positive(invalid, "IPHI2_UA", IPHI2_UA);
        require_positive(invalid, "IB3_UA", IB3_UA);
        require_positive(invalid, "IPHI3_UA", IPHI3_UA);
        require_positive(invalid, "TAUB_NS", TAUB_NS);
        require_positive(invalid, "TAUCT2_NS", TAUCT2_NS);
        require_positive(invalid, "TAUCT3_NS", TAUCT3_NS);
        require_not_negative(invalid, "B_UA", B_UA);
        require_not_negative(invalid, "BMAX_UA", BMAX_UA);
        require_not_negative(invalid, "SHARE2", SHARE2);
        require_not_negative(invalid, "KIDDB", KIDDB);
        require_not_negative(invalid, "TAU1_PS", TAU1_PS);
        require_not_negative(invalid, "TAU2_PS", TAU2_PS);
        require_not_negative(invalid, "TAU3_PS", TAU3_PS);
        require_not_negative(invalid, "TON_NS", TON_NS);
        require_not_negative(invalid, "TOFF_NS", TOFF_NS);
        require_not_negative(invalid, "ICC_OFF_UA", ICC_OFF_UA);
        require_not_negative(invalid, "IDDB_OFF_UA", IDDB_OFF_UA);
        if (VCC_MIN != UNSET && VCC_MAX != UNSET && !(VCC_MIN < VCC_MAX))
            invalid = {invalid, " VCC_MIN..VCC_MAX"};
        if (VDDB_MIN != UNSET && VDDB_MAX != UNSET && !(VDDB_MIN < VDDB_MAX))
            invalid = {invalid, " VDDB_MIN..VDDB_MAX"};

        // reject the set, output held at 0
        if (missing != "")
            report($sformatf({"parameters not set:%s. Instantiate pyrstag with a ",
                              "corner's parameter file, such as pyrstag_tt.svh, ",
                              "included in its parameter list; output held at 0"},
                             missing));
        if (invalid != "")
            report($sformatf("parameters out of range:%s; output held at 0", invalid));
        parameters_valid = missing == "" && invalid == "";

        // Release the other processes after the nonblocking update, so that
        // a supply or en set by an initial block at time 0 is seen settled.
        parameters_checked <= 1'b1;
    end

    // Enable timer

    // A level on en takes effect only after it has held for TON_NS (high)
    // or TOFF_NS (low). Every edge cancels the pending change, and an
    // unknown en freezes the state until it is known again.
    always begin : enable_timer
        wait (parameters_checked);
        enable_edges = enable_edges + 1;
        if (en === 1'b1) begin
            enable_target = 1'b1;
            enable_due <= #(TURN_ON_PS) enable_edges;
        end else if (en === 1'b0) begin
            enable_target = 1'b0;
            enable_due <= #(TURN_OFF_PS) enable_edges;
        end
        @(en);
    end

    always @(enable_due)
        if (enable_due == enable_edges)
            powered = enable_target;

    // Signal chain

    // Every input change reaches the output after the chain delay
    // (transport), so the envelope keeps its shape.
    always begin : signal_chain
        real stage1_i, stage1_q;
        real stage2_i, stage2_q;
        real load_i, load_q;
        real drive_icc_ma, drive_iddb_ma;
        real share1, share2, share3;

        wait (parameters_checked);
        load_i = 0.0;
        load_q = 0.0;
        drive_icc_ma = 0.0;
        drive_iddb_ma = 0.0;

        if (parameters_valid && is_number(rfin_i) && is_number(rfin_q)) begin
            // compose the three blocks
            block_law(rfin_i, rfin_q, G1_DB, G1_DEG, A1_V, P1, S1,
                      PHI1_DEG, APHI1_V, Q1, stage1_i, stage1_q);
            block_law(stage1_i, stage1_q,
                      G2_DB + tap_change(tap2_ua, KB2_DB_PER_UA, IB2_UA),
                      G2_DEG + tap_change(tap2_ua, KPHI2_DEG_PER_UA, IPHI2_UA),
                      A2_V, P2, S2, PHI2_DEG, APHI2_V, Q2, stage2_i, stage2_q);
            block_law(stage2_i, stage2_q,
                      G3_DB + tap_change(tap3_ua, KB3_DB_PER_UA, IB3_UA),
                      G3_DEG + tap_change(tap3_ua, KPHI3_DEG_PER_UA, IPHI3_UA),
                      A3_V, P3, S3, PHI3_DEG, APHI3_V, Q3, load_i, load_q);
            sense_amplitude = $hypot(stage2_i, stage2_q);

            // add each stage's current under drive
            share1 = drive_share($hypot(rfin_i, rfin_q), AI1_V);
            share2 = drive_share($hypot(stage1_i, stage1_q), AI2_V);
            share3 = drive_share($hypot(stage2_i, stage2_q), AI3_V);
            drive_icc_ma = DICC1_MA * share1 + DICC2_MA * share2 +
                           DICC3_MA * share3;
            drive_iddb_ma = DIB1_MA * share1 + DIB2_MA * share2 +
                            DIB3_MA * share3;

            // add the boost currents and what the centre taps draw through them
            drive_icc_ma = drive_icc_ma + KICC2_MA_PER_UA * tap2_ua +
                           KICC3_MA_PER_UA * tap3_ua;
            drive_iddb_ma = drive_iddb_ma + 1.0e-3 * KIDDB * (tap2_ua + tap3_ua);
        end

        chain_i <= #(CHAIN_DELAY_PS) load_i;
        chain_q <= #(CHAIN_DELAY_PS) load_q;
        chain_icc_ma <= #(CHAIN_DELAY_PS) drive_icc_ma;
        chain_iddb_ma <= #(CHAIN_DELAY_PS) drive_iddb_ma;
        @(rfin_i, rfin_q, tap2_ua, tap3_ua);
    end

    // Boost lag

    // The detector follows its law of the stage-2 collector amplitude through
    // TAUB_NS, and each centre tap follows the detector through its own lag.
    // Block 2 sets its own boost, so every step uses the lagged currents.
    always begin : boost_lag
        real detector_target;

        wait (parameters_checked);
        if (parameters_valid) begin
            detector_target = powered ? detector_current(sense_amplitude) : 0.0;
            detector_ua = lag_step(detector_ua, detector_target, TAUB_NS);
            tap2_ua = lag_step(tap2_ua, SHARE2 * detector_ua, TAUCT2_NS);
            tap3_ua = lag_step(tap3_ua, detector_ua, TAUCT3_NS);
            if (detector_ua == detector_target && tap2_ua == SHARE2 * detector_ua &&
                tap3_ua == detector_ua)
                @(sense_amplitude, powered);
            else
                #(BOOST_STEP_PS);
        end else
            @(parameters_valid);
    end

    // Fault reports

    // Each fault is reported once, when it starts. The output goes to 0 at
    // once, without the chain delay.
    always begin : supervise
        bit now_faulty;

        wait (parameters_checked);
        if (parameters_valid) begin
            now_faulty = !(vcc >= VCC_MIN && vcc <= VCC_MAX);
            if (now_faulty && !vcc_fault)
                report($sformatf("vcc = %g V outside %g to %g V at %.3f ns; output held at 0",
                                 vcc, VCC_MIN, VCC_MAX, $realtime / 1000.0));
            vcc_fault = now_faulty;

            now_faulty = !(vddb >= VDDB_MIN && vddb <= VDDB_MAX);
            if (now_faulty && !vddb_fault)
                report($sformatf("vddb = %g V outside %g to %g V at %.3f ns; output held at 0",
                                 vddb, VDDB_MIN, VDDB_MAX, $realtime / 1000.0));
            vddb_fault = now_faulty;

            now_faulty = $isunknown(en);
            if (now_faulty && !enable_unknown)
                report($sformatf("en = %b at %.3f ns; output held at 0",
                                 en, $realtime / 1000.0));
            enable_unknown = now_faulty;

            now_faulty = !(is_number(rfin_i) && is_number(rfin_q));
            if (now_faulty && !input_fault)
                report($sformatf("rfin = (%g, %g) V is not a number at %.3f ns; output held at 0",
                                 rfin_i, rfin_q, $realtime / 1000.0));
            input_fault = now_faulty;

            // note a drive once per off period
            if (powered)
                off_drive_reported = 1'b0;
            else if (!off_drive_reported && !input_fault &&
                     (rfin_i != 0.0 || rfin_q != 0.0)) begin
                report($sformatf("rfin = (%g, %g) V driven while off at %.3f ns",
                                 rfin_i, rfin_q, $realtime / 1000.0));
                off_drive_reported = 1'b1;
            end
        end
        @(en, vcc, vddb, rfin_i, rfin_q, powered);
    end

    // Output drive

    assign rfout_i = active ? chain_i : 0.0;
    assign rfout_q = active ? chain_q : 0.0;
    assign icc = !parameters_valid ? 0.0 :
                 active ? 1.0e-3 * (ICC0_MA + ICC1_MA + ICC2_MA + ICC3_MA + chain_icc_ma) :
                 1.0e-6 * ICC_OFF_UA;
    assign iddb = !parameters_valid ? 0.0 :
                  active ? 1.0e-3 * (IDDB_MA + chain_iddb_ma) :
                  1.0e-6 * IDDB_OFF_UA;

endmodule
