// ----------------------------------------------------------------------------
// sg13g2_lgcp_1.v  behavioural clock gate for the Verilator build
// ----------------------------------------------------------------------------
// The kit's cell model is built from a UDP, which the Verilator build cannot read. This
// model has the same function: a latch open while CLK is low, ANDed with CLK.
module sg13g2_lgcp_1 (
    output GCLK,
    input  CLK,
    input  GATE
);

    reg enable;

    always @(CLK or GATE)
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
