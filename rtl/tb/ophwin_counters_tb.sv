// Self-checking testbench of the window counters; prints "failures = N" and
// "reset_unknowns = N" at the end.
`timescale 1ns / 1ps

module ophwin_counters_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        gate = 1'b0;
    logic        disc_l = 1'b0;
    logic        disc_h = 1'b0;
    logic [15:0] count_l, count_h;
    int          failures = 0;
    int          reset_unknowns = 0;

    ophwin_counters dut (.*);

    always #25 clk = ~clk;

    task automatic pulses(input int low, input int high);
        for (int k = 0; k < (low > high ? low : high); k++) begin
            disc_l = (k < low);
            disc_h = (k < high);
            repeat (3) @(negedge clk);
            disc_l = 1'b0;
            disc_h = 1'b0;
            repeat (3) @(negedge clk);
        end
        repeat (4) @(negedge clk);
    endtask

    task automatic expect_counts(input int low, input int high, input string label);
        if (count_l !== low[15:0] || count_h !== high[15:0]) begin
            failures++;
            $display("FAIL %s: counts %0d/%0d, expected %0d/%0d", label, count_l, count_h, low, high);
        end
    endtask

    task automatic open_gate;
        gate = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    initial begin
        // reset
        repeat (3) @(negedge clk);
        if ($isunknown({count_l, count_h})) reset_unknowns++;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if ($isunknown({count_l, count_h})) reset_unknowns++;
        expect_counts(0, 0, "after reset");

        // gate closed: nothing counts
        pulses(3, 2);
        expect_counts(0, 0, "gate closed");

        // first frame
        open_gate();
        pulses(5, 3);
        expect_counts(5, 3, "first frame");

        // counts hold while the gate is closed
        gate = 1'b0;
        pulses(4, 4);
        expect_counts(5, 3, "hold after frame");

        // second frame starts from zero without a reset
        open_gate();
        pulses(2, 1);
        expect_counts(2, 1, "second frame");
        gate = 1'b0;
        repeat (4) @(negedge clk);

        // an edge in the gate's first cycle is kept
        gate = 1'b1;
        disc_l = 1'b1;
        repeat (3) @(negedge clk);
        disc_l = 1'b0;
        repeat (6) @(negedge clk);
        expect_counts(1, 0, "edge with gate opening");

        // saturation
        pulses(65540, 1);
        expect_counts(65535, 1, "saturation");

        // asynchronous reset clears
        rst_n = 1'b0;
        #10;
        expect_counts(0, 0, "asynchronous reset");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
