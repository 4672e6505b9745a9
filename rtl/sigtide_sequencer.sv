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
    input  logic [31:0] vtc_table,       // two bits a band, band 0 lowest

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
    output logic [4:0]  icp_trim,
    output logic [1:0]  vtc_trim,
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
    output logic [13:0] count_low,
    output logic [13:0] count_mid,
    output logic [13:0] count_high
);

    import sigtide_calibration_pkg::*;

    typedef enum logic [4:0] {
        IDLE, BIAS, LDO, VCO, OPEN, REQUEST, RELEASE, EDGES_START, EDGES,
        SETTLE, COUNT, SEARCH_STEP, SEARCH_JUDGE, COMPARE_STEP, COMPARE_JUDGE,
        KVCO_MID, KVCO_LOW, KVCO_HIGH, ACCEPT, TRIM, CLOSE, LOOP_ON, LOCK_WAIT,
        SPREAD, RUN, FAIL, ACCEPT_SPAN, ACCEPT_EXTEND, ACCEPT_EDGES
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
    localparam logic [1:0]  KVCO_PARTS_LAST    = 2'd3;       // four long windows, 8192 cycles
    localparam logic [23:0] TOP_FRACTION       = 24'hFFFFFF;
    localparam logic [4:0]  ICP_TRIM_RESET     = 5'd12;      // 83.8 uA
    localparam logic [4:0]  TRIM_STEPS_LAST    = 5'd30;

    // vtc's output filter has a 23 us time constant, and a slope code step
    // moves the oscillator by up to 9 MHz at 125 C. 8192 cycles are 3.5 time
    // constants, which leaves less than one count of a Kvco window.
    localparam logic [13:0] VTC_WAIT           = 14'd8192;

    // Icp is 83.8 uA x (40 + n) / 52. Code n counts while 52 Knominal / K
    // >= 40 + n - 0.5, that is while 104 Knominal >= K (79 + 2 n), with K
    // the half's slope and Knominal the nominal Kvco, both in counts over
    // 0.5 V. K (79 + 2 n) is a whole number, so the limit is rounded down.
    localparam logic [23:0] TRIM_LIMIT =
        24'(104 * NOMINAL_COUNTS_NUMERATOR / NOMINAL_COUNTS_DENOMINATOR);

    state_t      state, resume;
    logic [15:0] timer;
    logic        long_window, kvco_window;
    logic [1:0]  kvco_part;
    logic [11:0] start_count;
    logic [13:0] count, count_sum, count_next;
    logic [3:0]  search, candidate, last_candidate, best_band, chosen;
    logic [1:0]  bit_index;
    logic [22:0] best_error;
    logic        tried_neighbour;
    logic [23:0] trim_sum;
    logic [4:0]  trim_steps, trim_code;
    logic [13:0] vtc_timer;
    logic [1:0]  candidate_code, chosen_code;
    logic        spread_cal;
    logic [23:0] centre_fraction;
    logic [22:0] target_low, target_centre, target_high;

    // MEASURED RATIOS
    // Counts and targets are compared as ratios in units of 2^-13, so a count
    // c over the 8192 cycles of a Kvco window at ratio 28 is simply 28 c, and
    // one over 2048 cycles is 4 x 28 c. The wide sums and compares use
    // sigtide_adder, because synthesis maps a plain operator as a ripple
    // chain that misses the slow corner.
    logic [11:0] window_count;
    logic [20:0] window_ratio;
    logic [22:0] measured, measured_short, mid_ratio;
    logic [22:0] error_up, error_down, compare_error;
    logic        centre_not_below, not_closer, closer, short_fits, mid_not_below;
    logic        above_mid, has_neighbour;
    logic [3:0]  search_result, neighbour;

    sigtide_adder #(.WIDTH(12)) window_adder (
        .a(div_count), .b(~start_count), .carry_in(1'b1), .sum(window_count), .carry_out()
    );
    sigtide_adder #(.WIDTH(21)) window_ratio_adder (
        .a({4'd0, window_count, 5'd0}), .b(~{7'd0, window_count, 2'd0}), .carry_in(1'b1),
        .sum(window_ratio), .carry_out()
    );

    // A Kvco window is four long windows back to back, each of which must
    // count, so a dead oscillator is still caught in the 12-bit count.
    sigtide_adder #(.WIDTH(14)) count_sum_adder (
        .a(count_sum), .b({2'b00, window_count}), .carry_in(1'b0), .sum(count_next), .carry_out()
    );

    assign measured_short = measured << 3;
    sigtide_adder #(.WIDTH(23)) error_up_adder (
        .a(measured), .b(~target_centre), .carry_in(1'b1), .sum(error_up), .carry_out()
    );
    sigtide_adder #(.WIDTH(23)) error_down_adder (
        .a(target_centre), .b(~measured), .carry_in(1'b1), .sum(error_down),
        .carry_out(centre_not_below)
    );
    assign compare_error = centre_not_below ? error_down : error_up;
    sigtide_adder #(.WIDTH(23)) closer_adder (
        .a(compare_error), .b(~best_error), .carry_in(1'b1), .sum(), .carry_out(not_closer)
    );
    assign closer = !not_closer;
    sigtide_adder #(.WIDTH(23)) short_adder (
        .a(target_centre), .b(~measured_short), .carry_in(1'b1), .sum(), .carry_out(short_fits)
    );
    assign search_result = short_fits ? band : search;

    sigtide_adder #(.WIDTH(23)) mid_ratio_adder (
        .a({4'd0, count_mid, 5'd0}), .b(~{7'd0, count_mid, 2'd0}), .carry_in(1'b1),
        .sum(mid_ratio), .carry_out()
    );
    sigtide_adder #(.WIDTH(23)) above_mid_adder (
        .a(mid_ratio), .b(~target_centre), .carry_in(1'b1), .sum(), .carry_out(mid_not_below)
    );
    assign neighbour     = above_mid ? chosen + 4'd1 : chosen - 4'd1;
    assign has_neighbour = above_mid ? chosen != 4'd15 : chosen != 4'd0;

    // RANGE OF THE BAND
    // The band's range is the span of the counts at 0.55 and 1.05 V, widened
    // on each side by RANGE_EXTENSION 64ths of that span and rounded down, so
    // that the range errs short. The window must end where the oscillator's
    // gain is still near 0.8 of its peak. The counts hold still from
    // ACCEPT_SPAN to ACCEPT, so the sums are registered over those states, in
    // 16 bits.
    logic signed [15:0] span, low_half, high_half, extension, low_edge, high_edge;
    logic [15:0]        span_next, low_half_next, high_half_next;
    logic [16*7-1:0]    extension_terms;
    logic [15:0]        below_min, above_max;
    logic [15:0]        low_edge_partial, high_edge_partial, low_edge_next, high_edge_next;
    logic [23:0]        low_edge_ratio, high_edge_ratio;
    logic [24:0]        low_room, high_room;
    logic               kvco_ok;
    logic               spread_fits;

    sigtide_adder #(.WIDTH(16)) span_adder (
        .a({2'b00, count}), .b(~{2'b00, count_low}), .carry_in(1'b1), .sum(span_next), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) low_half_adder (
        .a({2'b00, count_mid}), .b(~{2'b00, count_low}), .carry_in(1'b1),
        .sum(low_half_next), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) high_half_adder (
        .a({2'b00, count}), .b(~{2'b00, count_mid}), .carry_in(1'b1),
        .sum(high_half_next), .carry_out()
    );

    // Span times RANGE_EXTENSION, a shifted copy for each set bit
    assign extension_terms[15:0] = '0;
    for (genvar power = 0; power < 6; power++) begin : extension_sum
        localparam int SHIFT = power;
        if (RANGE_EXTENSION[SHIFT]) begin : term
            sigtide_adder #(.WIDTH(16)) adder (
                .a(extension_terms[16*SHIFT +: 16]), .b(span << SHIFT), .carry_in(1'b0),
                .sum(extension_terms[16*(SHIFT+1) +: 16]), .carry_out()
            );
        end else begin : skip
            assign extension_terms[16*(SHIFT+1) +: 16] = extension_terms[16*SHIFT +: 16];
        end
    end

    sigtide_adder #(.WIDTH(16)) kvco_min_adder (
        .a(span), .b(~{8'd0, kvco_min}), .carry_in(1'b1), .sum(below_min), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) kvco_max_adder (
        .a({8'd0, kvco_max}), .b(~span), .carry_in(1'b1), .sum(above_max), .carry_out()
    );

    sigtide_adder #(.WIDTH(16)) low_edge_adder (
        .a({2'b00, count_low}), .b(~extension), .carry_in(1'b1), .sum(low_edge_partial), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) low_margin_adder (
        .a(low_edge_partial), .b({10'd0, drift_margin}), .carry_in(1'b0),
        .sum(low_edge_next), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) high_edge_adder (
        .a({2'b00, count_high}), .b(extension), .carry_in(1'b0), .sum(high_edge_partial), .carry_out()
    );
    sigtide_adder #(.WIDTH(16)) high_margin_adder (
        .a(high_edge_partial), .b(~{10'd0, drift_margin}), .carry_in(1'b1),
        .sum(high_edge_next), .carry_out()
    );

    // Edges as ratios, 32 x - 4 x in 24 bits, then compared in 25 bits so
    // that the difference cannot overflow.
    sigtide_adder #(.WIDTH(24)) low_ratio_adder (
        .a({{3{low_edge[15]}}, low_edge, 5'd0}), .b(~{{6{low_edge[15]}}, low_edge, 2'd0}),
        .carry_in(1'b1), .sum(low_edge_ratio), .carry_out()
    );
    sigtide_adder #(.WIDTH(24)) high_ratio_adder (
        .a({{3{high_edge[15]}}, high_edge, 5'd0}), .b(~{{6{high_edge[15]}}, high_edge, 2'd0}),
        .carry_in(1'b1), .sum(high_edge_ratio), .carry_out()
    );
    sigtide_adder #(.WIDTH(25)) low_room_adder (
        .a({2'b00, target_low}), .b(~{low_edge_ratio[23], low_edge_ratio}), .carry_in(1'b1),
        .sum(low_room), .carry_out()
    );
    sigtide_adder #(.WIDTH(25)) high_room_adder (
        .a({high_edge_ratio[23], high_edge_ratio}), .b(~{2'b00, target_high}), .carry_in(1'b1),
        .sum(high_room), .carry_out()
    );
    assign spread_fits = !low_room[24] && !high_room[24];

    // PUMP TRIM ARITHMETIC
    // The trim starts from 79 x slope and adds 2 x slope a step, with the
    // slope twice the count difference of the half that holds the lock point.
    logic [15:0] trim_slope;
    logic [23:0] trim_start, trim_step, trim_start_partial, trim_start_next;
    logic [23:0] trim_next;
    logic        within_limit;

    sigtide_adder #(.WIDTH(24)) trim_start_adder (
        .a({2'd0, trim_slope, 6'd0}), .b({4'd0, trim_slope, 4'd0}), .carry_in(1'b0),
        .sum(trim_start_partial), .carry_out()
    );
    sigtide_adder #(.WIDTH(24)) trim_start_slope_adder (
        .a(trim_start_partial), .b(~{8'd0, trim_slope}), .carry_in(1'b1),
        .sum(trim_start_next), .carry_out()
    );
    sigtide_adder #(.WIDTH(24)) trim_adder (
        .a(trim_sum), .b(trim_step), .carry_in(1'b0), .sum(trim_next), .carry_out()
    );
    sigtide_adder #(.WIDTH(24)) trim_limit_adder (
        .a(TRIM_LIMIT), .b(~trim_next), .carry_in(1'b1), .sum(), .carry_out(within_limit)
    );

    // SPREAD TARGETS
    // The ratio 27 + f is 27 x 8192 + f / 2^11 in units of 2^-13, which is a
    // concatenation because f / 2^11 stays below 8192.
    logic [23:0] centre_of, low_of;
    logic [23:0] low_fraction, centre_fraction_next, high_fraction;

    sigtide_spread_centre spread_centre (
        .step(spread_step), .centre(centre_of), .bottom(low_of)
    );

    assign low_fraction         = spread_en ? low_of : fraction;
    assign centre_fraction_next = spread_en ? centre_of : fraction;
    assign high_fraction        = spread_en ? TOP_FRACTION : fraction;

    assign state_code = state;

    // SLOPE CODES OF THE BANDS IN COUNT
    assign candidate_code = vtc_table[2 * candidate +: 2];
    assign chosen_code    = vtc_table[2 * chosen +: 2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            resume          <= IDLE;
            timer           <= '0;
            long_window     <= 1'b0;
            kvco_window     <= 1'b0;
            kvco_part       <= '0;
            start_count     <= '0;
            count           <= '0;
            count_sum       <= '0;
            search          <= '0;
            candidate       <= '0;
            last_candidate  <= '0;
            best_band       <= '0;
            best_error      <= '1;
            chosen          <= '0;
            bit_index       <= '0;
            tried_neighbour <= 1'b0;
            measured        <= '0;
            span            <= '0;
            low_half        <= '0;
            high_half       <= '0;
            above_mid       <= 1'b0;
            extension       <= '0;
            kvco_ok         <= 1'b0;
            trim_slope      <= '0;
            low_edge        <= '0;
            high_edge       <= '0;
            trim_start      <= '0;
            trim_step       <= '0;
            trim_sum        <= '0;
            trim_steps      <= '0;
            trim_code       <= '0;
            vtc_timer       <= '0;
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
            icp_trim        <= ICP_TRIM_RESET;
            vtc_trim        <= 2'd1;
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
            if (vtc_timer != 14'd0)
                vtc_timer <= vtc_timer - 14'd1;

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
                        centre_fraction <= centre_fraction_next;
                        target_low      <= {5'd0, 5'd27, low_fraction[23:11]};
                        target_centre   <= {5'd0, 5'd27, centre_fraction_next[23:11]};
                        target_high     <= {5'd0, 5'd27, high_fraction[23:11]};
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
                // number of reference cycles, so it always ends. A window
                // also waits out the last slope code change of vtc.
                SETTLE: begin
                    if (timer == 16'd0 && vtc_timer == 14'd0) begin
                        start_count <= div_count;
                        count_sum   <= '0;
                        kvco_part   <= '0;
                        timer       <= long_window ? LONG_WINDOW_LAST : SHORT_WINDOW_LAST;
                        state       <= COUNT;
                    end else if (timer != 16'd0) begin
                        timer <= timer - 16'd1;
                    end
                end

                COUNT: begin
                    if (timer != 16'd0) begin
                        timer <= timer - 16'd1;
                    end else if (window_count == 12'd0) begin
                        cause <= CAUSE_DEAD;
                        state <= FAIL;
                    end else if (kvco_window && kvco_part != KVCO_PARTS_LAST) begin
                        count_sum   <= count_next;
                        kvco_part   <= kvco_part + 2'd1;
                        start_count <= div_count;
                        timer       <= LONG_WINDOW_LAST;
                    end else begin
                        count    <= count_next;
                        measured <= {window_ratio, 2'd0};
                        state    <= resume;
                    end
                end

                // BINARY BAND SEARCH AT 0.80 V
                SEARCH_STEP: begin
                    band        <= search | (4'd1 << bit_index);
                    cal_sel     <= TAP_MID;
                    long_window <= 1'b0;
                    kvco_window <= 1'b0;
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
                // From here on every band is counted at its own slope code,
                // the one it will run with.
                COMPARE_STEP: begin
                    band        <= candidate;
                    vtc_trim    <= candidate_code;
                    if (candidate_code != vtc_trim)
                        vtc_timer <= VTC_WAIT;
                    long_window <= 1'b1;
                    kvco_window <= 1'b0;
                    timer       <= settle_wait;
                    resume      <= COMPARE_JUDGE;
                    state       <= SETTLE;
                end

                COMPARE_JUDGE: begin
                    if (closer) begin
                        best_error <= compare_error;
                        best_band  <= candidate;
                    end
                    if (candidate == last_candidate) begin
                        chosen          <= closer ? candidate : best_band;
                        tried_neighbour <= 1'b0;
                        state           <= KVCO_MID;
                    end else begin
                        candidate <= candidate + 4'd1;
                        state     <= COMPARE_STEP;
                    end
                end

                // COUNTS AT THE THREE TAPS
                KVCO_MID: begin
                    band        <= chosen;
                    vtc_trim    <= chosen_code;
                    if (chosen_code != vtc_trim)
                        vtc_timer <= VTC_WAIT;
                    cal_sel     <= TAP_MID;
                    long_window <= 1'b1;
                    kvco_window <= 1'b1;
                    timer       <= settle_wait;
                    resume      <= KVCO_LOW;
                    state       <= SETTLE;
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
                    resume    <= ACCEPT_SPAN;
                    state     <= SETTLE;
                end

                // ACCEPTANCE
                ACCEPT_SPAN: begin
                    count_high <= count;
                    cal_sel    <= TAP_MID;
                    span       <= span_next;
                    low_half   <= low_half_next;
                    high_half  <= high_half_next;
                    above_mid  <= !mid_not_below;
                    state      <= ACCEPT_EXTEND;
                end

                ACCEPT_EXTEND: begin
                    extension  <= $signed(extension_terms[16*6 +: 16]) >>> 6;
                    kvco_ok    <= low_half > 16'sd0 && high_half > 16'sd0
                               && !below_min[15] && !above_max[15];
                    trim_slope <= above_mid ? {high_half[14:0], 1'b0} : {low_half[14:0], 1'b0};
                    state      <= ACCEPT_EDGES;
                end

                ACCEPT_EDGES: begin
                    low_edge   <= low_edge_next;
                    high_edge  <= high_edge_next;
                    trim_start <= trim_start_next;
                    trim_step  <= {7'd0, trim_slope, 1'b0};
                    state      <= ACCEPT;
                end

                ACCEPT: begin
                    if (!kvco_ok) begin
                        cause <= CAUSE_KVCO;
                        state <= FAIL;
                    end else if (spread_fits) begin
                        trim_sum   <= trim_start;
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
                    trim_steps <= trim_steps + 5'd1;
                    if (within_limit)
                        trim_code <= trim_code + 5'd1;
                    if (trim_steps == TRIM_STEPS_LAST)
                        state <= CLOSE;
                end

                // LOOP CLOSED AT THE CENTRE
                // vtc_trim already holds the chosen band's code, which was in
                // force through its tap counts.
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

                // A write to the table reaches the running band at once.
                RUN: begin
                    cal_done <= 1'b1;
                    vtc_trim <= vtc_table[2 * band +: 2];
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
