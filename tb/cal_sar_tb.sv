// Self-checking testbench of cal_sar against a model of the calibration sensor.
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD_NS = 30517.578;   // 32.768 kHz
    localparam int EXPECTED_CYCLES = 20;     // rising edges from reset release to done
    localparam int MAX_CYCLES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out = 1'b0;
    logic [3:0] code;
    logic       int_rst;
    logic       cmp_clk;
    logic       sensor_en;
    logic       done;

    int failures = 0;
    int target;
    int cycles;
    int decisions;
    int integrations;

    cal_sar dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // SENSOR MODEL
    // The replica trips when the trial code gives more Gm than the target.
    always @(posedge cmp_clk) begin
        cmp_out <= (int'(code) > target);
        decisions++;
    end

    always @(negedge int_rst) integrations++;

    // CHECKS DURING THE SEARCH
    // The integration window must be the clock's low phase.
    realtime released;

    always @(negedge int_rst) released = $realtime;

    always @(posedge cmp_clk) begin
        if (int_rst) begin
            failures++;
            $display("FAIL: integrator held in reset when the comparator fires at %0t", $time);
        end else if ($realtime - released > PERIOD_NS / 2 + 1.0 || $realtime - released < PERIOD_NS / 2 - 1.0) begin
            failures++;
            $display("FAIL: integration of %0.1f ns at %0t", $realtime - released, $time);
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL target %0d: %s", target, message);
        end
    endtask

    task automatic run_search(input int goal);
        target = goal;
        decisions = 0;
        integrations = 0;
        cycles = 0;

        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check(code == 4'd8 && int_rst && sensor_en && !done && !cmp_clk, "reset state");
        rst_n = 1'b1;

        while (!done && cycles < MAX_CYCLES + 5) begin
            @(posedge clk);
            cycles++;
            #1;
        end

        check(done, "no done");
        check(cycles == EXPECTED_CYCLES, $sformatf("%0d cycles", cycles));
        check(cycles <= MAX_CYCLES, "over 40 cycles");
        check(int'(code) == goal, $sformatf("code %0d", code));
        check(decisions == 4, $sformatf("%0d comparator decisions", decisions));
        check(integrations == 4, $sformatf("%0d integrations", integrations));
        check(!sensor_en, "sensor still enabled");

        // A latched channel must stay latched with the clock still running.
        repeat (30) begin
            @(posedge clk);
            #1;
            check(done && !sensor_en && !cmp_clk && int'(code) == goal, "latched state moved");
        end
    endtask

    initial begin
        for (int goal = 0; goal < 16; goal++) run_search(goal);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
