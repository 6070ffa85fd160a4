// Flat-vector wrapper of the channel logic for ngspice's d_cosim.
`timescale 1ns / 1ps

module ophwin_logic_cosim (
    input  logic [38:0] in,
    output logic [34:0] out
);

    ophwin_logic logic_block (
        .clk(in[0]), .rst_n(in[1]), .gate(in[2]), .test(in[3]), .start(in[4]),
        .disc_l(in[5]), .disc_h(in[6]), .n(in[22:7]), .period(in[38:23]),
        .count_l(out[15:0]), .count_h(out[31:16]),
        .strobe(out[32]), .busy(out[33]), .error(out[34])
    );

endmodule
