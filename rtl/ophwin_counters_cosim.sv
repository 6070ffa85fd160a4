// Flat-vector wrapper of the window counters for ngspice's d_cosim.
`timescale 1ns / 1ps

module ophwin_counters_cosim (
    input  logic [4:0]  in,
    output logic [31:0] out
);

    ophwin_counters counters (
        .clk(in[0]), .rst_n(in[1]), .gate(in[2]), .disc_l(in[3]), .disc_h(in[4]),
        .count_l(out[15:0]), .count_h(out[31:16])
    );

endmodule
