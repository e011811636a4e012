// Start-up sequencer: bias wait, band search, loop release and lock detection.
// The band search counts both edges of fb4 over 128 reference cycles with the
// PFD held and the filter tied to vcm, so a count of 64 means the band runs at
// exactly N times the reference. Three successive-approximation counts find the
// bracketing pair of bands, a fourth counts the member the third did not, and
// the band whose count lies nearer to 64 is kept. Lock needs two exact 32-cycle
// windows with vi inside its window; a bad window, vi leaving, or no lock in
// time sends the sequencer back to the search.
module txclock_sequencer #(
    parameter int BIAS_CYCLES    = 128,
    parameter int SETTLE_CYCLES  = 8,
    parameter int COUNT_CYCLES   = 128,
    parameter int ACQUIRE_CYCLES = 313,
    parameter int LOCK_TIMEOUT   = 500,
    parameter int WINDOW_CYCLES  = 32,
    // An end band within 5 counts (7.8%) of the target is kept without cal_fail,
    // since the control window moves a band by about that much either way.
    parameter int CAL_MARGIN     = 5
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       fb4_edge,
    input  logic       vi_low,
    input  logic       vi_high,

    input  logic       band_override,
    input  logic [2:0] band_forced,
    input  logic       freeze,
    input  logic       restart,

    output logic       enable,
    output logic       hold,
    output logic [2:0] band,
    output logic       lock,
    output logic       cal_fail,
    output logic       search_busy
);

    localparam logic [7:0] TARGET        = 8'(COUNT_CYCLES / 2);
    localparam logic [5:0] WINDOW_TARGET = 6'(WINDOW_CYCLES / 2);

    typedef enum logic [2:0] {
        BIAS,
        SETTLE,
        COUNT,
        ACQUIRE,
        DETECT,
        LOCKED
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic [1:0] step;
    logic [2:0] mask;
    logic [2:0] approx;
    logic [2:0] trial;
    logic [7:0] edges;
    logic [7:0] third_count;
    logic       third_kept;
    logic [2:0] kept_band;
    logic [9:0] since_release;
    logic [4:0] window_timer;
    logic [5:0] window_edges;
    logic       window_vi_ok;
    logic       last_window_good;

    // count of the current step, this cycle's edge included
    logic [7:0] count;
    logic       too_fast;
    logic [2:0] next_approx;

    assign count       = edges + 8'(fb4_edge);
    assign too_fast    = count > TARGET;
    assign next_approx = too_fast ? approx : approx | mask;

    // band decision after the fourth count
    logic [7:0] low_count, high_count;
    logic [7:0] low_distance, high_distance;
    logic       keep_upper;
    logic [7:0] decided_count;
    logic [2:0] decided_band;
    logic       decided_fail;

    always_comb begin
        low_count  = third_kept ? third_count : count;
        high_count = third_kept ? count : third_count;
        low_distance  = low_count > TARGET ? low_count - TARGET : TARGET - low_count;
        high_distance = high_count > TARGET ? high_count - TARGET : TARGET - high_count;

        // At band 7 there is no upper member, and the fourth count repeats band 7.
        keep_upper    = approx != 3'd7 && high_distance < low_distance;
        decided_band  = keep_upper ? approx + 3'd1 : approx;
        decided_count = keep_upper ? high_count : low_count;

        decided_fail = (decided_band == 3'd0 && decided_count > TARGET + 8'(CAL_MARGIN))
                    || (decided_band == 3'd7 && decided_count + 8'(CAL_MARGIN) < TARGET);
    end

    // lock windows
    logic window_end;
    logic vi_outside;
    logic good_window;
    logic timed_out;

    assign window_end  = window_timer == 5'(WINDOW_CYCLES - 1);
    assign vi_outside  = vi_low || vi_high;
    assign good_window = window_edges + 6'(fb4_edge) == WINDOW_TARGET && window_vi_ok && !vi_outside;
    assign timed_out   = since_release >= 10'(LOCK_TIMEOUT);

    logic start_search;

    always_comb begin
        start_search = 1'b0;
        if (restart && state != BIAS)
            start_search = 1'b1;
        else if (!freeze) begin
            case (state)
                DETECT:  start_search = vi_high || timed_out;
                LOCKED:  start_search = vi_outside || (window_end && !good_window);
                default: start_search = 1'b0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= BIAS;
            timer         <= '0;
            step          <= '0;
            mask          <= 3'b100;
            approx        <= '0;
            trial         <= 3'd4;
            edges         <= '0;
            third_count   <= '0;
            third_kept    <= 1'b0;
            kept_band     <= 3'd4;
            since_release <= '0;
            window_timer  <= '0;
            window_edges  <= '0;
            window_vi_ok  <= 1'b1;
            last_window_good  <= 1'b0;
            enable        <= 1'b0;
            hold          <= 1'b1;
            lock          <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            enable <= 1'b1;

            if (start_search) begin
                state  <= SETTLE;
                timer  <= '0;
                step   <= '0;
                mask   <= 3'b100;
                approx <= '0;
                trial  <= 3'd4;
                hold   <= 1'b1;
                lock   <= 1'b0;
            end else if (!freeze) begin
                case (state)
                    BIAS: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(BIAS_CYCLES - 1)) begin
                            state <= SETTLE;
                            timer <= '0;
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 9'd1;
                        edges <= '0;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_override) begin
                                state         <= ACQUIRE;
                                hold          <= 1'b0;
                                since_release <= '0;
                                cal_fail      <= 1'b0;
                            end else begin
                                state <= COUNT;
                            end
                        end
                    end

                    COUNT: begin
                        timer <= timer + 9'd1;
                        edges <= count;
                        if (timer == 9'(COUNT_CYCLES - 1)) begin
                            timer <= '0;
                            step  <= step + 2'd1;
                            state <= SETTLE;
                            if (step != 2'd3) begin
                                approx <= next_approx;
                                mask   <= mask >> 1;
                                trial  <= next_approx | (mask >> 1);
                            end
                            // fourth count: the member of the pair that the third missed
                            if (step == 2'd2) begin
                                third_count <= count;
                                third_kept  <= !too_fast;
                                if (too_fast)
                                    trial <= next_approx;
                                else
                                    trial <= next_approx == 3'd7 ? 3'd7 : next_approx + 3'd1;
                            end
                            if (step == 2'd3) begin
                                kept_band     <= decided_band;
                                cal_fail      <= decided_fail;
                                state         <= ACQUIRE;
                                hold          <= 1'b0;
                                since_release <= '0;
                            end
                        end
                    end

                    ACQUIRE: begin
                        timer         <= timer + 9'd1;
                        since_release <= since_release + 10'd1;
                        if (timer == 9'(ACQUIRE_CYCLES - 1)) begin
                            state        <= DETECT;
                            timer        <= '0;
                            window_timer <= '0;
                            window_edges <= '0;
                            window_vi_ok <= 1'b1;
                            last_window_good <= 1'b0;
                        end
                    end

                    DETECT, LOCKED: begin
                        window_timer <= window_timer + 5'd1;
                        window_edges <= window_edges + 6'(fb4_edge);
                        if (vi_outside)
                            window_vi_ok <= 1'b0;
                        if (!timed_out)
                            since_release <= since_release + 10'd1;

                        if (window_end) begin
                            window_timer <= '0;
                            window_edges <= '0;
                            window_vi_ok <= 1'b1;
                            last_window_good <= good_window;
                            if (state == DETECT && good_window && last_window_good) begin
                                state <= LOCKED;
                                lock  <= 1'b1;
                            end
                        end
                    end

                    default: state <= SETTLE;
                endcase
            end
        end
    end

    assign band        = band_override ? band_forced : search_busy ? trial : kept_band;
    assign search_busy = state == SETTLE || state == COUNT;

endmodule
