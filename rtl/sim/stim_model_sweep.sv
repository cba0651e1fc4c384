// ----------------------------------------------------------------------------
// stim_model_sweep.sv  sequencer and channel model over every code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each code runs one pulse, and the cathodic current is averaged over the
// phase less 5 us at each end, as the channel bench takes it. Lines are
// "code current_in_amperes". Plusargs first, last, phase and gap set the codes
// and widths (rated pulse by default), and low selects the x7 range.
module stim_model_sweep;

    localparam real PERIOD   = 1000.0 / 15.0;
    localparam int  T_DIS    = 0;
    localparam real MARGIN   = 5000.0;
    localparam int  SAMPLES  = 91;

    logic       clk = 1'b0, rst_n = 1'b0, trig = 1'b0, range = 1'b1;
    logic [9:0] code = '0;
    logic [7:0] t_phase, t_gap, t_dis = 8'(T_DIS);
    logic       busy, chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2;
    logic       en, hi, rm_sink, rm_out, rm_run, sk_out, sk_run, dis_off;
    real        i_out, i_1, v_c1, v_c2;
    logic       unknown;

    always #(PERIOD / 2) clk = ~clk;

    sequencer  logic_core (.*);
    stim_model channel    (.*);

    int  first, last, phase, gap;
    real start, total;

    initial begin
        if (!$value$plusargs("first=%d", first)) first = 16;
        if (!$value$plusargs("last=%d", last))   last  = 1023;
        if (!$value$plusargs("phase=%d", phase)) phase = 100;
        if (!$value$plusargs("gap=%d", gap))     gap   = 50;
        if ($test$plusargs("low")) range = 1'b0;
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
            #(2 * PERIOD);
        end
        $finish;
    end

endmodule
