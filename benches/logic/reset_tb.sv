// Reset test: every output of txclock_logic must be known from reset on.
`timescale 1ps / 1ps

module reset_tb;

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

    // fb4 near the target rate, 300 ps after the reference edge
    initial begin
        #300;
        forever #16000 fb4 = !fb4;
    end

    always #48000 cmp = !cmp;

    // unknown outputs, each port counted once
    localparam int PORTS = 11;
    logic [PORTS-1:0] unknown;
    logic             checking = 1'b0;

    always @(clk_ref or reg_addr) begin
        #1;
        if (checking) begin
            if ($isunknown(reg_rdata)) unknown[0]  = 1'b1;
            if ($isunknown(p))         unknown[1]  = 1'b1;
            if ($isunknown(s))         unknown[2]  = 1'b1;
            if ($isunknown(band))      unknown[3]  = 1'b1;
            if ($isunknown(pump_code)) unknown[4]  = 1'b1;
            if ($isunknown(duty_code)) unknown[5]  = 1'b1;
            if ($isunknown(enable))    unknown[6]  = 1'b1;
            if ($isunknown(hold))      unknown[7]  = 1'b1;
            if ($isunknown(pfd_hold))  unknown[8]  = 1'b1;
            if ($isunknown(lock))      unknown[9]  = 1'b1;
            if ($isunknown(cal_fail))  unknown[10] = 1'b1;
        end
    end

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
    endtask

    initial begin
        unknown = '0;

        // reset asserted from time zero, checked from its first edge
        #1000;
        checking = 1'b1;
        repeat (5) @(posedge clk_ref);
        #1500 rst_n = 1'b1;

        // read every address, then run through search and release
        for (int address = 0; address < 8; address++) begin
            @(negedge clk_ref);
            reg_addr = 3'(address);
        end
        repeat (1200) @(posedge clk_ref);
        write_register(3'd0, 8'd26);
        write_register(3'd1, 8'h0b);
        write_register(3'd3, 8'h45);
        write_register(3'd4, 8'h01);
        repeat (400) @(posedge clk_ref);

        // second reset in the middle of operation
        #1700 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #2100 rst_n = 1'b1;
        for (int address = 0; address < 8; address++) begin
            @(negedge clk_ref);
            reg_addr = 3'(address);
        end
        repeat (300) @(posedge clk_ref);

        $display("unknown_outputs = %0d", $countones(unknown));
        for (int index = 0; index < PORTS; index++)
            if (unknown[index])
                $display("unknown output, index %0d", index);
        $finish;
    end

endmodule
