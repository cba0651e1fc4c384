// ----------------------------------------------------------------------------
// stim_model_sweep.sv  sequencer and channel model over every code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each code runs one pulse, and the cathodic current is averaged over the
// phase less 5 us at each end, as the channel bench takes it, or with +whole
// over the whole time that sk_out is high. Lines are "code current_in_amperes".
// Plusargs first, last, phase and gap set the codes and widths (rated pulse by
// default), and low selects the x7 range.
module stim_model_sweep;

    localparam real PERIOD   = 1000.0 / 15.0;
    localparam int  T_DIS    = 0;
    localparam real MARGIN   = 5000.0;
    localparam int  SAMPLES  = 91;

    logic       clk = 1'b0, rst_n = 1'b0, trig = 1'b0, lp = 1'b0, range = 1'b1;
    logic [9:0] code = '0;
    logic [7:0] t_phase, t_gap, t_dis = 8'(T_DIS);
    logic       asym     = 1'b0;
    logic [9:0] code_a   = '0;
    logic [7:0] t_anodic = '0;
    logic [5:0] trim_low = '0, trim_high = '0;
    logic       busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic       en, hi, rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off, pd;
    real        i_out, i_1, v_c1, v_c2;
    logic       unknown;

    always #(PERIOD / 2) clk = ~clk;

    sequencer  logic_core (.*);
    stim_model channel    (.*);

    int  first, last, phase, gap;
    bit  whole;
    real start, total;

    // Charge sunk while sk_out is high
    // i_out steps only at events, so the sum of current times the time since
    // the last event is exact. A change at the same instant adds nothing.
    real charge = 0.0, last_time = 0.0, last_current = 0.0;
    bit  last_on = 1'b0;

    always @(i_out or sk_out) begin
        if (last_on) charge += last_current * ($realtime - last_time);
        last_time    = $realtime;
        last_current = i_out;
        last_on      = (sk_out === 1'b1);
    end

    initial begin
        if (!$value$plusargs("first=%d", first)) first = 16;
        if (!$value$plusargs("last=%d", last))   last  = 1023;
        if (!$value$plusargs("phase=%d", phase)) phase = 100;
        if (!$value$plusargs("gap=%d", gap))     gap   = 50;
        if ($test$plusargs("low")) range = 1'b0;
        whole = $test$plusargs("whole");
        t_phase = 8'(phase);
        t_gap   = 8'(gap);

        #(10 * PERIOD) rst_n = 1'b1;
        #(10 * PERIOD);

        for (int value = first; value <= last; value++) begin
            code = 10'(value);
            @(negedge clk) trig = 1'b1;
            @(posedge busy);
            @(negedge clk) trig = 1'b0;

            // Cathodic window
            if (whole) begin
                charge = 0.0;
                @(posedge sk_out);
                start = $realtime;
                @(negedge sk_out);
                if (unknown) $fatal(1, "model inputs unknown at code %0d", value);
                total = $realtime - start;
                @(negedge busy);
                $display("%0d %.9e", value, charge / total);
            end else begin
                @(posedge sk_out);
                start = $realtime;
                #(MARGIN);
                total = 0.0;
                for (int k = 0; k < SAMPLES; k++) begin
                    if (unknown) $fatal(1, "model inputs unknown at code %0d", value);
                    total += i_out;
                    if (k < SAMPLES - 1) #((phase * 1000.0 - 2.0 * MARGIN) / (SAMPLES - 1));
                end
                $display("%0d %.9e", value, total / SAMPLES);
                @(negedge busy);
            end
            #(2 * PERIOD);
        end
        $finish;
    end

endmodule
