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
    localparam int RULES            = 47;

    string case_name  = "power-up with TRIG high";
    int    failures   = 0;
    int    case_start = 0;
    bit    reported [RULES];

    // ------------------------------------------------------------------------
    // Sequencer and channel model
    // ------------------------------------------------------------------------
    // TRIG is high and RST_N low from time 0 for the power-up case.
    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       trig    = 1'b1;
    logic [9:0] code    = 10'd16;
    logic       range   = 1'b1;
    logic [7:0] t_phase = 8'd2;
    logic [7:0] t_gap   = 8'd5;
    logic [7:0] t_dis   = 8'd1;

    logic busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off;
    real  i_out, i_1, v_c1, v_c2;
    logic unknown;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (.*);

    stim_model model (.*);

    logic [16:0] outputs;
    logic [16:0] previous;
    bit          monitoring = 1'b0;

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
        if (cs_run !== (chg1 | chg2))
            fail(R_SOURCE_PAIR, "cs_run does not follow chg1 and chg2");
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

        if (busy === 1'b0 && (outputs & M_SAFE) !== 17'd0)
            fail(R_IDLE_LINES, {"outside a cycle,", wrong_lines(outputs, 17'd0, M_SAFE)});
        if (busy === 1'b0 && i_out != 0.0)
            fail(R_IDLE_CURRENT, {"outside a cycle the output current is ", microamps(i_out)});
        if (sk_out !== 1'b1 && rm_out !== 1'b1 && i_out != 0.0)
            fail(R_STRAY_CURRENT, {"the output current is ", microamps(i_out), " with OUT on neither path"});
    endtask

    always @(negedge clk) begin
        if (monitoring) check_clock();
        previous = outputs;
    end

    always @(posedge clk)
        if (monitoring && unknown !== 1'b0) fail(R_UNKNOWN, "a control input of the model is X or Z");

    // ------------------------------------------------------------------------
    // Expected cycle
    // ------------------------------------------------------------------------
    // Clock indices from the first clock with BUSY high
    int plan_load1, plan_space, plan_load2, plan_settle, plan_cathodic;
    int plan_gap, plan_anodic, plan_discharge, plan_end;
    bit plan_phases;

    function automatic void plan(input int code_in, input int phase_in, input int gap_in, input int dis_in);
        int gap_us, dis_clocks;
        gap_us      = (gap_in < 5) ? 5 : gap_in;
        dis_clocks  = (dis_in == 0) ? 1 : 15 * dis_in;
        plan_phases = (code_in != 0) && (phase_in != 0);
        if (plan_phases) begin
            plan_load1     = 15;
            plan_space     = plan_load1 + code_in;
            plan_load2     = plan_space + 1;
            plan_settle    = plan_load2 + code_in;
            plan_cathodic  = plan_settle + 225;
            plan_gap       = plan_cathodic + 15 * phase_in;
            plan_anodic    = plan_gap + 15 * gap_us;
            plan_discharge = plan_anodic + 15 * phase_in;
        end else begin
            plan_load1     = -1;
            plan_space     = -1;
            plan_load2     = -1;
            plan_settle    = -1;
            plan_cathodic  = -1;
            plan_gap       = -1;
            plan_anodic    = -1;
            plan_discharge = 15;
        end
        plan_end = plan_discharge + dis_clocks;
    endfunction

    // ------------------------------------------------------------------------
    // Recorded cycle
    // ------------------------------------------------------------------------
    logic [16:0] trace   [TRACE_DEPTH];
    real         current [TRACE_DEPTH];
    int          trace_length;

    function automatic int first_high(input int line, input int from);
        for (int k = from; k < trace_length; k++)
            if (trace[k][line] === 1'b1) return k;
        return -1;
    endfunction

    function automatic int first_low(input int line, input int from);
        for (int k = from; k < trace_length; k++)
            if (trace[k][line] !== 1'b1) return k;
        return trace_length;
    endfunction

    task automatic expect_lines(input int rule, input string state, input int from, input int to,
                                input logic [16:0] high, input logic [16:0] low);
        for (int k = from; k < to; k++)
            if ((trace[k] & high) !== high || (trace[k] & low) !== 17'd0) begin
                fail(rule, $sformatf("%s clock %0d:%s", state, k - from, wrong_lines(trace[k], high, low)));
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
    task automatic check_current(input int code_in, input bit range_in);
        real full, lsb, target, upper, lower;
        full   = range_in ? FULL_HIGH : FULL_LOW;
        lsb    = full / 1023.0;
        target = code_in * lsb;
        upper  = target * (1.0 + LEVEL_TOL) + OFFSET_LSB * lsb;
        lower  = target * (1.0 - LEVEL_TOL) - OFFSET_LSB * lsb;
        if (lower < 0.0) lower = 0.0;

        for (int k = 0; k < trace_length; k++) begin
            if (plan_phases && k > plan_cathodic && k < plan_gap) begin
                if (!(current[k] > lower && current[k] <= upper))
                    fail(R_LEVEL_CATHODIC, $sformatf("cathodic current %s at clock %0d of the phase, expected above %s and at most %s",
                                                     microamps(current[k]), k - plan_cathodic,
                                                     microamps(lower), microamps(upper)));
            end else if (plan_phases && k > plan_anodic && k < plan_discharge) begin
                if (!(-current[k] > lower && -current[k] <= upper))
                    fail(R_LEVEL_ANODIC, $sformatf("anodic current %s at clock %0d of the phase, expected below %s and at least %s",
                                                   microamps(current[k]), k - plan_anodic,
                                                   microamps(-lower), microamps(-upper)));
            end else if (current[k] != 0.0) begin
                fail(R_ZERO, $sformatf("current %s at clock %0d of the cycle, outside both phases",
                                       microamps(current[k]), k));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Cycle analysis
    // ------------------------------------------------------------------------
    // State boundaries are found from the outputs. CATHODIC and ANODIC start
    // one clock before their path reaches OUT.
    task automatic analyse(input int code_in, input bit range_in, input int phase_in, input int gap_in,
                           input int dis_in);
        int seen_load1, seen_space, seen_load2, seen_settle, seen_cathodic;
        int seen_gap, seen_anodic, seen_discharge, seen_select2;
        int gap_us, dis_clocks;

        gap_us     = (gap_in < 5) ? 5 : gap_in;
        dis_clocks = (dis_in == 0) ? 1 : 15 * dis_in;

        expect_length(R_LEN_BUSY, "BUSY", trace_length, plan_end);
        check_current(code_in, range_in);

        for (int k = 0; k < trace_length; k++)
            if (trace[k][B_EN] === 1'b1 && trace[k][B_HI] !== range_in) begin
                fail(R_RANGE, $sformatf("hi differs from the RANGE sampled at TRIG (%0d)", range_in));
                break;
            end

        if (!plan_phases) begin
            // The mirror may wait in its dump through DISCHARGE, and nothing else moves.
            expect_lines(R_NO_PHASE, "RESET and DISCHARGE only,", 0, trace_length, 17'd0,
                         M_SAFE & ~(M_BUSY | M_RM_AWAY | M_RM_DUMP));
            return;
        end

        // Boundaries
        seen_load1 = first_high(B_CHG1, 0);
        if (seen_load1 < 0) begin
            fail(R_SEEN, "chg1 never rose, LOAD1 not seen");
            return;
        end
        seen_space = first_low(B_CHG1, seen_load1);
        seen_load2 = first_high(B_CHG2, seen_space);
        if (seen_load2 < 0) begin
            fail(R_SEEN, "chg2 never rose after LOAD1, LOAD2 not seen");
            return;
        end
        seen_settle   = first_low(B_CHG2, seen_load2);
        seen_cathodic = first_high(B_SK_OUT, seen_settle) - 1;
        if (seen_cathodic < 0) begin
            fail(R_SEEN, "sk_out never rose after LOAD2, CATHODIC not seen");
            return;
        end
        seen_gap    = first_low(B_SK_OUT, seen_cathodic + 1);
        seen_anodic = first_high(B_RM_OUT, seen_gap) - 1;
        if (seen_anodic < 0) begin
            fail(R_SEEN, "rm_out never rose after CATHODIC, ANODIC not seen");
            return;
        end
        seen_discharge = first_low(B_RM_OUT, seen_anodic + 1);

        // State lengths
        expect_length(R_LEN_RESET,     "RESET",     seen_load1,                     15);
        expect_length(R_LEN_LOAD1,     "LOAD1",     seen_space - seen_load1,        code_in);
        expect_length(R_LEN_SPACE,     "SPACE",     seen_load2 - seen_space,        1);
        expect_length(R_LEN_LOAD2,     "LOAD2",     seen_settle - seen_load2,       code_in);
        expect_length(R_LEN_SETTLE,    "SETTLE",    seen_cathodic - seen_settle,    225);
        expect_length(R_LEN_CATHODIC,  "CATHODIC",  seen_gap - seen_cathodic,       15 * phase_in);
        expect_length(R_LEN_GAP,       "GAP",       seen_anodic - seen_gap,         15 * gap_us);
        expect_length(R_LEN_ANODIC,    "ANODIC",    seen_discharge - seen_anodic,   15 * phase_in);
        expect_length(R_LEN_DISCHARGE, "DISCHARGE", trace_length - seen_discharge, dis_clocks);

        // Lines in each state
        expect_lines(R_IN_RESET, "RESET", 0, seen_load1,
                     17'd0, M_CHARGE | M_REL1 | M_REL2 | M_RELI | M_SELECT | M_EN | M_STEERING);
        expect_lines(R_IN_LOAD1, "LOAD1", seen_load1, seen_space,
                     M_CHG1 | M_CS_RUN | M_REL1, M_CHG2 | M_SELECT | M_EN | M_STEERING);
        expect_lines(R_IN_SPACE, "SPACE", seen_space, seen_load2,
                     M_REL1, M_CHARGE | M_SELECT | M_EN | M_STEERING);
        expect_lines(R_IN_LOAD2, "LOAD2", seen_load2, seen_settle,
                     M_CHG2 | M_CS_RUN | M_REL1 | M_REL2, M_CHG1 | M_SELECT | M_EN | M_STEERING);

        expect_lines(R_IN_SETTLE, "SETTLE", seen_settle, seen_settle + 1,
                     M_EN | M_RELI | M_REL1,
                     M_CHARGE | M_SELECT | M_STEERING);
        expect_lines(R_IN_SETTLE, "SETTLE", seen_settle + 1, seen_cathodic,
                     M_EN | M_RELI | M_REL1 | M_SEL1,
                     M_CHARGE | M_SEL2 | M_STEERING);

        expect_lines(R_IN_CATHODIC, "CATHODIC", seen_cathodic, seen_cathodic + 1,
                     M_EN | M_DIS_OFF | M_RELI | M_REL1 | M_SEL1,
                     M_CHARGE | M_SEL2 | M_STEERING);
        expect_lines(R_IN_CATHODIC, "CATHODIC", seen_cathodic + 1, seen_gap,
                     M_EN | M_DIS_OFF | M_RELI | M_REL1 | M_SEL1 | M_SK_OUT | M_SK_RUN,
                     M_CHARGE | M_SEL2 | M_RM_AWAY | M_RM_OUT | M_RM_DUMP);

        // OTA input reset for exactly the first clock of GAP, then C2 selected
        expect_lines(R_IN_GAP, "GAP", seen_gap, seen_gap + 1,
                     M_EN | M_REL2 | M_RM_AWAY | M_RM_DUMP, M_CHARGE | M_SELECT | M_RELI | M_RM_OUT | M_SK_OUT | M_SK_RUN);
        expect_lines(R_IN_GAP, "GAP", seen_gap + 1, seen_anodic,
                     M_EN | M_REL2 | M_RELI | M_RM_AWAY | M_RM_DUMP, M_CHARGE | M_SEL1 | M_RM_OUT | M_SK_OUT | M_SK_RUN);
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
        repeat (5) @(negedge clk);
        release_reset();
        expect_quiet(20, R_RELEASE_START, "BUSY rose after reset release with TRIG low");
    endtask

    // Trigger one cycle and record one sample a clock until BUSY falls
    task automatic run_cycle(input int code_in, input bit range_in, input int phase_in, input int gap_in,
                             input int dis_in, input int action, input int reset_index);
        bit started;
        int limit, index;

        code    = code_in;
        range   = range_in;
        t_phase = phase_in;
        t_gap   = gap_in;
        t_dis   = dis_in;
        plan(code_in, phase_in, gap_in, dis_in);

        @(negedge clk);
        trig    = 1'b1;
        started = 1'b0;
        for (int k = 0; k < 6 && !started; k++) begin
            @(posedge clk);
            #1 started = (busy === 1'b1);
        end
        if (!started) begin
            fail(R_START, "TRIG started no cycle");
            trig = 1'b0;
            return;
        end

        // New settings one clock edge after the start must not reach this cycle
        if (action & CHANGE) begin
            code    = (code_in >= 512) ? 10'd16 : 10'd1023;
            range   = ~range_in;
            t_phase = phase_in + 3;
            t_gap   = gap_in + 4;
            t_dis   = dis_in + 2;
        end

        trace_length = 0;
        limit        = plan_end + 100;
        while (trace_length < limit) begin
            @(negedge clk);
            index = trace_length;
            if (index == 2) trig = 1'b0;
            if (busy !== 1'b1) break;
            trace[index]   = outputs;
            current[index] = i_out;
            trace_length++;

            if (action & RETRIGGER) begin
                if (index == 8 || index == plan_settle + 50 || index == plan_cathodic + 10 ||
                    index == plan_gap + 10 || index == plan_anodic + 10 || index == plan_discharge + 1)
                    trig = 1'b1;
                if (index == 11 || index == plan_settle + 53 || index == plan_cathodic + 13 ||
                    index == plan_gap + 13 || index == plan_anodic + 13)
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

        analyse(code_in, range_in, phase_in, gap_in, dis_in);

        // A TRIG still high from the cycle falls in IDLE
        expect_quiet(40, R_RESTART, "a second cycle started without a rising TRIG in IDLE");
        trig = 1'b0;
        expect_quiet(10, R_RESTART, "a second cycle started without a rising TRIG in IDLE");
    endtask

    task automatic plain_cycle(input int code_in, input bit range_in, input int phase_in, input int gap_in,
                               input int dis_in);
        run_cycle(code_in, range_in, phase_in, gap_in, dis_in, PLAIN, 0);
    endtask

    // Reset in one state of a short cycle, then a whole cycle to show IDLE was reached
    task automatic reset_in(input string state, input int index);
        begin_case({"RST_N low in ", state});
        if (index < 0) begin
            @(negedge clk);
            reset_now();
        end else begin
            run_cycle(16, 1'b1, 5, 5, 5, RESET_AT, index);
        end
        plain_cycle(16, 1'b1, 5, 5, 5);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int widths [5] = '{0, 1, 4, 5, 255};
    int codes  [7] = '{0, 1, 4, 8, 16, 512, 1023};

    initial begin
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

        // Settings sampled at TRIG
        begin_case("settings changed after TRIG, high range");
        run_cycle(512, 1'b1, 3, 6, 2, CHANGE, 0);
        end_case();
        begin_case("settings changed after TRIG, low range");
        run_cycle(16, 1'b0, 4, 1, 0, CHANGE, 0);
        end_case();

        // A TRIG taken in a cycle would also sample the changed settings
        begin_case("TRIG during a cycle");
        run_cycle(16, 1'b1, 2, 5, 2, CHANGE | RETRIGGER, 0);
        end_case();

        // Reset in every state
        plan(16, 5, 5, 5);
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

        $display("failures = %0d", failures);
        $finish;
    end

    // Every cycle has its own limit, so this only stops a bench that hangs
    initial begin
        #20ms;
        $fatal(1, "sequencer_tb: watchdog expired in case %s", case_name);
    end

endmodule
