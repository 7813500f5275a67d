// Reset test of cal_sar: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       cmp_out;
    logic [3:0] code;
    logic       int_rst;
    logic       cmp_clk;
    logic       sensor_en;
    logic       done;

    int unknowns = 0;

    cal_sar dut (.*);

    task automatic count_unknowns(input string when_seen);
        logic [7:0] outputs;
        outputs = {code, int_rst, cmp_clk, sensor_en, done};
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("unknown output bit %0d %s", i, when_seen);
            end
        end
    endtask

    // Power-up with every register unknown, the clock low and the reset asserted.
    initial begin
        clk = 1'b0;
        cmp_out = 1'bx;
        rst_n = 1'b0;
        #10 count_unknowns("in reset, clock low");
        clk = 1'b1;
        #10 count_unknowns("in reset, clock high");
        clk = 1'b0;
        #10 count_unknowns("in reset, clock low again");
        rst_n = 1'b1;
        cmp_out = 1'b0;
        repeat (4) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
        count_unknowns("after release");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
