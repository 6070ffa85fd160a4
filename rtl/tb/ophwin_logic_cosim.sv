// Channel logic in ngspice's d_cosim, with its 20 MHz clock inside Icarus.
`timescale 1ns / 1ps

// An analog clock puts twenty time points into every 50 ns cycle, and a burst of two
// strobes is 68,000 cycles, so the clock runs in Icarus and ngspice only sees the
// outputs change. Icarus under d_cosim also garbles the bits of a port above bit 31,
// so no port is wider.
module ophwin_logic_cosim (
    input  logic [5:0]  control,
    input  logic [15:0] n,
    input  logic [15:0] period,
    output logic [15:0] count_l,
    output logic [15:0] count_h,
    output logic [2:0]  status
);

    logic clk = 1'b0;

    always #25 clk = ~clk;

    ophwin_logic logic_block (
        .clk, .rst_n(control[0]), .gate(control[1]), .test(control[2]), .start(control[3]),
        .disc_l(control[4]), .disc_h(control[5]), .n, .period,
        .count_l, .count_h, .strobe(status[0]), .busy(status[1]), .error(status[2])
    );

endmodule
