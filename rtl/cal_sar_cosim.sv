// Cosimulation hookup of cal_sar for ngspice d_cosim, one vector each way.
module cal_sar_cosim (
    input  logic [2:0] in_vector,   // cmp_out_n rst_n clk
    output logic [7:0] out_vector   // inverted: done sensor_en cmp_clk int_rst code[3:0]
);

    logic [3:0] code;
    logic       int_rst;
    logic       cmp_clk;
    logic       sensor_en;
    logic       done;

    cal_sar search (
        .clk       (in_vector[0]),
        .rst_n     (in_vector[1]),
        .cmp_out   (~in_vector[2]),
        .code      (code),
        .int_rst   (int_rst),
        .cmp_clk   (cmp_clk),
        .sensor_en (sensor_en),
        .done      (done)
    );

    // Every signal crosses one kit inverter between the logic and the analog
    // blocks, so both vectors carry the complement. Verilator sees no edge on a
    // reset that is low from time zero, so while rst_n is low the hookup shows
    // the reset state that the asynchronous reset gives in silicon.
    localparam logic [7:0] RESET_STATE = {1'b0, 1'b1, 1'b0, 1'b1, 4'b1000};

    assign out_vector = ~(in_vector[1] ? {done, sensor_en, cmp_clk, int_rst, code} : RESET_STATE);

endmodule
