// Writes every N through the register port and prints the divider codes that come out.
`timescale 1ps / 1ps

module codes_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       fb4 = 1'b0;
    logic       cmp = 1'b0;
    logic       vi_low = 1'b0;
    logic       vi_high = 1'b0;

    logic [7:0] reg_rdata;
    logic [1:0] p, s;
    logic [2:0] band, pump_code;
    logic [5:0] duty_code;
    logic       enable, hold, pfd_hold, lock, cal_fail;

    txclock_logic dut (.*);

    always #4000 clk_ref = !clk_ref;

    initial begin
        repeat (3) @(posedge clk_ref);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        for (int n = 26; n <= 32; n++) begin
            @(negedge clk_ref);
            reg_addr  = 3'd0;
            reg_wdata = 8'(n);
            reg_we    = 1'b1;
            @(negedge clk_ref);
            reg_we = 1'b0;
            $display("codes n=%0d readback=%0d p=%0d s=%0d", n, reg_rdata, p, s);
        end
        $finish;
    end

endmodule
