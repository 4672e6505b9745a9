// Start-up sequence, band search, Kvco measurement and pump trim on ref_clk.
module sigtide_sequencer (
    input  logic        clk,             // ref_clk
    input  logic        rst_n,           // ref_clk domain

    // CONFIGURATION
    input  logic        enable,
    input  logic        auto_cal,
    input  logic        spread_en,
    input  logic [23:0] fraction,
    input  logic [12:0] spread_step,
    input  logic [15:0] bias_wait,
    input  logic [15:0] settle_wait,
    input  logic [15:0] lock_wait,
    input  logic [5:0]  drift_margin,
    input  logic [7:0]  kvco_min,
    input  logic [7:0]  kvco_max,

    // DIVIDED CLOCK AND LOCK
    input  logic [11:0] div_count,
    input  logic        lock,
    input  logic        lost,
    output logic        lock_enable,

    // DIVIDER CONFIGURATION HANDSHAKE
    output logic        cfg_req,
    input  logic        cfg_ack,         // synchronised to ref_clk
    output logic [4:0]  cfg_integer,
    output logic [23:0] cfg_fraction,
    output logic        cfg_mod_en,
    output logic        cfg_spread_en,
    output logic [12:0] cfg_spread_step,

    // ANALOG CONTROLS
    output logic [3:0]  band,
    output logic [3:0]  icp_trim,
    output logic        cal_en,
    output logic [1:0]  cal_sel,
    output logic        pfd_en,
    output logic        cp_en,
    output logic        ldo_en,
    output logic        vco_en,

    // STATUS
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  cause,
    output logic [4:0]  state_code,
    output logic [11:0] count_low,
    output logic [11:0] count_mid,
    output logic [11:0] count_high
);

    typedef enum logic [4:0] {
        IDLE, BIAS, LDO, VCO, OPEN, REQUEST, RELEASE, EDGES_START, EDGES,
        SETTLE, COUNT, SEARCH_STEP, SEARCH_JUDGE, COMPARE_STEP, COMPARE_JUDGE,
        KVCO_MID, KVCO_LOW, KVCO_HIGH, ACCEPT, TRIM, CLOSE, LOOP_ON, LOCK_WAIT,
        SPREAD, RUN, FAIL
    } state_t;

    // CAUSE CODES
    localparam logic [3:0] CAUSE_NONE      = 4'd0;
    localparam logic [3:0] CAUSE_DEAD      = 4'd1;   // no divided edges or a zero count
    localparam logic [3:0] CAUSE_HANDSHAKE = 4'd2;   // divided clock runs, no acknowledge
    localparam logic [3:0] CAUSE_NO_FIT    = 4'd3;   // neither band holds the spread
    localparam logic [3:0] CAUSE_KVCO      = 4'd4;   // Kvco outside its limits
    localparam logic [3:0] CAUSE_NO_LOCK   = 4'd5;   // loop closed, no lock in lock_wait

    // TAPS AND FIXED WAITS
    localparam logic [1:0]  TAP_LOW            = 2'd0;   // 0.55 V
    localparam logic [1:0]  TAP_MID            = 2'd1;   // 0.80 V
    localparam logic [1:0]  TAP_HIGH           = 2'd2;   // 1.05 V
    localparam logic [15:0] HANDSHAKE_TIMEOUT  = 16'd127;
    localparam logic [15:0] EDGES_TIMEOUT      = 16'd255;
    localparam logic [11:0] SKIPPED_EDGES      = 12'd16;
    localparam logic [15:0] SHORT_WINDOW_LAST  = 16'd255;
    localparam logic [15:0] LONG_WINDOW_LAST   = 16'd2047;
    localparam logic [23:0] TOP_FRACTION       = 24'hFFFFFF;

    // Trim code n counts while Knominal / K >= n + 13.5 in units of 0.05,
    // with Knominal = 29.26 counts a 0.5 V, so 5852 >= K (10 n + 135).
    localparam logic [23:0] TRIM_LIMIT = 24'd5852;

    state_t      state, resume;
    logic [15:0] timer;
    logic        long_window;
    logic [11:0] start_count, count;
    logic [3:0]  search, candidate, last_candidate, best_band, chosen;
    logic [1:0]  bit_index;
    logic [20:0] best_error;
    logic        tried_neighbour;
    logic [12:0] slope;
    logic [23:0] trim_sum;
    logic [3:0]  trim_steps, trim_code;
    logic        spread_cal;
    logic [23:0] centre_fraction;
    logic [20:0] target_low, target_centre, target_high;

    // MEASURED RATIOS
    // Counts and targets are compared as ratios in units of 2^-11, so a count
    // c over 2048 cycles at ratio 28 is simply 28 c.
    logic [11:0]        window_count;
    logic [20:0]        measured, measured_short;
    logic [20:0]        compare_error;
    logic [3:0]         search_result;
    logic [3:0]         neighbour;
    logic               above_mid, has_neighbour;
    logic signed [13:0] span, low_half, high_half;
    logic signed [13:0] extension, low_edge, high_edge;
    logic signed [21:0] low_edge_ratio, high_edge_ratio;
    logic               kvco_ok, spread_fits;
    logic [23:0]        trim_next;
    logic [23:0]        centre_of, low_of;

    assign window_count   = div_count - start_count;
    assign measured       = 21'(count) * 21'd28;
    assign measured_short = measured << 3;
    assign compare_error  = measured > target_centre ? measured - target_centre
                                                     : target_centre - measured;
    assign search_result  = measured_short <= target_centre ? band : search;

    assign above_mid     = target_centre > 21'(count_mid) * 21'd28;
    assign neighbour     = above_mid ? chosen + 4'd1 : chosen - 4'd1;
    assign has_neighbour = above_mid ? chosen != 4'd15 : chosen != 4'd0;

    // RANGE OF THE BAND
    // The counts at 0.55 and 1.05 V are extended by 0.3 of their spacing on
    // each side (0.40 to 1.20 V), taking 19/64 so that the range errs short.
    assign span      = $signed({2'b00, count}) - $signed({2'b00, count_low});
    assign low_half  = $signed({2'b00, count_mid}) - $signed({2'b00, count_low});
    assign high_half = $signed({2'b00, count}) - $signed({2'b00, count_mid});
    assign extension = (span * 14'sd19) >>> 6;
    assign low_edge  = $signed({2'b00, count_low}) - extension + $signed({8'd0, drift_margin});
    assign high_edge = $signed({2'b00, count}) + extension - $signed({8'd0, drift_margin});
    assign low_edge_ratio  = 22'(low_edge) * 22'sd28;
    assign high_edge_ratio = 22'(high_edge) * 22'sd28;

    assign kvco_ok = low_half > 14'sd0 && high_half > 14'sd0
                  && span >= $signed({6'd0, kvco_min}) && span <= $signed({6'd0, kvco_max});
    assign spread_fits = low_edge_ratio <= $signed({1'b0, target_low})
                      && $signed({1'b0, target_high}) <= high_edge_ratio;

    assign trim_next = trim_sum + 24'({slope, 3'b000}) + 24'({slope, 1'b0});
    assign centre_of = TOP_FRACTION - ({11'd0, spread_step} << 9) - ({11'd0, spread_step} << 8)
                                    - ({11'd0, spread_step} << 5);
    assign low_of    = TOP_FRACTION - ({11'd0, spread_step} << 10) - ({11'd0, spread_step} << 9)
                                    - ({11'd0, spread_step} << 6);

    assign state_code = state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            resume          <= IDLE;
            timer           <= '0;
            long_window     <= 1'b0;
            start_count     <= '0;
            count           <= '0;
            search          <= '0;
            candidate       <= '0;
            last_candidate  <= '0;
            best_band       <= '0;
            best_error      <= '1;
            chosen          <= '0;
            bit_index       <= '0;
            tried_neighbour <= 1'b0;
            slope           <= '0;
            trim_sum        <= '0;
            trim_steps      <= '0;
            trim_code       <= '0;
            spread_cal      <= 1'b0;
            centre_fraction <= '0;
            target_low      <= '0;
            target_centre   <= '0;
            target_high     <= '0;
            lock_enable     <= 1'b0;
            cfg_req         <= 1'b0;
            cfg_integer     <= 5'd28;
            cfg_fraction    <= '0;
            cfg_mod_en      <= 1'b0;
            cfg_spread_en   <= 1'b0;
            cfg_spread_step <= '0;
            band            <= 4'd8;
            icp_trim        <= 4'd6;
            cal_en          <= 1'b0;
            cal_sel         <= TAP_MID;
            pfd_en          <= 1'b0;
            cp_en           <= 1'b0;
            ldo_en          <= 1'b0;
            vco_en          <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            cause           <= CAUSE_NONE;
            count_low       <= '0;
            count_mid       <= '0;
            count_high      <= '0;
        end else if (!enable) begin
            state       <= IDLE;
            lock_enable <= 1'b0;
            cfg_req     <= 1'b0;
            cal_en      <= 1'b0;
            pfd_en      <= 1'b0;
            cp_en       <= 1'b0;
            ldo_en      <= 1'b0;
            vco_en      <= 1'b0;
            cal_done    <= 1'b0;
        end else begin
            case (state)

                // POWER-UP
                // The bias and the LDO share ldo_en, so they start with the
                // wait, and the LDO's filtered reference settles inside it.
                IDLE: begin
                    cal_fail <= 1'b0;
                    cause    <= CAUSE_NONE;
                    ldo_en   <= 1'b1;
                    cal_en   <= 1'b1;
                    cal_sel  <= TAP_MID;
                    timer    <= bias_wait;
                    state    <= BIAS;
                end

                BIAS: begin
                    if (timer == 16'd0) begin
                        timer   <= settle_wait;
                        state   <= LDO;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                LDO: begin
                    if (timer == 16'd0) begin
                        vco_en <= 1'b1;
                        timer  <= bias_wait;
                        state  <= VCO;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                // The oscillator's swing references are filtered on vreg, so
                // the bias wait is repeated once the oscillator is on.
                VCO: begin
                    if (timer == 16'd0)
                        state <= OPEN;
                    else
                        timer <= timer - 16'd1;
                end

                // OPEN LOOP AT RATIO 28
                // A restart after a loss of lock enters here and skips both
                // bias waits.
                OPEN: begin
                    lock_enable   <= 1'b0;
                    pfd_en        <= 1'b0;
                    cp_en         <= 1'b0;
                    cal_en        <= 1'b1;
                    cal_sel       <= TAP_MID;
                    cal_done      <= 1'b0;
                    cfg_integer   <= 5'd28;
                    cfg_fraction  <= '0;
                    cfg_mod_en    <= 1'b0;
                    cfg_spread_en <= 1'b0;
                    start_count   <= div_count;
                    timer         <= HANDSHAKE_TIMEOUT;
                    resume        <= EDGES_START;
                    state         <= REQUEST;
                end

                // HANDSHAKE
                // A time-out with no divided edge since the request is a dead
                // oscillator, otherwise a handshake failure.
                REQUEST: begin
                    if (cfg_req && cfg_ack) begin
                        cfg_req <= 1'b0;
                        timer   <= HANDSHAKE_TIMEOUT;
                        state   <= RELEASE;
                    end else if (timer == 16'd0) begin
                        cause <= window_count == 12'd0 ? CAUSE_DEAD : CAUSE_HANDSHAKE;
                        state <= FAIL;
                    end else begin
                        if (!cfg_ack)
                            cfg_req <= 1'b1;
                        timer <= timer - 16'd1;
                    end
                end

                RELEASE: begin
                    if (!cfg_ack) begin
                        state <= resume;
                    end else if (timer == 16'd0) begin
                        cause <= window_count == 12'd0 ? CAUSE_DEAD : CAUSE_HANDSHAKE;
                        state <= FAIL;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                // FIRST DIVIDED EDGES SKIPPED
                EDGES_START: begin
                    start_count <= div_count;
                    timer       <= EDGES_TIMEOUT;
                    state       <= EDGES;
                end

                EDGES: begin
                    if (window_count >= SKIPPED_EDGES) begin
                        spread_cal      <= spread_en;
                        centre_fraction <= spread_en ? centre_of : fraction;
                        target_low      <= 21'd55296 + 21'((spread_en ? low_of : fraction) >> 13);
                        target_centre   <= 21'd55296 + 21'((spread_en ? centre_of : fraction) >> 13);
                        target_high     <= 21'd55296 + 21'((spread_en ? TOP_FRACTION : fraction) >> 13);
                        search          <= '0;
                        bit_index       <= 2'd3;
                        state           <= SEARCH_STEP;
                    end else if (timer == 16'd0) begin
                        cause <= CAUSE_DEAD;
                        state <= FAIL;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                // COUNT WINDOW
                // Every measurement settles first, then counts over a fixed
                // number of reference cycles, so it always ends.
                SETTLE: begin
                    if (timer == 16'd0) begin
                        start_count <= div_count;
                        timer       <= long_window ? LONG_WINDOW_LAST : SHORT_WINDOW_LAST;
                        state       <= COUNT;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                COUNT: begin
                    if (timer != 16'd0) begin
                        timer <= timer - 16'd1;
                    end else if (window_count == 12'd0) begin
                        cause <= CAUSE_DEAD;
                        state <= FAIL;
                    end else begin
                        count <= window_count;
                        state <= resume;
                    end
                end

                // BINARY BAND SEARCH AT 0.80 V
                SEARCH_STEP: begin
                    band        <= search | (4'd1 << bit_index);
                    cal_sel     <= TAP_MID;
                    long_window <= 1'b0;
                    timer       <= settle_wait;
                    resume      <= SEARCH_JUDGE;
                    state       <= SETTLE;
                end

                SEARCH_JUDGE: begin
                    search <= search_result;
                    if (bit_index == 2'd0) begin
                        candidate      <= search_result == 4'd0 ? 4'd0 : search_result - 4'd1;
                        last_candidate <= search_result == 4'd15 ? 4'd15 : search_result + 4'd1;
                        best_error     <= '1;
                        state          <= COMPARE_STEP;
                    end else begin
                        bit_index <= bit_index - 2'd1;
                        state     <= SEARCH_STEP;
                    end
                end

                // FINE COMPARE OF THE BEST BAND AND ITS NEIGHBOURS
                COMPARE_STEP: begin
                    band        <= candidate;
                    long_window <= 1'b1;
                    timer       <= settle_wait;
                    resume      <= COMPARE_JUDGE;
                    state       <= SETTLE;
                end

                COMPARE_JUDGE: begin
                    if (compare_error < best_error) begin
                        best_error <= compare_error;
                        best_band  <= candidate;
                    end
                    if (candidate == last_candidate) begin
                        chosen          <= compare_error < best_error ? candidate : best_band;
                        tried_neighbour <= 1'b0;
                        state           <= KVCO_MID;
                    end else begin
                        candidate <= candidate + 4'd1;
                        state     <= COMPARE_STEP;
                    end
                end

                // COUNTS AT THE THREE TAPS
                KVCO_MID: begin
                    band    <= chosen;
                    cal_sel <= TAP_MID;
                    timer   <= settle_wait;
                    resume  <= KVCO_LOW;
                    state   <= SETTLE;
                end

                KVCO_LOW: begin
                    count_mid <= count;
                    cal_sel   <= TAP_LOW;
                    timer     <= settle_wait;
                    resume    <= KVCO_HIGH;
                    state     <= SETTLE;
                end

                KVCO_HIGH: begin
                    count_low <= count;
                    cal_sel   <= TAP_HIGH;
                    timer     <= settle_wait;
                    resume    <= ACCEPT;
                    state     <= SETTLE;
                end

                // ACCEPTANCE
                ACCEPT: begin
                    count_high <= count;
                    cal_sel    <= TAP_MID;
                    if (!kvco_ok) begin
                        cause <= CAUSE_KVCO;
                        state <= FAIL;
                    end else if (spread_fits) begin
                        slope      <= above_mid ? 13'(high_half) << 1 : 13'(low_half) << 1;
                        trim_sum   <= above_mid ? 24'(13'(high_half) << 1) * 24'd135
                                                : 24'(13'(low_half) << 1) * 24'd135;
                        trim_steps <= '0;
                        trim_code  <= '0;
                        state      <= TRIM;
                    end else if (!tried_neighbour && has_neighbour) begin
                        chosen          <= neighbour;
                        tried_neighbour <= 1'b1;
                        state           <= KVCO_MID;
                    end else begin
                        cause <= CAUSE_NO_FIT;
                        state <= FAIL;
                    end
                end

                // PUMP TRIM
                TRIM: begin
                    trim_sum   <= trim_next;
                    trim_steps <= trim_steps + 4'd1;
                    if (trim_next <= TRIM_LIMIT)
                        trim_code <= trim_code + 4'd1;
                    if (trim_steps == 4'd14)
                        state <= CLOSE;
                end

                // LOOP CLOSED AT THE CENTRE
                CLOSE: begin
                    icp_trim      <= trim_code;
                    cfg_integer   <= 5'd27;
                    cfg_fraction  <= centre_fraction;
                    cfg_mod_en    <= 1'b1;
                    cfg_spread_en <= 1'b0;
                    start_count   <= div_count;
                    timer         <= HANDSHAKE_TIMEOUT;
                    resume        <= LOOP_ON;
                    state         <= REQUEST;
                end

                LOOP_ON: begin
                    cal_en      <= 1'b0;
                    pfd_en      <= 1'b1;
                    cp_en       <= 1'b1;
                    lock_enable <= 1'b1;
                    timer       <= lock_wait;
                    state       <= LOCK_WAIT;
                end

                LOCK_WAIT: begin
                    if (lock && spread_cal) begin
                        state <= SPREAD;
                    end else if (lock) begin
                        state <= RUN;
                    end else if (timer == 16'd0) begin
                        cause <= CAUSE_NO_LOCK;
                        state <= FAIL;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                // SPREAD ONCE LOCKED
                SPREAD: begin
                    cfg_spread_en   <= 1'b1;
                    cfg_spread_step <= spread_step;
                    start_count     <= div_count;
                    timer           <= HANDSHAKE_TIMEOUT;
                    resume          <= RUN;
                    state           <= REQUEST;
                end

                RUN: begin
                    cal_done <= 1'b1;
                    if (auto_cal && (lost || !lock))
                        state <= OPEN;
                end

                // FAILURE, LOOP OPEN UNTIL CTRL.enable IS CLEARED
                FAIL: begin
                    cal_fail    <= 1'b1;
                    lock_enable <= 1'b0;
                    pfd_en      <= 1'b0;
                    cp_en       <= 1'b0;
                    cal_en      <= 1'b1;
                    cal_sel     <= TAP_MID;
                    cfg_req     <= 1'b0;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
