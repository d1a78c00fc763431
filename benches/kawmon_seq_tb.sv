// Self-checking testbench of the arm sequencer against a cycle-count model.
`timescale 1ns / 1ps

module kawmon_seq_tb;

    localparam int CYCLES = 4000;
    localparam int SEED   = 20261;

    logic clk = 1'b0;
    logic rst_n;  // driven from X to 0 at time 0, so the asynchronous reset sees an edge
    logic arm = 1'b0;
    logic range_in = 1'b0;
    logic reset_store, reset_hold, preset, range, ready;

    kawmon_seq dut (.*);

    always #50 clk = ~clk;  // 10 MHz

    // REFERENCE MODEL
    // Counts clock edges since the start edge instead of stepping a state machine.
    logic [2:0] arm_history;  // arm as seen at the last three edges
    int         since_start;  // -1 before the first arm
    logic       expect_store, expect_hold, expect_preset, expect_range, expect_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_history  <= '0;
            since_start  <= -1;
            expect_range <= 1'b0;
        end else begin
            arm_history <= {arm_history[1:0], arm};
            if (arm_history[1] && !arm_history[2]) begin
                since_start  <= 0;
                expect_range <= range_in;
            end else if (since_start >= 0 && since_start < 1000) begin
                since_start <= since_start + 1;
            end
        end
    end

    always_comb begin
        expect_preset = since_start < 4;  // also before the first arm
        expect_hold   = since_start < 5;
        expect_store  = since_start < 25;
        expect_ready  = since_start >= 35;
    end

    // CHECKS
    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    task automatic check(input logic actual, input logic expected, input string name);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t: %s is %b, expected %b", $time, name, actual, expected);
        end
    endtask

    // Outputs are compared just before each rising edge, after they have settled.
    always @(negedge clk) begin
        if (rst_n) begin
            check(reset_store, expect_store, "reset_store");
            check(reset_hold, expect_hold, "reset_hold");
            check(preset, expect_preset, "preset");
            check(range, expect_range, "range");
            check(ready, expect_ready, "ready");
        end
    end

    // RESET TEST
    task automatic check_known(input string phase);
        // reduction XOR is X when any bit is X or Z
        if ((^{reset_store, reset_hold, preset, range, ready}) === 1'bx) begin
            reset_unknowns++;
            $display("unknown output %s at %0t: %b%b%b%b%b", phase, $time, reset_store, reset_hold, preset, range, ready);
        end
    endtask

    // STIMULUS
    // Arms of random length and spacing, some inside a running sequence, with range_in
    // changing between arms. The host waits for ready only in some of them.
    int unsigned random_state = SEED;
    int hold_cycles, gap_cycles;

    initial begin
        rst_n = 1'b0;
        #1 check_known("in reset");
        repeat (3) @(posedge clk);
        #1 check_known("in reset");
        #20 rst_n = 1'b1;
        @(negedge clk) check_known("after reset");

        while ($time < CYCLES * 100) begin
            gap_cycles  = $urandom(random_state) % 60;
            hold_cycles = 1 + $urandom(random_state) % 6;
            random_state = random_state + 7919;
            repeat (gap_cycles) @(posedge clk);
            #13 range_in = $urandom(random_state) % 2;
            #11 arm = 1'b1;
            repeat (hold_cycles) @(posedge clk);
            #17 arm = 1'b0;
        end

        // a reset in the middle of a sequence
        #30 arm = 1'b1;
        repeat (8) @(posedge clk);
        #7 rst_n = 1'b0;
        arm = 1'b0;
        #1 check_known("in a second reset");
        repeat (2) @(posedge clk);
        #9 rst_n = 1'b1;
        repeat (60) @(posedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
