// Self-checking testbench of the test-mode sequencer and the window counters.
`timescale 1ns / 1ps

module ophwin_logic_tb;

    localparam int HIGH_CYCLES = 200;
    localparam int MIN_PERIOD  = 34000;
    localparam int LOGGED      = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        gate = 1'b0;
    logic        test = 1'b0;
    logic        start = 1'b0;
    logic        disc_l = 1'b0;
    logic        disc_h = 1'b0;
    logic [15:0] n = '0;
    logic [15:0] period = '0;
    logic        strobe, busy, error;
    logic [15:0] count_l, count_h;
    int          failures = 0;
    int          reset_unknowns = 0;

    ophwin_logic dut (.*);

    always #25 clk = ~clk;

    // strobe and busy log, in clock cycles
    int   cycle = 0;
    int   strobes = 0;
    int   strobe_rise[LOGGED];
    int   strobe_width[LOGGED];
    int   busy_rises = 0;
    int   busy_rise = 0;
    int   busy_cycles = 0;
    logic last_strobe = 1'b0;
    logic last_busy = 1'b0;
    logic watching = 1'b0;
    logic unknown_seen = 1'b0;

    always @(posedge clk) cycle++;

    always @(negedge clk) begin
        if (strobe === 1'b1 && last_strobe !== 1'b1) begin
            if (strobes < LOGGED) strobe_rise[strobes] = cycle;
            strobes++;
        end
        if (strobe !== 1'b1 && last_strobe === 1'b1 && strobes <= LOGGED)
            strobe_width[strobes - 1] = cycle - strobe_rise[strobes - 1];
        if (busy === 1'b1 && last_busy !== 1'b1) begin
            busy_rise = cycle;
            busy_rises++;
        end
        if (busy !== 1'b1 && last_busy === 1'b1)
            busy_cycles = cycle - busy_rise;
        last_strobe = strobe;
        last_busy = busy;
        if (watching && unknown_bits({error, busy, strobe, count_h, count_l}) != 0)
            unknown_seen = 1'b1;
    end

    task automatic clear_log;
        strobes = 0;
        busy_rises = 0;
        busy_cycles = 0;
        for (int k = 0; k < LOGGED; k++) begin
            strobe_rise[k] = -1;
            strobe_width[k] = -1;
        end
    endtask

    task automatic check(input logic good, input string label);
        if (good !== 1'b1) begin
            failures++;
            $display("FAIL %s (cycle %0d)", label, cycle);
        end
    endtask

    task automatic expect_counts(input int low, input int high, input string label);
        if (count_l !== low[15:0] || count_h !== high[15:0]) begin
            failures++;
            $display("FAIL %s: counts %0d/%0d, expected %0d/%0d", label, count_l, count_h, low, high);
        end
    endtask

    function automatic int unknown_bits(input logic [34:0] outputs);
        int total = 0;
        for (int k = 0; k < 35; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) total++;
        return total;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_until(input int target);
        while (cycle < target) @(negedge clk);
    endtask

    // The tester's pins are driven off the clock grid, as they arrive asynchronously.
    task automatic pulse_start;
        @(negedge clk);
        #7 start = 1'b1;
        cycles(4);
        #3 start = 1'b0;
        cycles(4);
    endtask

    task automatic pulses(input int low, input int high);
        for (int k = 0; k < (low > high ? low : high); k++) begin
            #5;
            disc_l = (k < low);
            disc_h = (k < high);
            cycles(3);
            #5;
            disc_l = 1'b0;
            disc_h = 1'b0;
            cycles(3);
        end
        cycles(4);
    endtask

    task automatic expect_idle(input string label);
        check(strobes == 0, {label, ": no strobe"});
        check(busy_rises == 0 && busy === 1'b0, {label, ": BUSY stays low"});
    endtask

    initial begin
        clear_log();

        // reset before any clock edge, then with the clock running
        #1 rst_n = 1'b0;
        #9 reset_unknowns += unknown_bits({error, busy, strobe, count_h, count_l});
        cycles(3);
        #5 rst_n = 1'b1;
        cycles(2);
        reset_unknowns += unknown_bits({error, busy, strobe, count_h, count_l});
        watching = 1'b1;
        check(strobe === 1'b0 && busy === 1'b0 && error === 1'b0, "outputs low after reset");
        expect_counts(0, 0, "after reset");

        // normal mode: GATE frames the counts
        gate = 1'b1;
        cycles(4);
        pulses(5, 3);
        expect_counts(5, 3, "normal mode, first frame");

        n = 16'd2;
        period = 16'(MIN_PERIOD);
        pulse_start();
        cycles(300);
        expect_idle("START in normal mode");
        check(error === 1'b0, "START in normal mode raises no ERROR");
        expect_counts(5, 3, "START in normal mode leaves the counts");

        gate = 1'b0;
        cycles(4);
        pulses(3, 3);
        expect_counts(5, 3, "normal mode, hold with GATE low");

        gate = 1'b1;
        cycles(4);
        pulses(6, 4);
        expect_counts(6, 4, "normal mode, second frame from zero");

        // test mode ignores GATE
        test = 1'b1;
        cycles(4);
        pulses(2, 2);
        expect_counts(6, 4, "test mode, idle with GATE high");
        expect_idle("entering test mode");

        // PERIOD one cycle short is refused
        n = 16'd2;
        period = 16'(MIN_PERIOD - 1);
        cycles(2);
        pulse_start();
        cycles(400);
        check(error === 1'b1, "PERIOD 33,999 raises ERROR");
        expect_idle("PERIOD 33,999");
        expect_counts(6, 4, "PERIOD 33,999 leaves the counts");

        // burst of three at the shortest period
        n = 16'd3;
        period = 16'(MIN_PERIOD);
        cycles(2);
        clear_log();
        pulse_start();
        check(error === 1'b0, "accepted START clears ERROR");
        check(busy === 1'b1, "BUSY during the burst");
        expect_counts(0, 0, "accepted START clears the counts");
        pulses(4, 2);
        expect_counts(4, 2, "counts in the first period");

        // a second START during the burst, with new settings, is ignored
        n = 16'd1;
        period = 16'(MIN_PERIOD - 1);
        pulse_start();
        check(error === 1'b0, "START while BUSY raises no ERROR");
        expect_counts(4, 2, "START while BUSY leaves the counts");

        wait_until(busy_rise + 2 * MIN_PERIOD + 1000);
        pulses(1, 1);
        expect_counts(5, 3, "counts in the third period");
        wait_until(busy_rise + 3 * MIN_PERIOD + 5);
        pulses(3, 2);
        expect_counts(5, 3, "no counts after the burst");

        check(strobes == 3, "three strobes for N = 3");
        check(busy_rises == 1, "one burst");
        check(busy_cycles == 3 * MIN_PERIOD, "BUSY lasts N x PERIOD cycles");
        check(strobe_rise[0] == busy_rise, "first strobe with BUSY");
        for (int k = 0; k < 3; k++)
            check(strobe_width[k] == HIGH_CYCLES, $sformatf("strobe %0d high for 200 cycles", k));
        for (int k = 1; k < 3; k++)
            check(strobe_rise[k] - strobe_rise[k - 1] == MIN_PERIOD,
                  $sformatf("strobe %0d one PERIOD after the last", k));
        if (strobes != 3 || busy_cycles != 3 * MIN_PERIOD)
            $display("     strobes %0d, BUSY %0d cycles", strobes, busy_cycles);

        // N of zero is refused
        n = 16'd0;
        period = 16'(MIN_PERIOD);
        cycles(2);
        clear_log();
        pulse_start();
        cycles(400);
        check(error === 1'b1, "N = 0 raises ERROR");
        expect_idle("N = 0");
        expect_counts(5, 3, "N = 0 leaves the counts");

        // asynchronous reset in the middle of a strobe
        n = 16'd2;
        cycles(2);
        clear_log();
        pulse_start();
        pulses(2, 1);
        expect_counts(2, 1, "counts before the reset");
        check(strobe === 1'b1 && busy === 1'b1 && error === 1'b0, "burst running before the reset");
        @(negedge clk);
        #11 rst_n = 1'b0;
        #2;
        check(strobe === 1'b0 && busy === 1'b0 && error === 1'b0, "reset drops STROBE and BUSY at once");
        expect_counts(0, 0, "reset clears the counts at once");
        cycles(3);
        #5 rst_n = 1'b1;
        clear_log();
        cycles(MIN_PERIOD + 300);
        expect_idle("after a reset mid-burst");
        expect_counts(0, 0, "after a reset mid-burst");

        // leaving test mode ends a burst, and GATE takes over
        clear_log();
        pulse_start();
        check(busy === 1'b1, "burst before leaving test mode");
        wait_until(busy_rise + HIGH_CYCLES + 100);
        test = 1'b0;
        cycles(4);
        check(busy === 1'b0, "leaving test mode drops BUSY");
        pulses(3, 2);
        expect_counts(3, 2, "normal mode with GATE high starts a frame");
        pulse_start();
        wait_until(busy_rise + MIN_PERIOD + 300);
        check(strobes == 1 && strobe_width[0] == HIGH_CYCLES, "no strobe once test mode is left");
        check(busy_rises == 1, "no burst in normal mode");
        expect_counts(3, 2, "normal mode, counts hold without edges");

        check(!unknown_seen, "no unknown output after reset");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
