// ----------------------------------------------------------------------------
// sequencer_smoke_tb.sv  state widths and bad-input cases of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_smoke_tb;

    localparam real PERIOD = 1000.0 / 15.0;

    logic       clk = 1'b0, rst_n = 1'b0, trig = 1'b0, lp = 1'b0, range = 1'b1, asym = 1'b0;
    logic [9:0] code = 10'd1023, code_a = 10'd0;
    logic [7:0] t_phase = 8'd100, t_gap = 8'd50, t_dis = 8'd20, t_anodic = 8'd0;
    logic [5:0] trim_low = 6'd0, trim_high = 6'd0;
    logic busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off, pd;
    int   errors = 0;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (.*);

    // Clocks for which a line is high, counted from the first rise
    function automatic void expect_count(input string name, input int got, input int want);
        if (got != want) begin
            $display("FAIL %s: %0d clocks, expected %0d", name, got, want);
            errors++;
        end else begin
            $display("ok   %s: %0d clocks", name, got);
        end
    endfunction

    int cat_clocks, ano_clocks, busy_clocks, sel2_clocks;
    bit overlap_sink, overlap_mirror, out_seen, skewed;

    always @(posedge clk) begin
        if (sk_out) cat_clocks++;
        if (rm_out) ano_clocks++;
        if (busy) busy_clocks++;
        if (sk_out && !sk_run) overlap_sink = 1;
        if (rm_out && (rm_dump || !rm_away)) overlap_mirror = 1;
        if (sk_out || rm_out) out_seen = 1;
        if (sk_run != sk_out || rm_away != (rm_dump | rm_out)) skewed = 1;
    end

    task automatic clear_counts();
        cat_clocks = 0; ano_clocks = 0; busy_clocks = 0;
        overlap_sink = 0; overlap_mirror = 0; out_seen = 0; skewed = 0;
    endtask

    task automatic pulse_trig();
        #(10 * PERIOD) trig = 1'b1;
        #(10 * PERIOD) trig = 1'b0;
    endtask

    initial begin
        // Rated pulse
        #(5 * PERIOD) rst_n = 1'b1;
        clear_counts();
        pulse_trig();
        wait (busy);
        wait (!busy);
        expect_count("cathodic drive", cat_clocks, 15 * 100);
        expect_count("anodic drive", ano_clocks, 15 * 100);
        if (overlap_sink || overlap_mirror) begin
            $display("FAIL OUT joined while a dump was closed");
            errors++;
        end
        if (skewed) begin
            $display("FAIL a path and its dump switched on different edges");
            errors++;
        end else $display("ok   every path swaps with its dump on one edge");

        // T_PHASE = 0 runs no output phase
        t_phase = 8'd0;
        clear_counts();
        pulse_trig();
        wait (busy);
        wait (!busy);
        if (out_seen) begin
            $display("FAIL T_PHASE = 0 drove OUT");
            errors++;
        end else $display("ok   T_PHASE = 0 drives nothing");
        t_phase = 8'd100;

        // Reset mid-CATHODIC returns to IDLE with the discharge switch closed
        clear_counts();
        pulse_trig();
        wait (sk_out);
        #(100 * PERIOD) rst_n = 1'b0;
        #(2 * PERIOD);
        if (busy || sk_out || rm_out || dis_off) begin
            $display("FAIL reset mid-CATHODIC left the output driven");
            errors++;
        end else $display("ok   reset mid-CATHODIC is safe");

        // Reset released with TRIG held high starts no cycle
        trig = 1'b1;
        #(5 * PERIOD) rst_n = 1'b1;
        clear_counts();
        #(200 * PERIOD);
        if (busy_clocks != 0) begin
            $display("FAIL reset release with TRIG high started a cycle");
            errors++;
        end else $display("ok   TRIG high through reset starts nothing");
        trig = 1'b0;

        $display("%0d passed, %0d failed", 7 - errors, errors);
        $finish;
    end

endmodule
