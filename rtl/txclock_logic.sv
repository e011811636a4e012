// Digital top of the txclock PLL, clocked by the 125 MHz reference.
module txclock_logic (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       fb4,
    input  logic       cmp,
    input  logic       vi_low,
    input  logic       vi_high,

    output logic [1:0] p,
    output logic [1:0] s,
    output logic [2:0] band,
    output logic [2:0] pump_code,
    output logic [5:0] duty_code,
    output logic       enable,
    output logic       hold,
    output logic       pfd_hold,
    output logic       lock,
    output logic       cal_fail
);

    // reset release
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // fb4 capture and synchronisers
    // fb4 edges sit next to the rising edge of clk_ref in lock, so fb4 is
    // sampled on the falling edge first, half a period away from them.
    logic       fb4_fall;
    logic [2:0] fb4_sync;
    logic [1:0] cmp_sync, vi_low_sync, vi_high_sync;
    logic       fb4_edge;

    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            fb4_fall <= 1'b0;
        else
            fb4_fall <= fb4;
    end

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fb4_sync     <= '0;
            cmp_sync     <= '0;
            vi_low_sync  <= '0;
            vi_high_sync <= '0;
        end else begin
            fb4_sync     <= {fb4_sync[1:0], fb4_fall};
            cmp_sync     <= {cmp_sync[0], cmp};
            vi_low_sync  <= {vi_low_sync[0], vi_low};
            vi_high_sync <= {vi_high_sync[0], vi_high};
        end
    end

    assign fb4_edge = fb4_sync[2] ^ fb4_sync[1];

    // registers
    logic [5:0] n;
    logic       band_override, duty_override, freeze, restart;
    logic [2:0] band_forced;
    logic [5:0] duty_forced, trim_code;
    logic       search_busy;

    txclock_regs registers (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .search_busy   (search_busy),
        .kept_band     (band),
        .n             (n),
        .band_override (band_override),
        .band_forced   (band_forced),
        .pump_code     (pump_code),
        .duty_override (duty_override),
        .duty_forced   (duty_forced),
        .freeze        (freeze),
        .restart       (restart)
    );

    // N = 4P + S with P from 6 to 8
    assign p = 2'(n[5:2] - 4'd6);
    assign s = n[1:0];

    txclock_sequencer sequencer (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .fb4_edge      (fb4_edge),
        .vi_low        (vi_low_sync[1]),
        .vi_high       (vi_high_sync[1]),
        .band_override (band_override),
        .band_forced   (band_forced),
        .freeze        (freeze),
        .restart       (restart),
        .enable        (enable),
        .hold          (hold),
        .band          (band),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .search_busy   (search_busy)
    );

    assign pfd_hold = hold || freeze;

    txclock_duty_trim duty_trim (
        .clk   (clk_ref),
        .rst_n (rst_sync_n),
        .run   (lock && !duty_override),
        .cmp   (cmp_sync[1]),
        .code  (trim_code)
    );

    assign duty_code = duty_override ? duty_forced : trim_code;

endmodule
