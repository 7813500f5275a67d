// Successive-approximation search of the 4-bit bias code at power-up.
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,    // 1: integrator crossed vmid, Gm too large
    output logic [3:0] code,
    output logic       int_rst,
    output logic       cmp_clk,
    output logic       sensor_en,
    output logic       done
);

    localparam int WAIT_CYCLES = 8;

    // One bit changes on each transition, so the decoded outputs cannot glitch.
    typedef enum logic [1:0] {
        WAIT    = 2'b00,
        TRIAL   = 2'b01,
        LATCHED = 2'b11
    } state_t;

    // PHASES OF ONE BIT
    localparam logic [1:0] SET = 2'd0;        // trial code applied, integrator held
    localparam logic [1:0] INTEGRATE = 2'd1;  // integrator released on the falling edge
    localparam logic [1:0] DECIDE = 2'd2;     // comparator clocked on the rising edge

    state_t     state;
    logic [2:0] wait_count;
    logic [1:0] bit_index;
    logic [1:0] phase;
    logic       clock_enable;
    logic       gated_clk;

    // CLOCK GATE
    // The enable is latched while clk is low, so gated_clk has no glitch.
    always_latch begin
        if (!clk) clock_enable = (state != LATCHED);
    end

    assign gated_clk = clk & clock_enable;

    // SEARCH
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 2'd3;
            phase      <= SET;
            code       <= 4'b1000;
        end else begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 3'd1;
                    if (wait_count == 3'(WAIT_CYCLES - 1)) state <= TRIAL;
                end

                TRIAL: begin
                    case (phase)
                        SET:       phase <= INTEGRATE;
                        INTEGRATE: phase <= DECIDE;
                        default: begin
                            phase <= SET;
                            code[bit_index] <= code[bit_index] & ~cmp_out;
                            if (bit_index == 2'd0) begin
                                state <= LATCHED;
                            end else begin
                                bit_index <= bit_index - 2'd1;
                                code[bit_index - 2'd1] <= 1'b1;
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

    // SENSOR CONTROLS
    // int_rst falls on the falling edge inside INTEGRATE and cmp_clk rises on
    // the rising edge that ends it. Both come from flip-flops of one kind on
    // opposite edges, so the integration window is exactly the clock's low
    // phase and neither line can glitch.
    always_ff @(negedge gated_clk or negedge rst_n) begin
        if (!rst_n) int_rst <= 1'b1;
        else        int_rst <= !(state == TRIAL && phase == INTEGRATE);
    end

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) cmp_clk <= 1'b0;
        else        cmp_clk <= (state == TRIAL && phase == INTEGRATE);
    end

    assign sensor_en = (state != LATCHED);
    assign done = (state == LATCHED);

endmodule
