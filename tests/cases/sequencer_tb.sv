// ----------------------------------------------------------------------------
// sequencer_tb.sv  self-checking sequencer bench around the channel model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Clock, limits and output lines
    // ------------------------------------------------------------------------
    localparam real PERIOD      = 1000.0 / 15.0;
    localparam int  TRACE_DEPTH = 32768;
    localparam real FULL_HIGH   = 477.0e-6;
    localparam real FULL_LOW    = 47.7e-6;
    localparam real LEVEL_TOL   = 0.10;
    localparam real OFFSET_LSB  = 5.0;

    localparam int B_BUSY    = 16;
    localparam int B_CHG1    = 15;
    localparam int B_CHG2    = 14;
    localparam int B_CS_RUN  = 13;
    localparam int B_REL1    = 12;
    localparam int B_REL2    = 11;
    localparam int B_RELI    = 10;
    localparam int B_SEL1    = 9;
    localparam int B_SEL2    = 8;
    localparam int B_EN      = 7;
    localparam int B_HI      = 6;
    localparam int B_RM_AWAY = 5;
    localparam int B_RM_OUT  = 4;
    localparam int B_RM_DUMP = 3;
    localparam int B_SK_OUT  = 2;
    localparam int B_SK_RUN  = 1;
    localparam int B_DIS_OFF = 0;

    localparam logic [16:0] M_BUSY    = 1 << B_BUSY;
    localparam logic [16:0] M_CHG1    = 1 << B_CHG1;
    localparam logic [16:0] M_CHG2    = 1 << B_CHG2;
    localparam logic [16:0] M_CS_RUN  = 1 << B_CS_RUN;
    localparam logic [16:0] M_REL1    = 1 << B_REL1;
    localparam logic [16:0] M_REL2    = 1 << B_REL2;
    localparam logic [16:0] M_RELI    = 1 << B_RELI;
    localparam logic [16:0] M_SEL1    = 1 << B_SEL1;
    localparam logic [16:0] M_SEL2    = 1 << B_SEL2;
    localparam logic [16:0] M_EN      = 1 << B_EN;
    localparam logic [16:0] M_HI      = 1 << B_HI;
    localparam logic [16:0] M_RM_AWAY = 1 << B_RM_AWAY;
    localparam logic [16:0] M_RM_OUT  = 1 << B_RM_OUT;
    localparam logic [16:0] M_RM_DUMP = 1 << B_RM_DUMP;
    localparam logic [16:0] M_SK_OUT  = 1 << B_SK_OUT;
    localparam logic [16:0] M_SK_RUN  = 1 << B_SK_RUN;
    localparam logic [16:0] M_DIS_OFF = 1 << B_DIS_OFF;

    localparam logic [16:0] M_CHARGE   = M_CHG1 | M_CHG2 | M_CS_RUN;
    localparam logic [16:0] M_SELECT   = M_SEL1 | M_SEL2;
    localparam logic [16:0] M_STEERING = M_RM_AWAY | M_RM_OUT | M_RM_DUMP | M_SK_OUT | M_SK_RUN;
    localparam logic [16:0] M_SAFE     = ~M_HI;

    string line_name [17] = '{"dis_off", "sk_run", "sk_out", "rm_dump", "rm_out", "rm_away", "hi", "en",
                              "sel2", "sel1", "reli", "rel2", "rel1", "cs_run", "chg2", "chg1", "busy"};

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // Each check fails at most once in a case, so one slip is not counted for
    // every clock it lasts.
    localparam int R_UNKNOWN        = 0;
    localparam int R_NAN            = 1;
    localparam int R_CHARGE_BOTH    = 2;
    localparam int R_CHARGE_SELECT  = 3;
    localparam int R_SELECT_BOTH    = 4;
    localparam int R_SOURCE_PAIR    = 5;
    localparam int R_SINK_PAIR      = 6;
    localparam int R_MIRROR_PAIR    = 7;
    localparam int R_MIRROR_BOTH    = 8;
    localparam int R_SELECT_RESET   = 9;
    localparam int R_CHARGE_RESET   = 10;
    localparam int R_INPUT_RESET    = 11;
    localparam int R_SELECT_EARLY   = 12;
    localparam int R_OUT_DRIVE      = 13;
    localparam int R_IDLE_LINES     = 14;
    localparam int R_IDLE_CURRENT   = 15;
    localparam int R_STRAY_CURRENT  = 16;
    localparam int R_START          = 17;
    localparam int R_RESTART        = 18;
    localparam int R_SEEN           = 19;
    localparam int R_LEN_RESET      = 20;
    localparam int R_LEN_LOAD1      = 21;
    localparam int R_LEN_SPACE      = 22;
    localparam int R_LEN_LOAD2      = 23;
    localparam int R_LEN_SETTLE     = 24;
    localparam int R_LEN_CATHODIC   = 25;
    localparam int R_LEN_GAP        = 26;
    localparam int R_LEN_ANODIC     = 27;
    localparam int R_LEN_DISCHARGE  = 28;
    localparam int R_LEN_BUSY       = 29;
    localparam int R_IN_RESET       = 30;
    localparam int R_IN_LOAD1       = 31;
    localparam int R_IN_SPACE       = 32;
    localparam int R_IN_LOAD2       = 33;
    localparam int R_IN_SETTLE      = 34;
    localparam int R_IN_CATHODIC    = 35;
    localparam int R_IN_GAP         = 36;
    localparam int R_IN_ANODIC      = 37;
    localparam int R_IN_DISCHARGE   = 38;
    localparam int R_NO_PHASE       = 39;
    localparam int R_RANGE          = 40;
    localparam int R_LEVEL_CATHODIC = 41;
    localparam int R_LEVEL_ANODIC   = 42;
    localparam int R_ZERO           = 43;
    localparam int R_SAFE_LINES     = 44;
    localparam int R_SAFE_CURRENT   = 45;
    localparam int R_RELEASE_START  = 46;
    localparam int R_DRIVE_CATHODIC = 47;
    localparam int R_DRIVE_GAP      = 48;
    localparam int R_DRIVE_ANODIC   = 49;
    localparam int R_NO_ANODIC      = 50;
    localparam int R_PD_BUSY        = 51;
    localparam int R_WAKE_SKIPPED   = 52;
    localparam int R_WAKE_EXTRA     = 53;
    localparam int R_IN_WAKE        = 54;
    localparam int R_PD_TIMING      = 55;
    localparam int R_WAKE_PLAN      = 56;
    localparam int R_LATENCY        = 57;
    localparam int R_LEN_WAKE       = 58;
    localparam int RULES            = 59;

    string case_name  = "power-up with TRIG high";
    int    failures   = 0;
    int    case_start = 0;
    bit    reported [RULES];
    bit    fresh      = 1'b1;

    // ------------------------------------------------------------------------
    // Sequencer and channel model
    // ------------------------------------------------------------------------
    // TRIG is high and RST_N low from time 0 for the power-up case.
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       trig     = 1'b1;
    logic       lp       = 1'b0;
    logic [9:0] code     = 10'd16;
    logic       range    = 1'b1;
    logic [7:0] t_phase  = 8'd2;
    logic [7:0] t_gap    = 8'd5;
    logic [7:0] t_dis    = 8'd1;
    logic       asym     = 1'b0;
    logic [9:0] code_a   = 10'd0;
    logic [7:0] t_anodic = 8'd0;
    logic [5:0] trim_low  = 6'd0;
    logic [5:0] trim_high = 6'd0;

    logic busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off, pd;
    real  i_out, i_1, v_c1, v_c2;
    logic unknown;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (.*);

    stim_model model (.*);

    logic [16:0] outputs;
    logic [16:0] previous;
    real         last_current = 0.0;
    bit          monitoring   = 1'b0;

    assign outputs = {busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2,
                      en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off};

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------
    task automatic fail(input int rule, input string text);
        if (!reported[rule]) begin
            reported[rule] = 1'b1;
            failures++;
            $display("FAIL %s: %s", case_name, text);
        end
    endtask

    task automatic begin_case(input string name);
        case_name  = name;
        case_start = failures;
        fresh      = 1'b1;
        for (int r = 0; r < RULES; r++) reported[r] = 1'b0;
    endtask

    task automatic end_case();
        if (failures == case_start) $display("ok   %s", case_name);
    endtask

    // Lines that should be on but are not, and lines on that should be off
    function automatic string wrong_lines(input logic [16:0] value, input logic [16:0] high,
                                          input logic [16:0] low);
        string text = "";
        for (int b = 16; b >= 0; b--) begin
            if (high[b] && value[b] !== 1'b1) text = {text, " ", line_name[b], " off"};
            if (low[b] && value[b] !== 1'b0)  text = {text, " ", line_name[b], " on"};
        end
        return text;
    endfunction

    function automatic string microamps(input real amps);
        return $sformatf("%.4g uA", amps * 1.0e6);
    endfunction

    // ------------------------------------------------------------------------
    // Checks at every clock
    // ------------------------------------------------------------------------
    // Outputs change on the rising edge, so they are read at the falling edge.
    task automatic check_clock();
        if (unknown !== 1'b0) fail(R_UNKNOWN, "a control input of the model is X or Z");
        if (i_out != i_out)   fail(R_NAN, "i_out is NaN");

        if (chg1 === 1'b1 && chg2 === 1'b1)
            fail(R_CHARGE_BOTH, "chg1 and chg2 are on together");
        if ((chg1 === 1'b1 || chg2 === 1'b1) && (sel1 === 1'b1 || sel2 === 1'b1))
            fail(R_CHARGE_SELECT, "a charge switch is on while a capacitor is selected");
        if (sel1 === 1'b1 && sel2 === 1'b1)
            fail(R_SELECT_BOTH, "sel1 and sel2 are on together");
        if (cs_run !== (chg1 | chg2 | pd))
            fail(R_SOURCE_PAIR, "cs_run does not follow chg1, chg2 and pd");
        if (sk_run !== sk_out)
            fail(R_SINK_PAIR, "sk_out and sk_run differ, so the sink and its dump did not swap on one edge");
        if (rm_away !== (rm_dump | rm_out))
            fail(R_MIRROR_PAIR, "rm_away differs from rm_dump or rm_out, so the range mirror did not leave the sink diode on the edge it reached its dump or OUT");
        if (rm_dump === 1'b1 && rm_out === 1'b1)
            fail(R_MIRROR_BOTH, "rm_dump and rm_out are on together");

        if ((sel1 === 1'b1 && rel1 !== 1'b1) || (sel2 === 1'b1 && rel2 !== 1'b1))
            fail(R_SELECT_RESET, "a capacitor is selected while it is held in reset");
        if ((chg1 === 1'b1 && rel1 !== 1'b1) || (chg2 === 1'b1 && rel2 !== 1'b1))
            fail(R_CHARGE_RESET, "a capacitor is charged while it is held in reset");
        if ((sel1 === 1'b1 || sel2 === 1'b1) && reli !== 1'b1)
            fail(R_INPUT_RESET, "the OTA input is reset while a capacitor is selected");
        if (((sel1 === 1'b1 && previous[B_SEL1] !== 1'b1) || (sel2 === 1'b1 && previous[B_SEL2] !== 1'b1))
            && previous[B_RELI] !== 1'b1)
            fail(R_SELECT_EARLY, "a select rose less than a clock after the OTA input release");
        if ((sk_out === 1'b1 || rm_out === 1'b1) && (en !== 1'b1 || dis_off !== 1'b1))
            fail(R_OUT_DRIVE, "OUT is driven with the V-to-I off or the discharge switch closed");

        if (busy === 1'b0 && (outputs & M_SAFE & ~(pd === 1'b1 ? M_CS_RUN : 17'd0)) !== 17'd0)
            fail(R_IDLE_LINES, {"outside a cycle,", wrong_lines(outputs, 17'd0, M_SAFE)});
        if (busy === 1'b0 && i_out != 0.0)
            fail(R_IDLE_CURRENT, {"outside a cycle the output current is ", microamps(i_out)});
        if (sk_out !== 1'b1 && rm_out !== 1'b1 && i_out != 0.0)
            fail(R_STRAY_CURRENT, {"the output current is ", microamps(i_out), " with OUT on neither path"});
    endtask

    // A clock with the outputs and current of the clock before it gets the same
    // verdicts, so it is checked again only at the start of a case.
    always @(negedge clk) begin
        if (monitoring && (fresh || outputs !== previous || i_out != last_current || unknown !== 1'b0))
            check_clock();
        fresh        = !monitoring;
        previous     = outputs;
        last_current = i_out;
    end

    always @(posedge clk)
        if (monitoring && unknown !== 1'b0) fail(R_UNKNOWN, "a control input of the model is X or Z");

    // ------------------------------------------------------------------------
    // Power-down and the awake flag
    // ------------------------------------------------------------------------
    // The bench keeps its own awake flag, cleared by reset and by every clock
    // with pd high, and set once a cycle has run its WAKE. A cycle started with
    // the flag clear must run WAKE, and one started with it set must not.
    int wake_clocks;
    bit expect_awake = 1'b0;
    int pd_clocks    = 0;

    // IDLE clocks since BUSY fell, counting from 1, and that count when pd last rose
    int   idle_clocks  = 0;
    int   pd_rise_idle = -1;
    logic pd_last      = 1'b0;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) expect_awake = 1'b0;
        if (pd === 1'b1) begin
            expect_awake = 1'b0;
            pd_clocks++;
        end

        idle_clocks = (busy === 1'b0) ? idle_clocks + 1 : 0;
        if (pd === 1'b1 && pd_last !== 1'b1) pd_rise_idle = idle_clocks;
        pd_last = pd;

        if (monitoring && $isunknown(pd))
            fail(R_UNKNOWN, "pd is X or Z");
        if (monitoring && pd === 1'b1 && busy !== 1'b0)
            fail(R_PD_BUSY, "pd is high in a clock with BUSY high");
    end

    // ------------------------------------------------------------------------
    // Pulse settings
    // ------------------------------------------------------------------------
    typedef struct packed {
        logic [9:0] code;
        logic       range;
        logic [7:0] phase;
        logic [7:0] gap;
        logic [7:0] dis;
        logic       asym;
        logic [9:0] code_a;
        logic [7:0] anodic;
        logic [5:0] trim;
    } pulse_t;

    function automatic pulse_t symmetric(input int code_in, input bit range_in, input int phase_in,
                                         input int gap_in, input int dis_in);
        pulse_t p;
        p       = '0;
        p.code  = code_in;
        p.range = range_in;
        p.phase = phase_in;
        p.gap   = gap_in;
        p.dis   = dis_in;
        return p;
    endfunction

    function automatic pulse_t asymmetric(input pulse_t p, input int code_a_in, input int anodic_in);
        p.asym   = 1'b1;
        p.code_a = code_a_in;
        p.anodic = anodic_in;
        return p;
    endfunction

    function automatic pulse_t trimmed(input pulse_t p, input int trim_in);
        p.trim = trim_in;
        return p;
    endfunction

    // ------------------------------------------------------------------------
    // Expected cycle
    // ------------------------------------------------------------------------
    // Clock indices from the first clock with BUSY high, so a cycle with WAKE
    // has every later state WAKE's clocks further on. A phase state lasts one
    // clock more than its drive on OUT, and GAP one clock less than the time
    // OUT is left undriven between the phases.
    int plan_wake, plan_load1, plan_space, plan_load2, plan_settle, plan_cathodic;
    int plan_gap, plan_anodic, plan_discharge, plan_end;
    int plan_code2, plan_cathodic_drive, plan_gap_drive, plan_anodic_drive;
    bit plan_phases, plan_anodic_phase;

    // Anodic drive in clocks, 15 T (1 + TRIM/1024) with halves rounded up.
    // The product is a multiple of 1/1024 below 2^12, so the real arithmetic is exact.
    function automatic int anodic_drive(input int width_us, input int trim_in);
        return $rtoi($floor(15.0 * width_us * (1.0 + trim_in / 1024.0) + 0.5));
    endfunction

    function automatic void plan(input pulse_t p, input bit wake);
        int gap_us, dis_clocks, anodic_us;
        gap_us     = (p.gap < 5) ? 5 : p.gap;
        dis_clocks = (p.dis == 0) ? 1 : 15 * p.dis;
        anodic_us  = p.asym ? p.anodic : p.phase;

        plan_phases         = (p.code != 0) && (p.phase != 0);
        plan_anodic_phase   = plan_phases && (!p.asym || (p.code_a != 0 && p.anodic != 0));
        plan_code2          = p.asym ? p.code_a : p.code;
        plan_cathodic_drive = plan_phases ? 15 * p.phase : 0;
        plan_gap_drive      = 15 * gap_us;
        plan_anodic_drive   = plan_anodic_phase ? anodic_drive(anodic_us, $signed(p.trim)) : 0;

        plan_wake      = wake ? wake_clocks : 0;
        plan_load1     = -1;
        plan_space     = -1;
        plan_load2     = -1;
        plan_settle    = -1;
        plan_cathodic  = -1;
        plan_gap       = -1;
        plan_anodic    = -1;
        plan_discharge = plan_wake + 15;
        if (plan_phases) begin
            plan_load1 = plan_wake + 15;
            if (plan_anodic_phase) begin
                plan_space  = plan_load1 + p.code;
                plan_load2  = plan_space + 1;
                plan_settle = plan_load2 + plan_code2;
            end else begin
                plan_settle = plan_load1 + p.code;
            end
            plan_cathodic  = plan_settle + 225;
            plan_gap       = plan_cathodic + plan_cathodic_drive + 1;
            plan_discharge = plan_gap + plan_gap_drive - 1;
            if (plan_anodic_phase) begin
                plan_anodic    = plan_discharge;
                plan_discharge = plan_anodic + plan_anodic_drive + 1;
            end
        end
        plan_end = plan_discharge + dis_clocks;
    endfunction

    // ------------------------------------------------------------------------
    // Recorded cycle
    // ------------------------------------------------------------------------
    // The cycle is kept as runs of clocks with the same outputs and current,
    // which keeps the analysis of a long phase short in Icarus.
    logic [16:0] run_lines   [TRACE_DEPTH];
    real         run_current [TRACE_DEPTH];
    int          run_start   [TRACE_DEPTH];
    int          runs;
    int          trace_length;

    // Rising edges from TRIG to the start, clocks of BUSY alone, and rising
    // edges from TRIG to the edge that enters CATHODIC
    int start_delay;
    int seen_quiet;
    int latency;

    task automatic record(input logic [16:0] lines, input real amps);
        if (runs == 0 || lines !== run_lines[runs - 1] || amps != run_current[runs - 1]) begin
            run_lines[runs]   = lines;
            run_current[runs] = amps;
            run_start[runs]   = trace_length;
            runs++;
        end
        trace_length++;
    endtask

    function automatic int run_end(input int r);
        return (r + 1 < runs) ? run_start[r + 1] : trace_length;
    endfunction

    function automatic int first_high(input int line, input int from);
        for (int r = 0; r < runs; r++)
            if (run_end(r) > from && run_lines[r][line] === 1'b1)
                return (run_start[r] > from) ? run_start[r] : from;
        return -1;
    endfunction

    function automatic int first_low(input int line, input int from);
        for (int r = 0; r < runs; r++)
            if (run_end(r) > from && run_lines[r][line] !== 1'b1)
                return (run_start[r] > from) ? run_start[r] : from;
        return trace_length;
    endfunction

    function automatic int first_active(input int from);
        for (int r = 0; r < runs; r++)
            if (run_end(r) > from && (run_lines[r] & ~M_BUSY) !== 17'd0)
                return (run_start[r] > from) ? run_start[r] : from;
        return trace_length;
    endfunction

    // Clocks with a line high, and the first and last of them
    task automatic count_high(input int line, output int clocks, output int first, output int last);
        clocks = 0;
        first  = -1;
        last   = -1;
        for (int r = 0; r < runs; r++)
            if (run_lines[r][line] === 1'b1) begin
                clocks += run_end(r) - run_start[r];
                if (first < 0) first = run_start[r];
                last = run_end(r) - 1;
            end
    endtask

    task automatic expect_lines(input int rule, input string state, input int from, input int to,
                                input logic [16:0] high, input logic [16:0] low);
        int k;
        for (int r = 0; r < runs; r++)
            if (run_end(r) > from && run_start[r] < to &&
                ((run_lines[r] & high) !== high || (run_lines[r] & low) !== 17'd0)) begin
                k = (run_start[r] > from) ? run_start[r] : from;
                fail(rule, $sformatf("%s clock %0d:%s", state, k - from, wrong_lines(run_lines[r], high, low)));
                return;
            end
    endtask

    task automatic expect_length(input int rule, input string state, input int got, input int want);
        if (got != want) fail(rule, $sformatf("%s lasted %0d clocks, expected %0d", state, got, want));
    endtask

    // ------------------------------------------------------------------------
    // Output current
    // ------------------------------------------------------------------------
    // Levels allow 10 % and an offset of 5 LSB, so a parameter file from any
    // corner passes while a wrong code or range fails. Where the lower level
    // falls below zero, as at codes 1 to 5, the current must still have the
    // sign of its phase.
    task automatic level_bounds(input int code_in, input bit range_in, output real lower, output real upper);
        real full, lsb, target;
        full   = range_in ? FULL_HIGH : FULL_LOW;
        lsb    = full / 1023.0;
        target = code_in * lsb;
        upper  = target * (1.0 + LEVEL_TOL) + OFFSET_LSB * lsb;
        lower  = target * (1.0 - LEVEL_TOL) - OFFSET_LSB * lsb;
        if (lower < 0.0) lower = 0.0;
    endtask

    // First clock of the window [from, to) within run r, or -1
    function automatic int in_window(input int r, input int from, input int to);
        int first;
        first = (run_start[r] > from) ? run_start[r] : from;
        return (first < to && first < run_end(r)) ? first : -1;
    endfunction

    task automatic check_current(input pulse_t p);
        real lower, upper, lower2, upper2, amps;
        int  cathodic_from, cathodic_to, anodic_from, anodic_to, k;
        level_bounds(p.code, p.range, lower, upper);
        level_bounds(plan_code2, p.range, lower2, upper2);

        cathodic_from = plan_phases ? plan_cathodic + 1 : 0;
        cathodic_to   = plan_phases ? plan_gap : 0;
        anodic_from   = plan_anodic_phase ? plan_anodic + 1 : 0;
        anodic_to     = plan_anodic_phase ? plan_discharge : 0;

        for (int r = 0; r < runs; r++) begin
            amps = run_current[r];

            k = in_window(r, cathodic_from, cathodic_to);
            if (k >= 0 && !(amps > lower && amps <= upper))
                fail(R_LEVEL_CATHODIC, $sformatf("cathodic current %s at clock %0d of the phase, expected above %s and at most %s",
                                                 microamps(amps), k - plan_cathodic,
                                                 microamps(lower), microamps(upper)));

            k = in_window(r, anodic_from, anodic_to);
            if (k >= 0 && !(-amps > lower2 && -amps <= upper2))
                fail(R_LEVEL_ANODIC, $sformatf("anodic current %s at clock %0d of the phase, expected below %s and at least %s",
                                               microamps(amps), k - plan_anodic,
                                               microamps(-lower2), microamps(-upper2)));

            // First clock of the run outside both phases
            k = run_start[r];
            if (k >= cathodic_from && k < cathodic_to) k = cathodic_to;
            if (k >= anodic_from && k < anodic_to)     k = anodic_to;
            if (k < run_end(r) && amps != 0.0)
                fail(R_ZERO, $sformatf("current %s at clock %0d of the cycle, outside both phases",
                                       microamps(amps), k));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cycle analysis
    // ------------------------------------------------------------------------
    // State boundaries are found from the outputs. CATHODIC and ANODIC start
    // one clock before their path reaches OUT. Without an anodic phase, DISCHARGE
    // is found where EN falls.
    task automatic analyse(input pulse_t p);
        int seen_reset_end, seen_load1, seen_space, seen_load2, seen_settle, seen_cathodic;
        int seen_gap, seen_anodic, seen_discharge, seen_select2;
        int dis_clocks, sink_clocks, mirror_clocks, first_sink, last_sink, first_mirror, last_mirror;
        logic [16:0] c2_held, c2_idle;

        dis_clocks = (p.dis == 0) ? 1 : 15 * p.dis;

        expect_length(R_LEN_BUSY, "BUSY", trace_length, plan_end);
        check_current(p);

        // WAKE and RESET raise BUSY alone, so together they end at the first other line.
        seen_reset_end = first_active(0);
        seen_quiet     = seen_reset_end;
        if (plan_wake > 0 && seen_reset_end < plan_wake + 15)
            fail(R_WAKE_SKIPPED, $sformatf("the cycle started with the awake flag clear but BUSY rose alone for only %0d clocks of WAKE and RESET's %0d, so WAKE was cut or skipped",
                                           seen_reset_end, plan_wake + 15));
        if (plan_wake == 0 && seen_reset_end >= wake_clocks + 15)
            fail(R_WAKE_EXTRA, $sformatf("the cycle started with the awake flag set but BUSY rose alone for %0d clocks, as if WAKE ran",
                                         seen_reset_end));
        expect_lines(R_IN_WAKE, "WAKE", 0, plan_wake, M_BUSY, ~M_BUSY);

        for (int r = 0; r < runs; r++)
            if (run_lines[r][B_EN] === 1'b1 && run_lines[r][B_HI] !== p.range) begin
                fail(R_RANGE, $sformatf("hi differs from the RANGE sampled at TRIG (%0d)", p.range));
                break;
            end

        if (!plan_phases) begin
            // The mirror may wait in its dump through DISCHARGE, and nothing else moves.
            expect_lines(R_NO_PHASE, "RESET and DISCHARGE only,", 0, trace_length, 17'd0,
                         M_SAFE & ~(M_BUSY | M_RM_AWAY | M_RM_DUMP));
            return;
        end

        // Drive on OUT over the whole cycle
        count_high(B_SK_OUT, sink_clocks, first_sink, last_sink);
        count_high(B_RM_OUT, mirror_clocks, first_mirror, last_mirror);
        if (sink_clocks != plan_cathodic_drive)
            fail(R_DRIVE_CATHODIC, $sformatf("sk_out was high for %0d clocks, expected %0d",
                                             sink_clocks, plan_cathodic_drive));
        if (mirror_clocks != plan_anodic_drive)
            fail(R_DRIVE_ANODIC, $sformatf("rm_out was high for %0d clocks, expected %0d",
                                           mirror_clocks, plan_anodic_drive));
        if (plan_anodic_phase && last_sink >= 0 && first_mirror >= 0 &&
            first_mirror - last_sink - 1 != plan_gap_drive)
            fail(R_DRIVE_GAP, $sformatf("OUT was undriven for %0d clocks between the phases, expected %0d",
                                        first_mirror - last_sink - 1, plan_gap_drive));

        // C2 takes no part in a pulse without an anodic phase
        c2_held = plan_anodic_phase ? M_REL2 : 17'd0;
        c2_idle = plan_anodic_phase ? 17'd0 : M_CHG2 | M_REL2 | M_SEL2;
        if (!plan_anodic_phase)
            expect_lines(R_NO_ANODIC, "without an anodic phase,", 0, trace_length, 17'd0,
                         M_CHG2 | M_REL2 | M_SEL2 | M_RM_OUT);

        // Boundaries
        seen_load1 = first_high(B_CHG1, 0);
        if (seen_load1 < 0) begin
            fail(R_SEEN, "chg1 never rose, LOAD1 not seen");
            return;
        end
        seen_space = first_low(B_CHG1, seen_load1);
        if (plan_anodic_phase) begin
            seen_load2 = first_high(B_CHG2, seen_space);
            if (seen_load2 < 0) begin
                fail(R_SEEN, "chg2 never rose after LOAD1, LOAD2 not seen");
                return;
            end
            seen_settle = first_low(B_CHG2, seen_load2);
        end else begin
            seen_load2  = seen_space;
            seen_settle = seen_space;
        end
        seen_cathodic = first_high(B_SK_OUT, seen_settle) - 1;
        if (seen_cathodic < 0) begin
            fail(R_SEEN, "sk_out never rose after the loads, CATHODIC not seen");
            return;
        end
        latency = start_delay + seen_cathodic;
        seen_gap = first_low(B_SK_OUT, seen_cathodic + 1);
        if (plan_anodic_phase) begin
            seen_anodic = first_high(B_RM_OUT, seen_gap) - 1;
            if (seen_anodic < 0) begin
                fail(R_SEEN, "rm_out never rose after CATHODIC, ANODIC not seen");
                return;
            end
            seen_discharge = first_low(B_RM_OUT, seen_anodic + 1);
        end else begin
            seen_discharge = first_low(B_EN, seen_gap);
            seen_anodic    = seen_discharge;
        end

        // State lengths
        if (plan_wake > 0) expect_length(R_LEN_RESET, "WAKE and RESET", seen_load1, plan_wake + 15);
        else               expect_length(R_LEN_RESET, "RESET", seen_load1, 15);
        if (plan_anodic_phase) begin
            expect_length(R_LEN_LOAD1, "LOAD1", seen_space - seen_load1,  p.code);
            expect_length(R_LEN_SPACE, "SPACE", seen_load2 - seen_space,  1);
            expect_length(R_LEN_LOAD2, "LOAD2", seen_settle - seen_load2, plan_code2);
        end else begin
            expect_length(R_LEN_LOAD1, "LOAD1", seen_settle - seen_load1, p.code);
        end
        expect_length(R_LEN_SETTLE,    "SETTLE",    seen_cathodic - seen_settle,    225);
        expect_length(R_LEN_CATHODIC,  "CATHODIC",  seen_gap - seen_cathodic,       plan_cathodic_drive + 1);
        expect_length(R_LEN_GAP,       "GAP",       seen_anodic - seen_gap,         plan_gap_drive - 1);
        if (plan_anodic_phase)
            expect_length(R_LEN_ANODIC, "ANODIC",   seen_discharge - seen_anodic,   plan_anodic_drive + 1);
        expect_length(R_LEN_DISCHARGE, "DISCHARGE", trace_length - seen_discharge, dis_clocks);

        // Lines in each state
        expect_lines(R_IN_RESET, "RESET", plan_wake, seen_load1,
                     17'd0, M_CHARGE | M_REL1 | M_REL2 | M_RELI | M_SELECT | M_EN | M_STEERING);
        expect_lines(R_IN_LOAD1, "LOAD1", seen_load1, seen_space,
                     M_CHG1 | M_CS_RUN | M_REL1, M_CHG2 | M_SELECT | M_EN | M_STEERING | c2_idle);
        if (plan_anodic_phase) begin
            expect_lines(R_IN_SPACE, "SPACE", seen_space, seen_load2,
                         M_REL1, M_CHARGE | M_SELECT | M_EN | M_STEERING);
            expect_lines(R_IN_LOAD2, "LOAD2", seen_load2, seen_settle,
                         M_CHG2 | M_CS_RUN | M_REL1 | M_REL2, M_CHG1 | M_SELECT | M_EN | M_STEERING);
        end

        expect_lines(R_IN_SETTLE, "SETTLE", seen_settle, seen_settle + 1,
                     M_EN | M_RELI | M_REL1 | c2_held,
                     M_CHARGE | M_SELECT | M_STEERING | c2_idle);
        expect_lines(R_IN_SETTLE, "SETTLE", seen_settle + 1, seen_cathodic,
                     M_EN | M_RELI | M_REL1 | M_SEL1 | c2_held,
                     M_CHARGE | M_SEL2 | M_STEERING | c2_idle);

        expect_lines(R_IN_CATHODIC, "CATHODIC", seen_cathodic, seen_cathodic + 1,
                     M_EN | M_DIS_OFF | M_RELI | M_REL1 | M_SEL1 | c2_held,
                     M_CHARGE | M_SEL2 | M_STEERING | c2_idle);
        expect_lines(R_IN_CATHODIC, "CATHODIC", seen_cathodic + 1, seen_gap,
                     M_EN | M_DIS_OFF | M_RELI | M_REL1 | M_SEL1 | M_SK_OUT | M_SK_RUN | c2_held,
                     M_CHARGE | M_SEL2 | M_RM_AWAY | M_RM_OUT | M_RM_DUMP | c2_idle);

        // OTA input reset for exactly the first clock of GAP, then C2 selected, or
        // for the whole of GAP when no anodic phase follows
        expect_lines(R_IN_GAP, "GAP", seen_gap, seen_gap + 1,
                     M_EN | M_RM_AWAY | M_RM_DUMP | c2_held,
                     M_CHARGE | M_SELECT | M_RELI | M_RM_OUT | M_SK_OUT | M_SK_RUN | c2_idle);
        if (plan_anodic_phase)
            expect_lines(R_IN_GAP, "GAP", seen_gap + 1, seen_anodic,
                         M_EN | M_RELI | M_RM_AWAY | M_RM_DUMP | c2_held,
                         M_CHARGE | M_SEL1 | M_RM_OUT | M_SK_OUT | M_SK_RUN | c2_idle);
        else
            expect_lines(R_IN_GAP, "GAP", seen_gap + 1, seen_anodic,
                         M_EN | M_RM_AWAY | M_RM_DUMP | c2_held,
                         M_CHARGE | M_SELECT | M_RELI | M_RM_OUT | M_SK_OUT | M_SK_RUN | c2_idle);
        if (plan_anodic_phase) begin
            seen_select2 = first_high(B_SEL2, seen_gap);
            if (seen_select2 < 0 || seen_select2 >= seen_anodic)
                fail(R_IN_GAP, "C2 was not selected in GAP");
            else if (seen_select2 < seen_gap + 2)
                fail(R_IN_GAP, $sformatf("sel2 rose at GAP clock %0d, before the OTA input release", seen_select2 - seen_gap));
            else
                expect_lines(R_IN_GAP, "GAP after sel2 rose", seen_select2, seen_anodic, M_SEL2, 17'd0);

            expect_lines(R_IN_ANODIC, "ANODIC", seen_anodic, seen_anodic + 1,
                         M_EN | M_DIS_OFF | M_RELI | M_REL2 | M_SEL2 | M_RM_AWAY | M_RM_DUMP,
                         M_CHARGE | M_SEL1 | M_RM_OUT | M_SK_OUT | M_SK_RUN);
            expect_lines(R_IN_ANODIC, "ANODIC", seen_anodic + 1, seen_discharge,
                         M_EN | M_DIS_OFF | M_RELI | M_REL2 | M_SEL2 | M_RM_AWAY | M_RM_OUT,
                         M_CHARGE | M_SEL1 | M_RM_DUMP | M_SK_OUT | M_SK_RUN);
        end

        // The mirror stays in its dump through DISCHARGE, so the end edge of
        // ANODIC meets the dump and not the sink diode.
        expect_lines(R_IN_DISCHARGE, "DISCHARGE", seen_discharge, trace_length,
                     M_BUSY | M_RM_AWAY | M_RM_DUMP,
                     M_CHARGE | M_SELECT | M_EN | M_DIS_OFF | M_RM_OUT | M_SK_OUT | M_SK_RUN);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Actions during a cycle, combined as flags
    localparam int PLAIN     = 0;
    localparam int CHANGE    = 1;
    localparam int RETRIGGER = 2;
    localparam int RESET_AT  = 4;

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        monitoring = 1'b1;
    endtask

    // BUSY must stay low for a number of clocks
    task automatic expect_quiet(input int clocks, input int rule, input string message);
        repeat (clocks) begin
            @(negedge clk);
            if (busy !== 1'b0) fail(rule, message);
        end
    endtask

    // Safe state at once, then a quiet release
    task automatic reset_now();
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        if ((outputs & M_SAFE) !== 17'd0)
            fail(R_SAFE_LINES, {"at RST_N low,", wrong_lines(outputs, 17'd0, M_SAFE)});
        if (i_out != 0.0)
            fail(R_SAFE_CURRENT, {"at RST_N low the output current is ", microamps(i_out)});
        if (pd !== 1'b0)
            fail(R_SAFE_LINES, "at RST_N low, pd on");
        repeat (5) @(negedge clk);
        release_reset();
        expect_quiet(20, R_RELEASE_START, "BUSY rose after reset release with TRIG low");
    endtask

    // LP around the trigger and during a cycle
    // With lp_step_on, LP moves to lp_step_level lp_step clocks after TRIG rises,
    // or before it when lp_step is negative. Both change at falling edges and pass
    // equal synchronisers, so their synchronised edges are lp_step clocks apart.
    // lp_rise_at and lp_fall_at move LP at a clock of the recorded cycle.
    bit   lp_step_on    = 1'b0;
    int   lp_step       = 0;
    bit   lp_step_level = 1'b1;
    int   lp_rise_at    = -1;
    int   lp_fall_at    = -1;
    event trig_raised;

    always @(trig_raised)
        if (lp_step_on && lp_step > 0) begin
            repeat (lp_step) @(negedge clk);
            lp = lp_step_level;
        end

    // WAKE expected of the last cycle, and clocks with pd high before its start
    bit cycle_wake;
    int start_pd_clocks;

    // Trigger one cycle and record one sample a clock until BUSY falls
    task automatic run_cycle(input pulse_t p, input int action, input int reset_index);
        bit started;
        int limit, index;

        code     = p.code;
        range    = p.range;
        t_phase  = p.phase;
        t_gap    = p.gap;
        t_dis    = p.dis;
        asym     = p.asym;
        code_a   = p.code_a;
        t_anodic = p.anodic;
        // The word of the other range differs, so reading the wrong one shows.
        trim_high = p.range ? p.trim : p.trim ^ 6'h25;
        trim_low  = p.range ? p.trim ^ 6'h25 : p.trim;
        latency = -1;
        @(negedge clk);
        if (lp_step_on && lp_step < 0) begin
            lp = lp_step_level;
            repeat (-lp_step) @(negedge clk);
        end
        trig = 1'b1;
        if (lp_step_on && lp_step == 0) lp = lp_step_level;
        -> trig_raised;

        started = 1'b0;
        for (int k = 0; k < 6 && !started; k++) begin
            @(posedge clk);
            #1 started = (busy === 1'b1);
            start_delay = k + 1;
        end
        if (!started) begin
            fail(R_START, "TRIG started no cycle");
            trig = 1'b0;
            return;
        end
        cycle_wake      = !expect_awake;
        start_pd_clocks = pd_clocks;
        plan(p, cycle_wake);

        // New settings one clock edge after the start must not reach this cycle.
        // The new TRIM moves the anodic width by a clock or more from T = 3 up.
        if (action & CHANGE) begin
            code     = (p.code >= 512) ? 10'd16 : 10'd1023;
            range    = ~p.range;
            t_phase  = p.phase + 3;
            t_gap    = p.gap + 4;
            t_dis    = p.dis + 2;
            asym     = ~p.asym;
            code_a   = (p.code_a >= 512) ? 10'd16 : 10'd1023;
            t_anodic = p.anodic + 5;
            trim_high = p.trim[5] ? 6'sd31 : -6'sd32;
            trim_low  = p.trim[5] ? 6'sd31 : -6'sd32;
        end

        runs         = 0;
        trace_length = 0;
        limit        = plan_end + 100;
        while (trace_length < limit) begin
            @(negedge clk);
            index = trace_length;
            if (index == 2) trig = 1'b0;
            if (busy !== 1'b1) break;
            record(outputs, i_out);

            if (index == lp_rise_at) lp = 1'b1;
            if (index == lp_fall_at) lp = 1'b0;
            if (plan_wake > 0 && index == plan_wake) expect_awake = 1'b1;

            if (action & RETRIGGER) begin
                if (index == 8 || index == plan_settle + 50 || index == plan_cathodic + 10 ||
                    index == plan_gap + 10 || (plan_anodic >= 0 && index == plan_anodic + 10) ||
                    index == plan_discharge + 1 ||
                    (plan_wake > 0 && (index == plan_wake / 2 || index == plan_wake - 2)))
                    trig = 1'b1;
                if (index == 11 || index == plan_settle + 53 || index == plan_cathodic + 13 ||
                    index == plan_gap + 13 || (plan_anodic >= 0 && index == plan_anodic + 13) ||
                    (plan_wake > 0 && (index == plan_wake / 2 + 3 || index == plan_wake + 2)))
                    trig = 1'b0;
            end

            if ((action & RESET_AT) && index == reset_index) begin
                reset_now();
                return;
            end
        end

        if (busy === 1'b1) begin
            fail(R_LEN_BUSY, $sformatf("BUSY still high after %0d clocks, expected %0d", limit, plan_end));
            reset_now();
            return;
        end

        analyse(p);

        // A TRIG still high from the cycle falls in IDLE
        expect_quiet(40, R_RESTART, "a second cycle started without a rising TRIG in IDLE");
        trig = 1'b0;
        expect_quiet(10, R_RESTART, "a second cycle started without a rising TRIG in IDLE");
    endtask

    task automatic pulse_cycle(input pulse_t p);
        run_cycle(p, PLAIN, 0);
    endtask

    task automatic plain_cycle(input int code_in, input bit range_in, input int phase_in, input int gap_in,
                               input int dis_in);
        run_cycle(symmetric(code_in, range_in, phase_in, gap_in, dis_in), PLAIN, 0);
    endtask

    // Reset in one state of a short cycle, then a whole cycle to show IDLE was reached
    task automatic reset_in(input string state, input int index);
        begin_case({"RST_N low in ", state});
        if (index < 0) begin
            @(negedge clk);
            reset_now();
        end else begin
            run_cycle(symmetric(16, 1'b1, 5, 5, 5), RESET_AT, index);
        end
        plain_cycle(16, 1'b1, 5, 5, 5);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Low-power idle
    // ------------------------------------------------------------------------
    function automatic string from_trig(input int clocks);
        string side, unit;
        if (clocks == 0) return "with TRIG";
        side = "after";
        unit = "clocks";
        if (clocks < 0) begin
            side   = "before";
            clocks = -clocks;
        end
        if (clocks == 1) unit = "clock";
        return $sformatf("%0d %s %s TRIG", clocks, unit, side);
    endfunction

    // WAKE planned for the last cycle from the pd the bench saw
    task automatic expect_wake(input bit want, input string reason);
        if (cycle_wake && !want)
            fail(R_WAKE_PLAN, {"the cycle started with the awake flag clear, expected set since ", reason});
        if (!cycle_wake && want)
            fail(R_WAKE_PLAN, {"the cycle started with the awake flag set, expected clear since ", reason});
    endtask

    // LP moved at a falling edge, and pd following it through the two
    // synchroniser flops and its own
    task automatic move_lp(input bit level);
        int clocks;
        if (lp === level) return;
        @(negedge clk);
        lp     = level;
        clocks = 0;
        while (pd !== level && clocks < 10) begin
            @(negedge clk);
            clocks++;
        end
        if (clocks != 3)
            fail(R_PD_TIMING, $sformatf("pd %s %0d clocks after LP, expected 3", level ? "rose" : "fell", clocks));
    endtask

    // pd high in IDLE, so the next cycle runs WAKE, and LP low again
    task automatic sleep();
        move_lp(1'b1);
        repeat (10) @(negedge clk);
        move_lp(1'b0);
    endtask

    task automatic wake_up(input pulse_t p);
        if (!expect_awake) pulse_cycle(p);
    endtask

    // Reset in or just after WAKE clears the flag, so the next cycle wakes again
    task automatic reset_in_wake(input string where, input int index);
        pulse_t p;
        p = symmetric(16, 1'b1, 5, 5, 5);
        begin_case({"RST_N low ", where});
        sleep();
        run_cycle(p, RESET_AT, index);
        expect_wake(1'b1, "pd was high in IDLE");
        pulse_cycle(p);
        expect_wake(1'b1, "reset clears the flag");
        pulse_cycle(p);
        expect_wake(1'b0, "the cycle before ran WAKE");
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int widths  [5] = '{0, 1, 4, 5, 255};
    int codes   [7] = '{0, 1, 4, 8, 16, 512, 1023};
    int codes_a [5] = '{0, 1, 16, 255, 1023};
    int anodics [4] = '{0, 1, 5, 255};
    int trims   [5] = '{-32, -1, 0, 1, 31};
    int spans   [4] = '{1, 10, 100, 255};

    pulse_t pulse;
    int     pd_before, quiet_wake, latency_wake;
    int     lp_trims [3] = '{0, -32, 31};

    initial begin
        wake_clocks = 15 * dut.WAKE_US;

        // TRIG high from power-up through reset release
        begin_case("power-up with TRIG high");
        repeat (5) @(negedge clk);
        release_reset();
        expect_quiet(200, R_RELEASE_START, "BUSY rose with TRIG high since power-up");
        trig = 1'b0;
        expect_quiet(20, R_RELEASE_START, "BUSY rose after TRIG fell");
        end_case();

        begin_case("rated pulse");
        plain_cycle(1023, 1'b1, 100, 50, 20);
        end_case();

        // Amplitude
        for (int r = 0; r < 2; r++)
            for (int c = 0; c < 7; c++) begin
                begin_case($sformatf("CODE %0d RANGE %0d", codes[c], r));
                plain_cycle(codes[c], r[0], 2, 5, 1);
                end_case();
            end

        // Widths
        for (int w = 0; w < 5; w++) begin
            begin_case($sformatf("T_PHASE %0d", widths[w]));
            plain_cycle(16, 1'b1, widths[w], 5, 1);
            end_case();
        end
        for (int w = 0; w < 5; w++) begin
            begin_case($sformatf("T_GAP %0d", widths[w]));
            plain_cycle(16, 1'b1, 2, widths[w], 1);
            end_case();
        end
        for (int w = 0; w < 5; w++) begin
            begin_case($sformatf("T_DIS %0d", widths[w]));
            plain_cycle(16, 1'b1, 2, 5, widths[w]);
            end_case();
        end

        // Asymmetric pulse
        begin_case("ASYM 0 with CODE_A 100 and T_ANODIC 7");
        pulse      = asymmetric(symmetric(16, 1'b1, 2, 5, 1), 100, 7);
        pulse.asym = 1'b0;
        pulse_cycle(pulse);
        end_case();

        begin_case("ASYM 1");
        pulse_cycle(asymmetric(symmetric(16, 1'b1, 2, 5, 1), 64, 4));
        end_case();

        for (int c = 0; c < 5; c++) begin
            begin_case($sformatf("ASYM 1 CODE_A %0d", codes_a[c]));
            pulse_cycle(asymmetric(symmetric(16, 1'b1, 2, 5, 1), codes_a[c], 2));
            end_case();
        end
        for (int w = 0; w < 4; w++) begin
            begin_case($sformatf("ASYM 1 T_ANODIC %0d", anodics[w]));
            pulse_cycle(asymmetric(symmetric(16, 1'b1, 2, 5, 1), 32, anodics[w]));
            end_case();
        end

        begin_case("ASYM 1 CODE_A 0 T_ANODIC 0 T_GAP 1, low range");
        pulse_cycle(asymmetric(symmetric(16, 1'b0, 3, 1, 2), 0, 0));
        end_case();
        begin_case("ASYM 1 CODE 0");
        pulse_cycle(asymmetric(symmetric(0, 1'b1, 2, 5, 1), 64, 4));
        end_case();
        begin_case("ASYM 1 T_PHASE 0");
        pulse_cycle(asymmetric(symmetric(16, 1'b1, 0, 5, 1), 64, 4));
        end_case();

        // Anodic trim, through T_PHASE and through T_ANODIC
        for (int w = 0; w < 4; w++)
            for (int t = 0; t < 5; t++) begin
                begin_case($sformatf("TRIM %0d T_PHASE %0d", trims[t], spans[w]));
                pulse_cycle(trimmed(symmetric(16, 1'b1, spans[w], 5, 0), trims[t]));
                end_case();
                begin_case($sformatf("TRIM %0d ASYM 1 T_ANODIC %0d", trims[t], spans[w]));
                pulse_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 1, 5, 0), 48, spans[w]), trims[t]));
                end_case();
            end

        // Each range takes its own word
        for (int t = 0; t < 5; t += 4) begin
            begin_case($sformatf("TRIM %0d T_PHASE 100, low range", trims[t]));
            pulse_cycle(trimmed(symmetric(16, 1'b0, 100, 5, 0), trims[t]));
            end_case();
        end

        // Widths of 232.5 and 487.5 clocks, rounded up
        begin_case("TRIM -32 ASYM 1 T_ANODIC 16");
        pulse_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 1, 5, 0), 48, 16), -32));
        end_case();
        begin_case("TRIM 16 T_PHASE 32");
        pulse_cycle(trimmed(symmetric(16, 1'b1, 32, 5, 0), 16));
        end_case();

        // Settings sampled at TRIG
        begin_case("settings changed after TRIG, high range");
        run_cycle(symmetric(512, 1'b1, 3, 6, 2), CHANGE, 0);
        end_case();
        begin_case("settings changed after TRIG, low range");
        run_cycle(symmetric(16, 1'b0, 4, 1, 0), CHANGE, 0);
        end_case();
        begin_case("settings changed after TRIG, ASYM 1");
        run_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 3, 5, 1), 100, 7), 31), CHANGE, 0);
        end_case();
        begin_case("settings changed after TRIG, ASYM 1 CODE_A 0");
        run_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 3, 5, 1), 0, 7), -5), CHANGE, 0);
        end_case();
        begin_case("settings changed after TRIG, ASYM 1 T_ANODIC 0");
        run_cycle(asymmetric(symmetric(16, 1'b1, 3, 5, 1), 64, 0), CHANGE, 0);
        end_case();

        // A TRIG taken in a cycle would also sample the changed settings
        begin_case("TRIG during a cycle");
        run_cycle(symmetric(16, 1'b1, 2, 5, 2), CHANGE | RETRIGGER, 0);
        end_case();

        // Reset in every state
        plan(symmetric(16, 1'b1, 5, 5, 5), 1'b0);
        reset_in("IDLE",      -1);
        reset_in("RESET",     5);
        reset_in("LOAD1",     plan_load1 + 5);
        reset_in("SPACE",     plan_space);
        reset_in("LOAD2",     plan_load2 + 5);
        reset_in("SETTLE",    plan_settle + 100);
        reset_in("CATHODIC",  plan_cathodic + 20);
        reset_in("GAP",       plan_gap + 30);
        reset_in("ANODIC",    plan_anodic + 20);
        reset_in("DISCHARGE", plan_discharge + 20);

        // TRIG raised while RST_N is low and held through the release
        begin_case("TRIG held high through reset release");
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        trig = 1'b1;
        repeat (3) @(negedge clk);
        release_reset();
        expect_quiet(100, R_RELEASE_START, "BUSY rose with TRIG held high through reset release");
        trig = 1'b0;
        expect_quiet(20, R_RELEASE_START, "BUSY rose after TRIG fell");
        plain_cycle(16, 1'b1, 2, 5, 1);
        end_case();

        // LP with TRIG on an awake channel
        pulse = symmetric(16, 1'b1, 2, 5, 1);
        for (int d = -3; d <= 3; d++) begin
            begin_case({"LP raised ", from_trig(d), ", awake"});
            wake_up(pulse);
            pd_before     = pd_clocks;
            lp_step_on    = 1'b1;
            lp_step       = d;
            lp_step_level = 1'b1;
            pulse_cycle(pulse);
            lp_step_on    = 1'b0;
            if (d < 0) expect_wake(1'b1, "LP came first");
            else       expect_wake(1'b0, "TRIG came first");
            if (start_pd_clocks - pd_before != ((d < 0) ? -d : 0))
                fail(R_PD_TIMING, $sformatf("pd was high for %0d clocks before the start, expected %0d",
                                            start_pd_clocks - pd_before, (d < 0) ? -d : 0));
            if (pd_rise_idle != 2)
                fail(R_PD_TIMING, $sformatf("pd rose at IDLE clock %0d after the cycle, expected 2", pd_rise_idle));
            move_lp(1'b0);
            end_case();
        end

        // LP falling around TRIG after LP idle
        for (int d = -3; d <= 3; d++) begin
            begin_case({"LP dropped ", from_trig(d), ", from LP idle"});
            move_lp(1'b1);
            repeat (10) @(negedge clk);
            lp_step_on    = 1'b1;
            lp_step       = d;
            lp_step_level = 1'b0;
            pulse_cycle(pulse);
            lp_step_on    = 1'b0;
            expect_wake(1'b1, "pd was high before TRIG");
            end_case();
        end

        begin_case("LP raised and dropped in IDLE");
        wake_up(pulse);
        move_lp(1'b1);
        expect_quiet(30, R_RELEASE_START, "BUSY rose with LP high and TRIG low");
        move_lp(1'b0);
        expect_quiet(10, R_RELEASE_START, "BUSY rose after LP fell with TRIG low");
        pulse_cycle(pulse);
        expect_wake(1'b1, "pd was high in IDLE");
        pulse_cycle(pulse);
        expect_wake(1'b0, "the cycle before ran WAKE");
        end_case();

        begin_case("LP raised and dropped during a cycle");
        wake_up(pulse);
        plan(pulse, 1'b0);
        lp_rise_at = plan_load1 + 3;
        lp_fall_at = plan_gap + 5;
        pd_before  = pd_clocks;
        pulse_cycle(pulse);
        lp_rise_at = -1;
        lp_fall_at = -1;
        expect_wake(1'b0, "the channel was awake");
        if (pd_clocks != pd_before)
            fail(R_PD_TIMING, "pd rose although LP fell before the cycle ended");
        pulse_cycle(pulse);
        expect_wake(1'b0, "LP was high only inside the cycle before");
        end_case();

        begin_case("LP raised during a cycle and held into IDLE");
        wake_up(pulse);
        plan(pulse, 1'b0);
        lp_rise_at = plan_cathodic + 5;
        pulse_cycle(pulse);
        lp_rise_at = -1;
        expect_wake(1'b0, "the channel was awake");
        if (pd_rise_idle != 2)
            fail(R_PD_TIMING, $sformatf("pd rose at IDLE clock %0d after the cycle, expected 2", pd_rise_idle));
        move_lp(1'b0);
        pulse_cycle(pulse);
        expect_wake(1'b1, "pd was high after the cycle before");
        end_case();

        begin_case("LP dropped in WAKE");
        move_lp(1'b1);
        repeat (10) @(negedge clk);
        lp_fall_at = 100;
        pulse_cycle(pulse);
        lp_fall_at = -1;
        expect_wake(1'b1, "pd was high before TRIG");
        if (pd_clocks != start_pd_clocks)
            fail(R_PD_TIMING, "pd rose after the cycle although LP fell in WAKE");
        pulse_cycle(pulse);
        expect_wake(1'b0, "the cycle before ran WAKE");
        end_case();

        // A decode of LP itself would skip WAKE here and load C1 on a cascode
        // bias still on its way back from the rail.
        begin_case("TRIG 1 us after LP falls");
        wake_up(pulse);
        move_lp(1'b1);
        repeat (20) @(negedge clk);
        lp = 1'b0;
        repeat (14) @(negedge clk);
        plain_cycle(1023, 1'b1, 2, 5, 1);
        expect_wake(1'b1, "pd was high until 3 clocks after LP fell");
        end_case();

        begin_case("TRIG and settings changed during WAKE");
        sleep();
        run_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 3, 5, 1), 100, 7), 31), CHANGE | RETRIGGER, 0);
        expect_wake(1'b1, "pd was high in IDLE");
        end_case();

        reset_in_wake("early in WAKE", 10);
        reset_in_wake("in the middle of WAKE", wake_clocks / 2);
        reset_in_wake("in the last clock of WAKE", wake_clocks - 1);
        reset_in_wake("in the first clock after WAKE", wake_clocks);
        reset_in_wake("in RESET after WAKE", wake_clocks + 5);

        begin_case("LP high through reset");
        move_lp(1'b1);
        reset_now();
        if (pd !== 1'b1) fail(R_PD_TIMING, "pd is low 20 clocks after reset release with LP high");
        pulse_cycle(pulse);
        expect_wake(1'b1, "reset clears the flag");
        move_lp(1'b0);
        end_case();

        // LP held high, so every cycle starts from LP idle, with asymmetric and
        // trimmed pulses and their settings changed during WAKE
        for (int t = 0; t < 3; t++) begin
            begin_case($sformatf("LP held high, ASYM 1 TRIM %0d", lp_trims[t]));
            move_lp(1'b1);
            run_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 3, 5, 1), 100, 16), lp_trims[t]), CHANGE, 0);
            expect_wake(1'b1, "LP is held high");
            if (pd_rise_idle != 2)
                fail(R_PD_TIMING, $sformatf("pd rose at IDLE clock %0d after the cycle, expected 2", pd_rise_idle));
            end_case();
        end
        for (int t = 1; t < 3; t++) begin
            begin_case($sformatf("LP held high, TRIM %0d T_PHASE 100", lp_trims[t]));
            run_cycle(trimmed(symmetric(16, 1'b1, 100, 5, 0), lp_trims[t]), CHANGE, 0);
            expect_wake(1'b1, "LP is held high");
            end_case();
            begin_case($sformatf("LP held high, TRIM %0d ASYM 1 T_ANODIC 255", lp_trims[t]));
            pulse_cycle(trimmed(asymmetric(symmetric(16, 1'b1, 1, 5, 0), 48, 255), lp_trims[t]));
            expect_wake(1'b1, "LP is held high");
            end_case();
        end

        // WAKE from the clocks of BUSY alone, against a cycle without it
        begin_case("WAKE length");
        sleep();
        pulse_cycle(pulse);
        quiet_wake = seen_quiet;
        pulse_cycle(pulse);
        expect_wake(1'b0, "the cycle before ran WAKE");
        $display("wake: %0d clocks for WAKE_US %0d", quiet_wake - seen_quiet, dut.WAKE_US);
        if (quiet_wake - seen_quiet != wake_clocks)
            fail(R_LEN_WAKE, $sformatf("WAKE lasted %0d clocks, expected %0d", quiet_wake - seen_quiet, wake_clocks));
        end_case();

        begin_case("TRIG to CATHODIC latency, rated pulse");
        sleep();
        plain_cycle(1023, 1'b1, 100, 50, 20);
        latency_wake = latency;
        plain_cycle(1023, 1'b1, 100, 50, 20);
        expect_wake(1'b0, "the cycle before ran WAKE");
        $display("latency: %0d clocks from TRIG to CATHODIC with WAKE, %0d awake", latency_wake, latency);
        if (latency_wake - latency != wake_clocks)
            fail(R_LATENCY, $sformatf("WAKE added %0d clocks to the latency, expected %0d",
                                      latency_wake - latency, wake_clocks));
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

    // Every cycle has its own limit, so this only stops a bench that hangs
    initial begin
        #40ms;
        $fatal(1, "sequencer_tb: watchdog expired in case %s", case_name);
    end

endmodule
