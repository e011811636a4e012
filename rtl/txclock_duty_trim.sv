// Duty trim of the output corrector. After lock rises it runs a six-step
// successive approximation on the offset code, 16 reference cycles a step,
// clearing each trial bit when cmp says the duty is above half. It then
// tracks by one LSB every 16 cycles while lock stays high, and holds the code
// otherwise.
module txclock_duty_trim #(
    parameter int STEP_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       cmp,
    output logic [5:0] code
);

    logic       running;
    logic       tracking;
    logic [2:0] bit_index;
    logic [3:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            tracking  <= 1'b0;
            bit_index <= 3'd5;
            timer     <= '0;
            code      <= 6'd32;
        end else if (!run) begin
            running <= 1'b0;
        end else if (!running) begin
            // start from zero with bit 5 set
            running   <= 1'b1;
            tracking  <= 1'b0;
            bit_index <= 3'd5;
            timer     <= '0;
            code      <= 6'd32;
        end else begin
            timer <= timer + 4'd1;
            if (timer == 4'(STEP_CYCLES - 1)) begin
                timer <= '0;
                if (!tracking) begin
                    if (cmp)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        tracking <= 1'b1;
                    end else begin
                        bit_index             <= bit_index - 3'd1;
                        code[bit_index - 3'd1] <= 1'b1;
                    end
                end else if (cmp && code != 6'd0) begin
                    code <= code - 6'd1;
                end else if (!cmp && code != 6'd63) begin
                    code <= code + 6'd1;
                end
            end
        end
    end

endmodule
