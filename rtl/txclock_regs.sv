// Register block of the txclock logic. Writes are checked before they land:
// a value out of range, a set reserved bit or a write to a read-only or
// unknown address is refused, the register keeps its old value and the error
// bit is set until the next accepted write.
module txclock_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       lock,
    input  logic       cal_fail,
    input  logic       search_busy,
    input  logic [2:0] kept_band,

    output logic [5:0] n,
    output logic       band_override,
    output logic [2:0] band_forced,
    output logic [2:0] pump_code,
    output logic       duty_override,
    output logic [5:0] duty_forced,
    output logic       freeze,
    output logic       restart
);

    localparam logic [2:0] ADDR_N      = 3'd0;
    localparam logic [2:0] ADDR_BAND   = 3'd1;
    localparam logic [2:0] ADDR_PUMP   = 3'd2;
    localparam logic [2:0] ADDR_DUTY   = 3'd3;
    localparam logic [2:0] ADDR_CTRL   = 3'd4;
    localparam logic [2:0] ADDR_STATUS = 3'd5;

    logic error;
    logic accept;

    // write check
    logic n_valid, band_valid, pump_valid, duty_valid, control_valid;

    assign n_valid       = reg_wdata >= 8'd26 && reg_wdata <= 8'd32;
    assign band_valid    = reg_wdata[7:4] == 4'd0;
    assign pump_valid    = reg_wdata[7:3] == 5'd0;
    assign duty_valid    = reg_wdata[7] == 1'b0;
    assign control_valid = reg_wdata[7:1] == 7'd0;

    always_comb begin
        case (reg_addr)
            ADDR_N:    accept = n_valid;
            ADDR_BAND: accept = band_valid;
            ADDR_PUMP: accept = pump_valid;
            ADDR_DUTY: accept = duty_valid;
            ADDR_CTRL: accept = control_valid;
            default:   accept = 1'b0;
        endcase
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n             <= 6'd32;
            band_override <= 1'b0;
            band_forced   <= 3'd0;
            pump_code     <= 3'd4;
            duty_override <= 1'b0;
            duty_forced   <= 6'd32;
            freeze        <= 1'b0;
            error         <= 1'b0;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                error <= !accept;
                if (accept) begin
                    case (reg_addr)
                        ADDR_N: begin
                            n       <= reg_wdata[5:0];
                            restart <= 1'b1;
                        end
                        ADDR_BAND: begin
                            band_override <= reg_wdata[3];
                            band_forced   <= reg_wdata[2:0];
                            restart       <= 1'b1;
                        end
                        ADDR_PUMP: pump_code <= reg_wdata[2:0];
                        ADDR_DUTY: begin
                            duty_override <= reg_wdata[6];
                            duty_forced   <= reg_wdata[5:0];
                        end
                        ADDR_CTRL: freeze <= reg_wdata[0];
                        default: ;
                    endcase
                end
            end
        end
    end

    // read mux
    always_comb begin
        case (reg_addr)
            ADDR_N:      reg_rdata = {2'b00, n};
            ADDR_BAND:   reg_rdata = {4'b0000, band_override, band_forced};
            ADDR_PUMP:   reg_rdata = {5'b00000, pump_code};
            ADDR_DUTY:   reg_rdata = {1'b0, duty_override, duty_forced};
            ADDR_CTRL:   reg_rdata = {7'b0000000, freeze};
            ADDR_STATUS: reg_rdata = {1'b0, kept_band, search_busy, error, cal_fail, lock};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
