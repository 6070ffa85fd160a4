// Window counters for the low and high discriminators. Each discriminator output is
// brought into the CLK domain by a two-flop synchroniser, and a rising edge of the
// synchronised level adds one to its 16-bit counter while GATE is high. The counters
// saturate at 65,535. A rising edge of GATE clears both, so each frame starts at zero
// and the count then holds until the next frame.

module ophwin_counters (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gate,
    input  logic        disc_l,
    input  logic        disc_h,
    output logic [15:0] count_l,
    output logic [15:0] count_h
);

    logic [1:0] sync_gate;
    logic       last_gate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_gate <= '0;
            last_gate <= 1'b0;
        end else begin
            sync_gate <= {sync_gate[0], gate};
            last_gate <= sync_gate[1];
        end
    end

    ophwin_window_counters window (
        .clk, .rst_n, .gate_on(sync_gate[1]), .clear(sync_gate[1] && !last_gate),
        .disc_l, .disc_h, .count_l, .count_h
    );

endmodule

// Counter pair behind a gate that is already in the CLK domain, so the sequencer can
// open the window and clear it on its own terms.
module ophwin_window_counters (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gate_on,
    input  logic        clear,
    input  logic        disc_l,
    input  logic        disc_h,
    output logic [15:0] count_l,
    output logic [15:0] count_h
);

    logic [1:0] sync_l, sync_h;
    logic       last_l, last_h;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_l <= '0;
            sync_h <= '0;
            last_l <= 1'b0;
            last_h <= 1'b0;
        end else begin
            sync_l <= {sync_l[0], disc_l};
            sync_h <= {sync_h[0], disc_h};
            last_l <= sync_l[1];
            last_h <= sync_h[1];
        end
    end

    wire edge_l = sync_l[1] && !last_l;
    wire edge_h = sync_h[1] && !last_h;

    ophwin_saturating_counter counter_l (
        .clk, .rst_n, .clear, .count_enable(gate_on && edge_l), .count(count_l)
    );

    ophwin_saturating_counter counter_h (
        .clk, .rst_n, .clear, .count_enable(gate_on && edge_h), .count(count_h)
    );

endmodule

module ophwin_saturating_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        count_enable,
    output logic [15:0] count
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (clear)
            count <= {15'd0, count_enable};
        else if (count_enable && count != 16'hffff)
            count <= count + 16'd1;
    end

endmodule
