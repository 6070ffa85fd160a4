// Channel logic for the flow: test-mode sequencer and window counters.

module ophwin_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gate,
    input  logic        test,
    input  logic        start,
    input  logic        disc_l,
    input  logic        disc_h,
    input  logic [15:0] n,
    input  logic [15:0] period,
    output logic        strobe,
    output logic        busy,
    output logic        error,
    output logic [15:0] count_l,
    output logic [15:0] count_h
);

    logic count_gate, count_clear;

    // RST_N is released without a reset synchroniser. That is safe because in the first
    // cycle after release only the first synchroniser stages can leave their reset value.
    ophwin_sequencer sequencer (
        .clk, .rst_n, .gate, .test, .start, .n, .period,
        .strobe, .busy, .error, .count_gate, .count_clear
    );

    ophwin_window_counters window (
        .clk, .rst_n, .gate_on(count_gate), .clear(count_clear),
        .disc_l, .disc_h, .count_l, .count_h
    );

endmodule
