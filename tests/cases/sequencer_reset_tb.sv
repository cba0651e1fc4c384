// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv  unknown sequencer outputs after reset release
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 1000.0 / 15.0;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       trig     = 1'b0;
    logic       lp       = 1'b0;
    logic [9:0] code     = 10'd64;
    logic       range    = 1'b1;
    logic [7:0] t_phase  = 8'd2;
    logic [7:0] t_gap    = 8'd5;
    logic [7:0] t_dis    = 8'd1;
    logic       asym     = 1'b1;
    logic [9:0] code_a   = 10'd48;
    logic [7:0] t_anodic = 8'd2;
    logic [5:0] trim_low  = -6'sd3;
    logic [5:0] trim_high = 6'sd5;

    logic busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off, pd;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (.*);

    logic [17:0] outputs;
    assign outputs = {pd, busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2,
                      en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off};

    // X or Z bits on both clock edges after release
    int unknown_bits = 0;
    bit released     = 1'b0;
    bit cycle_seen   = 1'b0;

    function automatic int count_unknown(input logic [17:0] value);
        int count = 0;
        for (int b = 0; b < 18; b++)
            if (value[b] === 1'bx || value[b] === 1'bz) count++;
        return count;
    endfunction

    always @(posedge clk or negedge clk)
        if (released) begin
            unknown_bits += count_unknown(outputs);
            if (busy === 1'b1) cycle_seen = 1'b1;
        end

    // The first cycle after reset runs WAKE, and a cycle of CODE 64 and CODE_A 48
    // then reaches ANODIC within 500 clocks. LP is raised after it, so pd is
    // also seen high.
    int wake_clocks;

    initial begin
        wake_clocks = 15 * dut.WAKE_US;
        repeat (4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        released = 1'b1;

        repeat (20) @(negedge clk);
        trig = 1'b1;
        repeat (4) @(negedge clk);
        trig = 1'b0;
        repeat (wake_clocks + 500) @(negedge clk);
        lp = 1'b1;
        repeat (20) @(negedge clk);

        if (!cycle_seen) $display("note: the trigger started no cycle, so only IDLE was seen");
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
