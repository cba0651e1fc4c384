// ----------------------------------------------------------------------------
// sequencer.sv  stimulation cycle controller for the channel
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic       lp,
    input  logic [9:0] code,
    input  logic       range,
    input  logic [7:0] t_phase,
    input  logic [7:0] t_gap,
    input  logic [7:0] t_dis,
    input  logic       asym,
    input  logic [9:0] code_a,
    input  logic [7:0] t_anodic,
    input  logic [5:0] trim_low,
    input  logic [5:0] trim_high,
    output logic       busy,
    output logic       chg1,
    output logic       chg2,
    output logic       cs_run,
    output logic       rel1,
    output logic       rel2,
    output logic       reli,
    output logic       sel1,
    output logic       sel2,
    output logic       en,
    output logic       hi,
    output logic       rm_away,
    output logic       rm_out,
    output logic       rm_dump,
    output logic       sk_out,
    output logic       sk_run,
    output logic       dis_off,
    output logic       pd
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        RESET     = 4'd1,
        LOAD1     = 4'd2,
        SPACE     = 4'd3,
        LOAD2     = 4'd4,
        SETTLE    = 4'd5,
        CATHODIC  = 4'd6,
        GAP       = 4'd7,
        ANODIC    = 4'd8,
        DISCHARGE = 4'd9,
        WAKE      = 4'd10
    } state_t;

    localparam int TICK_CLOCKS = 15;
    localparam int RESET_US    = 1;
    localparam int SETTLE_US   = 15;
    localparam int GAP_MIN_US  = 5;
    localparam int WAKE_US     = 60;

    // Reset synchroniser and arming
    // Once armed, these four flops hold their value until the next reset, so
    // their clock is gated off to save its power in idle. A reset clears armed
    // first, which opens the gate again.
    logic [1:0] rst_sync;
    logic       rst_n_sync;
    logic [1:0] armed;
    logic       sync_clk;

    sg13g2_lgcp_1 sync_gate (
        .CLK  (clk),
        .GATE (~armed[1]),
        .GCLK (sync_clk)
    );

    always_ff @(posedge sync_clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_n_sync = rst_sync[1];

    always_ff @(posedge sync_clk or negedge rst_n_sync)
        if (!rst_n_sync) armed <= 2'b00;
        else             armed <= {armed[0], 1'b1};

    // Trigger synchroniser and edge detector
    // trig_last resets high, so a TRIG held high through reset is not an edge.
    logic [1:0] trig_sync;
    logic       trig_last;
    logic       start;
    state_t     state;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            trig_sync <= 2'b11;
            trig_last <= 1'b1;
        end else begin
            trig_sync <= {trig_sync[0], trig};
            trig_last <= trig_sync[1];
        end

    // The edge detector is armed two clocks after reset release. The transistor
    // netlist started a cycle when a flop captured at the release edge itself.
    assign start = trig_sync[1] & ~trig_last & armed[1] & (state == IDLE);

    // Low-power idle
    // The awake flag is cleared from the next value of pd, on the edge that
    // powers the bias down, so a TRIG in the clock after a one-clock pd pulse
    // still finds the flag clear and runs WAKE. pd is held low on a start edge,
    // so LP and TRIG on one clock cannot pulse it in a cycle that skips WAKE.
    logic [1:0] lp_sync;
    logic       pd_next;
    logic       wake_done;
    logic       awake;

    assign pd_next = lp_sync[1] & (state == IDLE) & ~start;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            lp_sync <= 2'b00;
            pd      <= 1'b0;
            awake   <= 1'b0;
        end else begin
            lp_sync <= {lp_sync[0], lp};
            pd      <= pd_next;
            if (pd_next)        awake <= 1'b0;
            else if (wake_done) awake <= 1'b1;
        end

    // Clock gate, closed in IDLE
    logic gclk;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk),
        .GATE (start | (state != IDLE)),
        .GCLK (gclk)
    );

    // Settings sampled at the trigger
    // An asymmetric pulse with CODE_A = 0 or T_ANODIC = 0 has no anodic phase.
    logic [9:0] code_q, code2_q;
    logic       range_q, anodic_q;
    logic [7:0] phase_q, gap_q, dis_q;
    logic [5:0] trim_q;

    always_ff @(posedge gclk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            code_q   <= '0;
            code2_q  <= '0;
            range_q  <= 1'b0;
            anodic_q <= 1'b0;
            phase_q  <= '0;
            gap_q    <= '0;
            dis_q    <= '0;
            trim_q   <= '0;
        end else if (start) begin
            code_q   <= code;
            code2_q  <= asym ? code_a : code;
            range_q  <= range;
            anodic_q <= !asym || (code_a != '0 && t_anodic != '0);
            phase_q  <= t_phase;
            gap_q    <= (t_gap < 8'(GAP_MIN_US)) ? 8'(GAP_MIN_US) : t_gap;
            dis_q    <= t_dis;
            trim_q   <= range ? trim_high : trim_low;
        end

    // Anodic width in clocks
    // 15 T (1 + TRIM/1024) to the nearest clock, halves rounded up, with T from
    // T_ANODIC when ASYM is high and from T_PHASE otherwise, and TRIM the two's
    // complement word of the range. The width is summed in T steps of
    // 15 (1024 + TRIM) from 512, one a clock from the trigger, in place of a
    // multiplier. The sum is complete within 255 clocks, and ANODIC starts at
    // least 333 clocks after the trigger.
    logic [10:0] trim_scale;
    logic [14:0] anodic_step;
    logic [7:0]  steps_left;
    logic [21:0] anodic_sum;
    logic [11:0] anodic_clocks;

    assign trim_scale    = 11'd1024 + {{5{trim_q[5]}}, trim_q};
    assign anodic_step   = {trim_scale, 4'd0} - 15'(trim_scale);
    assign anodic_clocks = anodic_sum[21:10];

    always_ff @(posedge gclk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            steps_left <= '0;
            anodic_sum <= '0;
        end else if (start) begin
            steps_left <= asym ? t_anodic : t_phase;
            anodic_sum <= 22'd512;
        end else if (steps_left != '0) begin
            steps_left <= steps_left - 8'd1;
            anodic_sum <= anodic_sum + 22'(anodic_step);
        end

    // State timing
    // CODE = 0 or T_PHASE = 0 runs RESET and DISCHARGE only, so no current reaches OUT.
    // T_DIS = 0 gives a one-clock DISCHARGE, which the steering needs to close its dumps.
    // The prescaler restarts at every state entry, so a state of N us is exactly 15 N clocks.
    // Each phase path reaches OUT on the second clock of its state, so CATHODIC and
    // ANODIC run one clock past their width and GAP one clock short of its own,
    // and OUT sees exactly 15 N clocks of each.
    logic [3:0]  sub;
    logic [7:0]  usec;
    logic [11:0] clocks;
    logic [1:0]  age;
    state_t      state_next;

    function automatic logic us_done(input logic [3:0] s, input logic [7:0] u, input logic [7:0] n);
        return (s == 4'(TICK_CLOCKS - 1)) && (u == n - 8'd1);
    endfunction

    always_comb begin
        state_next = state;
        case (state)
            IDLE:      if (start) begin
                           if (awake) state_next = RESET;
                           else       state_next = WAKE;
                       end
            WAKE:      if (wake_done) state_next = RESET;
            RESET:     if (us_done(sub, usec, 8'(RESET_US))) begin
                           if (code_q == '0 || phase_q == '0) state_next = DISCHARGE;
                           else                               state_next = LOAD1;
                       end
            LOAD1:     if (clocks == 12'(code_q) - 12'd1) begin
                           if (anodic_q) state_next = SPACE;
                           else          state_next = SETTLE;
                       end
            SPACE:     state_next = LOAD2;
            LOAD2:     if (clocks == 12'(code2_q) - 12'd1) state_next = SETTLE;
            SETTLE:    if (us_done(sub, usec, 8'(SETTLE_US))) state_next = CATHODIC;
            CATHODIC:  if (usec == phase_q && sub == 4'd0) state_next = GAP;
            GAP:       if (usec == gap_q - 8'd1 && sub == 4'(TICK_CLOCKS - 2)) begin
                           if (anodic_q) state_next = ANODIC;
                           else          state_next = DISCHARGE;
                       end
            ANODIC:    if (clocks == anodic_clocks) state_next = DISCHARGE;
            DISCHARGE: if (dis_q == '0 || us_done(sub, usec, dis_q)) state_next = IDLE;
            default:   state_next = IDLE;
        endcase
    end

    assign wake_done = (state == WAKE) && us_done(sub, usec, 8'(WAKE_US));

    always_ff @(posedge gclk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            state  <= IDLE;
            sub    <= '0;
            usec   <= '0;
            clocks <= '0;
            age    <= '0;
        end else if (state_next != state) begin
            state  <= state_next;
            sub    <= '0;
            usec   <= '0;
            clocks <= '0;
            age    <= '0;
        end else begin
            clocks <= clocks + 12'd1;
            if (age != 2'd3) age <= age + 2'd1;
            if (sub == 4'(TICK_CLOCKS - 1)) begin
                sub  <= '0;
                usec <= usec + 8'd1;
            end else begin
                sub <= sub + 4'd1;
            end
        end

    // Control decode of the next state
    // Outputs are registered from the next state, so they change with the state and never glitch.
    // Each current path swaps between OUT and its dump on one edge, one clock into its
    // phase, so no output node floats. Without an anodic phase, C2 stays in reset
    // and is never selected. WAKE raises BUSY alone.
    state_t     after;
    logic [1:0] age_next;
    logic       busy_d, chg1_d, chg2_d, cs_run_d, rel1_d, rel2_d, reli_d, sel1_d, sel2_d;
    logic       en_d, hi_d, rm_away_d, rm_out_d, rm_dump_d, sk_out_d, sk_run_d, dis_off_d;

    assign after            = state_next;
    assign age_next         = (state_next != state) ? 2'd0 : ((age == 2'd3) ? age : age + 2'd1);

    always_comb begin
        busy_d    = (after != IDLE);
        chg1_d    = (after == LOAD1);
        chg2_d    = (after == LOAD2);
        cs_run_d  = chg1_d | chg2_d;
        rel1_d    = (after == LOAD1) || (after == SPACE) || (after == LOAD2) ||
                    (after == SETTLE) || (after == CATHODIC);
        rel2_d    = anodic_q && ((after == LOAD2) || (after == SETTLE) || (after == CATHODIC) ||
                                 (after == GAP) || (after == ANODIC));
        en_d      = (after == SETTLE) || (after == CATHODIC) || (after == GAP) || (after == ANODIC);
        hi_d      = en_d & range_q;
        dis_off_d = en_d;

        // The OTA input is released one clock before a capacitor is selected, and held
        // in reset for the first clock of GAP, between C1 and C2, or for all of GAP
        // when no anodic phase follows.
        reli_d    = en_d & ~(after == GAP && (age_next == 2'd0 || !anodic_q));
        sel1_d    = (after == SETTLE && age_next != 2'd0) || (after == CATHODIC);
        sel2_d    = anodic_q && ((after == GAP && age_next >= 2'd2) || (after == ANODIC));

        rm_out_d  = (after == ANODIC) && (age_next != 2'd0);
        rm_dump_d = (after == GAP) || (after == ANODIC && age_next == 2'd0) || (after == DISCHARGE);
        rm_away_d = rm_dump_d || rm_out_d;
        sk_out_d  = (after == CATHODIC) && (age_next != 2'd0);
        sk_run_d  = sk_out_d;
    end

    logic cs_run_q;

    always_ff @(posedge gclk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            {busy, chg1, chg2, cs_run_q, rel1, rel2, reli, sel1, sel2}  <= '0;
            {en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off} <= '0;
        end else begin
            {busy, chg1, chg2, cs_run_q, rel1, rel2, reli, sel1, sel2} <=
                {busy_d, chg1_d, chg2_d, cs_run_d, rel1_d, rel2_d, reli_d, sel1_d, sel2_d};
            {en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off} <=
                {en_d, hi_d, rm_away_d, rm_out_d, rm_dump_d, sk_out_d, sk_run_d, dis_off_d};
        end

    // Charging source in low-power idle
    // cs_run is also high with pd, which with both charge switches open leaves
    // the source no path, so its 250 nA stops. Both terms are registered, and
    // they never change in opposite directions on one edge (pd falls only in
    // IDLE or on the edge that leaves it, where cs_run_q stays low), so the OR
    // cannot glitch.
    assign cs_run = cs_run_q | pd;

endmodule
