// ----------------------------------------------------------------------------
// sequencer_cosim.sv  vector ports for the ngspice d_cosim bridge
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The Icarus bridge passes at most 32 bits on one port, so the pins are split
// into control, timing and anodic-setting vectors.
module sequencer_cosim (
    input  logic [14:0] ctl_in,
    input  logic [23:0] time_in,
    input  logic [30:0] mode_in,
    output logic [17:0] ctl_out
);

    sequencer core (
        .lp      (ctl_in[14]),
        .clk     (ctl_in[13]),
        .rst_n   (ctl_in[12]),
        .trig    (ctl_in[11]),
        .range   (ctl_in[10]),
        .code    (ctl_in[9:0]),
        .t_phase (time_in[23:16]),
        .t_gap   (time_in[15:8]),
        .t_dis   (time_in[7:0]),
        .asym      (mode_in[30]),
        .code_a    (mode_in[29:20]),
        .t_anodic  (mode_in[19:12]),
        .trim_high (mode_in[11:6]),
        .trim_low  (mode_in[5:0]),
        .pd      (ctl_out[17]),
        .busy    (ctl_out[16]),
        .chg1    (ctl_out[15]),
        .chg2    (ctl_out[14]),
        .cs_run  (ctl_out[13]),
        .rel1    (ctl_out[12]),
        .rel2    (ctl_out[11]),
        .reli    (ctl_out[10]),
        .sel1    (ctl_out[9]),
        .sel2    (ctl_out[8]),
        .en      (ctl_out[7]),
        .hi      (ctl_out[6]),
        .rm_away (ctl_out[5]),
        .rm_out  (ctl_out[4]),
        .rm_dump  (ctl_out[3]),
        .sk_out  (ctl_out[2]),
        .sk_run  (ctl_out[1]),
        .dis_off (ctl_out[0])
    );

endmodule
