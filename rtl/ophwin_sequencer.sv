// Test-mode sequencer for the charge injector. With TEST high, a rising START fires N
// strobes, each high for 200 clock cycles and one every PERIOD cycles, while BUSY is
// high and the window counters are cleared at the start and gated over the N x PERIOD
// cycles of the burst. A PERIOD under 34,000 cycles (the slowest plate return plus the
// high time) or an N of zero is refused with ERROR, and nothing fires.

module ophwin_sequencer #(
    parameter int HIGH_CYCLES = 200,
    parameter int MIN_PERIOD  = 34000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gate,
    input  logic        test,
    input  logic        start,
    input  logic [15:0] n,
    input  logic [15:0] period,
    output logic        strobe,
    output logic        busy,
    output logic        error,
    output logic        count_gate,
    output logic        count_clear
);

    logic [1:0]  sync_gate, sync_test, sync_start;
    logic        last_start, last_window;
    logic [15:0] phase, remaining, period_held;

    // tester inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_gate  <= '0;
            sync_test  <= '0;
            sync_start <= '0;
            last_start <= 1'b0;
        end else begin
            sync_gate  <= {sync_gate[0], gate};
            sync_test  <= {sync_test[0], test};
            sync_start <= {sync_start[0], start};
            last_start <= sync_start[1];
        end
    end

    // N and PERIOD are static settings and are not synchronised. They are taken on the
    // accepting edge, two to three cycles after START rises, so the tester must set them first.
    wire test_on  = sync_test[1];
    wire request  = test_on && !busy && sync_start[1] && !last_start;
    wire refused  = n == 16'd0 || period < 16'(MIN_PERIOD);
    wire accepted = request && !refused;

    // burst
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            strobe      <= 1'b0;
            error       <= 1'b0;
            phase       <= '0;
            remaining   <= '0;
            period_held <= '0;
        end else if (!test_on) begin
            busy   <= 1'b0;
            strobe <= 1'b0;
        end else if (busy) begin
            if (phase == period_held - 16'd1) begin
                phase <= '0;
                if (remaining == 16'd1) begin
                    busy <= 1'b0;
                end else begin
                    remaining <= remaining - 16'd1;
                    strobe    <= 1'b1;
                end
            end else begin
                phase <= phase + 16'd1;
                if (phase == 16'(HIGH_CYCLES - 1))
                    strobe <= 1'b0;
            end
        end else if (accepted) begin
            busy        <= 1'b1;
            strobe      <= 1'b1;
            error       <= 1'b0;
            phase       <= '0;
            remaining   <= n;
            period_held <= period;
        end else if (request) begin
            error <= 1'b1;
        end
    end

    // counter window
    // The GATE pin's rising edge clears the counters only in normal mode, and it is taken
    // from the selected window, so leaving test mode with GATE high starts a fresh frame.
    assign count_gate = test_on ? busy : sync_gate[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_window <= 1'b0;
        else
            last_window <= count_gate;
    end

    assign count_clear = test_on ? accepted : count_gate && !last_window;

endmodule
