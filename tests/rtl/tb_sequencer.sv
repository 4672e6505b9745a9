// Self-checking testbench of the whole logic around a behavioural oscillator and loop.
`timescale 1ns/1fs
module tb_sequencer;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;   // falls in every case, so the reset is an event
    logic        div_clk = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        lock, lol;
    logic [3:0]  band, p;
    logic [4:0]  icp_trim;
    logic [1:0]  vtc_trim;
    logic        cal_en;
    logic [1:0]  cal_sel;
    logic        pfd_en, cp_en, ldo_en, vco_en;

    // OSCILLATOR AND LOOP MODEL
    real band_base  = 2632.0;   // MHz at 0.80 V in band 0
    real band_step  = 21.0;     // MHz a code
    real kvco_low   = 105.0;    // MHz/V below 0.80 V
    real kvco_high  = 105.0;    // MHz/V above 0.80 V
    bit  dead       = 1'b0;
    bit  skip_edge  = 1'b0;     // one divided edge lost in lock
    bit  never_lock = 1'b0;     // closed loop runs 1% fast
    real period;                // ns, open loop

    `include "bench_checks.svh"

    sigtide_logic dut (
        .ref_clk (ref_clk), .rst_n (rst_n), .div_clk (div_clk),
        .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr),
        .pwdata (pwdata), .prdata (prdata), .pready (pready),
        .lock (lock), .lol (lol), .band (band), .p (p), .icp_trim (icp_trim),
        .vtc_trim (vtc_trim), .cal_en (cal_en), .cal_sel (cal_sel), .pfd_en (pfd_en), .cp_en (cp_en),
        .ldo_en (ldo_en), .vco_en (vco_en)
    );

    always #5 ref_clk = ~ref_clk;

    function automatic real tap_voltage(input logic [1:0] select);
        return select == 2'd0 ? 0.55 : select == 2'd1 ? 0.80 : 1.05;
    endfunction

    function automatic real frequency(input logic [3:0] code, input real vctrl);
        real slope = vctrl < 0.8 ? kvco_low : kvco_high;
        return band_base + band_step * code + slope * (vctrl - 0.8);
    endfunction

    // vctrl that the loop needs for a ratio, in the present band
    function automatic real vctrl_for(input real ratio);
        real offset = ratio * 100.0 - frequency(band, 0.8);
        return 0.8 + offset / (offset < 0.0 ? kvco_low : kvco_high);
    endfunction

    // In the closed loop the model is an ideal lock: one divided edge a
    // reference cycle, 0.3 ns after its rising edge.
    initial forever begin
        if (vco_en !== 1'b1 || ldo_en !== 1'b1 || dead) begin
            #1;
        end else if (pfd_en && cp_en && !cal_en && !never_lock) begin
            @(posedge ref_clk);
            #0.3;
            if (skip_edge) begin
                skip_edge = 1'b0;
            end else begin
                div_clk = 1'b1;
                div_clk <= #4 1'b0;
            end
        end else begin
            period = (16 + p) * 1000.0 / frequency(band, cal_en ? tap_voltage(cal_sel) : 0.8);
            if (!cal_en) period = 10.0 / 1.01;
            #(period / 2) div_clk = 1'b1;
            #(period / 2) div_clk = 1'b0;
        end
    end

    // APB
    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        data = prdata;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    // SLOPE CODE OF EVERY LONG COUNT WINDOW
    // A compare or Kvco window must count at its band's table code, at least 8192 cycles after
    // vtc_trim last changed. A change made while in reset is not counted.
    int ref_cycle = 0, vtc_changed_at = -100000, last_window_at = 0, long_windows = 0, window_misses = 0;

    always @(posedge ref_clk) ref_cycle++;
    always @(negedge rst_n) vtc_changed_at = -100000;
    always @(vtc_trim) if (rst_n) vtc_changed_at = ref_cycle;

    always @(dut.sequencer.state)
        if (dut.sequencer.state == dut.sequencer.COUNT && dut.sequencer.long_window) begin
            long_windows++;
            last_window_at = ref_cycle;
            if (vtc_trim !== dut.sequencer.vtc_table[2 * band +: 2] || ref_cycle - vtc_changed_at < 8192) begin
                window_misses++;
                $display("INFO window in band %0d at vtc_trim %0d, table entry %0d, %0d cycles after the last change",
                         band, vtc_trim, dut.sequencer.vtc_table[2 * band +: 2], ref_cycle - vtc_changed_at);
            end
        end

    // CASE SET-UP
    localparam int BIAS_WAIT  = 64;
    localparam int CAL_BOUND  = 100000;  // reference cycles to cal_done or cal_fail

    logic [31:0] status;
    int          cycles;

    task automatic start(input bit spread, input bit auto_cal);
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        apb_write(6'h10, BIAS_WAIT);
        apb_write(6'h00, {29'd0, spread, auto_cal, 1'b1});
    endtask

    task automatic wait_end(output int waited);
        waited = 0;
        while (!dut.cal_done && !dut.cal_fail && waited < CAL_BOUND) begin
            @(posedge ref_clk);
            waited++;
        end
        apb_read(6'h04, status);
    endtask

    task automatic expect_fail(input logic [3:0] cause, input string name);
        wait_end(cycles);
        check(status[3] && status[7:4] == cause, {name, "_cause"},
              $sformatf("cal_fail %b cause %0d after %0d cycles", status[3], status[7:4], cycles));
        check(!pfd_en && !cp_en && cal_en, {name, "_loop_open"},
              $sformatf("pfd_en %b cp_en %b cal_en %b", pfd_en, cp_en, cal_en));
    endtask

    task automatic expect_lock(input string name);
        wait_end(cycles);
        check(status[2] && !status[3] && lock, {name, "_locked"},
              $sformatf("cal_done %b cal_fail %b cause %0d lock %b after %0d cycles",
                        status[2], status[3], status[7:4], lock, cycles));
        check(vtc_trim === dut.sequencer.vtc_table[2 * band +: 2] && vtc_changed_at < last_window_at,
              {name, "_vtc_fixed"}, $sformatf("vtc_trim %0d for band %0d, last changed %0d cycles after the last count",
                                               vtc_trim, band, vtc_changed_at - last_window_at));
        $display("INFO %s band %0d icp_trim %0d vtc_trim %0d after %0d cycles", name, band, icp_trim, vtc_trim,
                 cycles);
    endtask

    // Code of the trim rule for a half's count difference, 52 Knominal / (2 d) - 40, rounded and
    // clipped. Knominal is 105 MHz/V over 0.5 V and 8192 cycles at ratio 28, 153.6 counts.
    function automatic int trim_for(input int half);
        real rule = 52.0 * 153.6 / (2.0 * half) - 40.0;
        return rule < 0.0 ? 0 : rule > 31.0 ? 31 : int'($floor(rule + 0.5));
    endfunction

    int half_counts, span_counts;

    task automatic expect_vctrl_range(input real low_ratio, input real high_ratio, input string name);
        real low = vctrl_for(low_ratio), high = vctrl_for(high_ratio);
        check(low >= 0.40 && low <= 1.20 && high >= 0.40 && high <= 1.20, {name, "_vctrl_range"},
              $sformatf("band %0d needs %0.3f to %0.3f V", band, low, high));
    endtask

    task automatic mean_ratio(input int cycles_counted, output real ratio);
        longint sum = 0;
        for (int n = 0; n < cycles_counted; n++) begin
            @(negedge div_clk);
            sum += 16 + p;
        end
        ratio = real'(sum) / cycles_counted;
    endtask

    real ratio, fixed_ratio, centre_ratio;
    int  lol_seen, bias_seen;

    initial begin
        fixed_ratio  = 27.0 + 15602811.0 / 16777216.0;
        centre_ratio = 27.0 + (16777215.0 - 800.0 * 1468.0) / 16777216.0;

        // TRIM LIMIT
        // 104 x 153.6 counts, rounded down
        check(dut.sequencer.TRIM_LIMIT == 24'd15974, "trim_limit", $sformatf("%0d", dut.sequencer.TRIM_LIMIT));

        // NOMINAL, SPREAD ON
        start(1'b1, 1'b1);
        expect_lock("nominal");
        check(band == 8, "nominal_band", $sformatf("band %0d", band));
        half_counts = dut.sequencer.count_mid - dut.sequencer.count_low;
        check(half_counts >= 76 && half_counts <= 77 && icp_trim == trim_for(half_counts)
              && icp_trim >= 12 && icp_trim <= 13, "nominal_trim",
              $sformatf("icp_trim %0d, half counts %0d", icp_trim, half_counts));
        check(vtc_trim == 2'd2, "nominal_vtc_trim", $sformatf("vtc_trim %0d", vtc_trim));
        expect_vctrl_range(centre_ratio - 0.07, 28.0, "nominal");

        // ACCEPTANCE WINDOW
        // 105 MHz/V puts 153.6 counts between the outer taps, so 153 or 154. The range ends at the
        // taps, and the 13-count drift margin narrows it.
        span_counts = dut.sequencer.count_high - dut.sequencer.count_low;
        check(span_counts >= 153 && span_counts <= 154
              && dut.sequencer.low_edge == dut.sequencer.count_low + 13
              && dut.sequencer.high_edge == dut.sequencer.count_high - 13, "nominal_window",
              $sformatf("tap counts %0d to %0d, window %0d to %0d", dut.sequencer.count_low,
                        dut.sequencer.count_high, dut.sequencer.low_edge, dut.sequencer.high_edge));
        repeat (200) @(posedge ref_clk);
        check(dut.divctl.spread_en, "nominal_spread_running", "profile not enabled in lock");
        mean_ratio(3 * 3200, ratio);
        check(ratio > centre_ratio - 0.002 && ratio < centre_ratio + 0.002, "nominal_spread_mean",
              $sformatf("mean ratio %0.5f, centre %0.5f", ratio, centre_ratio));

        // SPREAD OFF, FIXED FRACTION
        start(1'b0, 1'b1);
        expect_lock("fixed");
        check(!dut.divctl.spread_en, "fixed_no_spread", "profile enabled with spread off");
        mean_ratio(4096, ratio);
        check(ratio > fixed_ratio - 0.002 && ratio < fixed_ratio + 0.002, "fixed_mean",
              $sformatf("mean ratio %0.5f", ratio));

        // SLOPE TRIM OF VTC FROM THE BAND'S TABLE ENTRY
        // Band 7 and band 8 get different codes, so a wrong index shows.
        start(1'b1, 1'b1);
        expect_lock("table_first");
        apb_write(6'h2C, 32'h5556_D555);
        repeat (4) @(posedge ref_clk);
        check(vtc_trim == 2'd2, "table_write_in_lock", $sformatf("band %0d vtc_trim %0d", band, vtc_trim));
        start(1'b1, 1'b1);
        apb_write(6'h2C, 32'h5557_9555);
        expect_lock("table_calibrated");
        check(band == 8 && vtc_trim == 2'd3, "table_calibrated_vtc_trim",
              $sformatf("band %0d vtc_trim %0d", band, vtc_trim));

        // TARGET MIDWAY BETWEEN TWO BANDS
        band_base = 2803.5 - 8 * 21.0;
        start(1'b1, 1'b1);
        expect_lock("midway");
        check(band == 7 || band == 8, "midway_band", $sformatf("band %0d", band));
        expect_vctrl_range(centre_ratio - 0.07, 28.0, "midway");

        // SPREAD TOP NEAR THE BAND'S UPPER TAP
        // Bands 60 MHz apart, so no neighbour holds the spread. The high edge is the 1.05 V tap
        // less 13 counts, 4.4 MHz below the tap. With the tap 5.2 MHz above the spread's
        // top the band is accepted, and with it 3.8 MHz below the band is refused, which 19/64 of
        // the span (45 counts) would still have accepted.
        band_base = 2779.0 - 8 * 60.0;
        band_step = 60.0;
        start(1'b1, 1'b1);
        expect_lock("window_inside");
        check(band == 8, "window_inside_band", $sformatf("band %0d", band));
        band_base = 2770.0 - 8 * 60.0;
        start(1'b1, 1'b1);
        expect_fail(4'd3, "window_outside");
        check(dut.sequencer.tried_neighbour, "window_outside_neighbour_tried", "neighbour not tried");
        band_step = 21.0;

        // TRIM FOR THE HALF THAT HOLDS THE SPREAD, BOTH ORDERS
        // At 80 MHz/V a half counts 58.5, so 58 or 59 by the window's phase,
        // which gives code 29 or 28. The other half, at 130 MHz/V, would give 2.
        band_base = 2785.0 - 8 * 21.0;
        kvco_low  = 130.0;
        kvco_high = 80.0;
        start(1'b1, 1'b1);
        expect_lock("upper_half");
        half_counts = dut.sequencer.count_high - dut.sequencer.count_mid;
        check(band == 8 && half_counts >= 58 && half_counts <= 59 && icp_trim == trim_for(half_counts),
              "upper_half_trim", $sformatf("band %0d icp_trim %0d, half counts %0d", band, icp_trim, half_counts));
        band_base = 2801.0 - 8 * 21.0;
        kvco_low  = 80.0;
        kvco_high = 130.0;
        start(1'b1, 1'b1);
        expect_lock("lower_half");
        half_counts = dut.sequencer.count_mid - dut.sequencer.count_low;
        check(band == 8 && half_counts >= 58 && half_counts <= 59 && icp_trim == trim_for(half_counts),
              "lower_half_trim", $sformatf("band %0d icp_trim %0d, half counts %0d", band, icp_trim, half_counts));
        // Near 52/40 of the nominal a half counts 98.0, so 97 to 99, which gives code 1 or 0.
        kvco_low  = 134.0;
        kvco_high = 134.0;
        start(1'b1, 1'b1);
        expect_lock("high_kvco");
        half_counts = dut.sequencer.count_mid - dut.sequencer.count_low;
        check(half_counts >= 97 && half_counts <= 99 && icp_trim == trim_for(half_counts) && icp_trim <= 1,
              "high_kvco_trim", $sformatf("icp_trim %0d, half counts %0d", icp_trim, half_counts));
        band_base = 2632.0;
        kvco_low  = 105.0;
        kvco_high = 105.0;

        // DEAD OSCILLATOR
        dead = 1'b1;
        start(1'b1, 1'b1);
        expect_fail(4'd1, "dead");
        check(cycles < 3 * BIAS_WAIT + 1000, "dead_bounded", $sformatf("%0d cycles", cycles));
        dead = 1'b0;

        // KVCO OUT OF RANGE
        kvco_low  = 30.0;
        kvco_high = 30.0;
        start(1'b1, 1'b1);
        expect_fail(4'd4, "low_kvco");
        kvco_low  = 105.0;
        kvco_high = 105.0;

        // NO BAND FITS: ALL BANDS SLOW, THEN TARGET BETWEEN WIDE STEPS
        band_base = 2000.0;
        start(1'b1, 1'b1);
        expect_fail(4'd3, "all_slow");
        check(band == 15, "all_slow_band", $sformatf("band %0d", band));
        band_base = 2793.0 - 60.0 - 7 * 120.0;
        band_step = 120.0;
        start(1'b1, 1'b1);
        expect_fail(4'd3, "wide_steps");
        check(dut.sequencer.tried_neighbour, "wide_steps_neighbour_tried", "neighbour not tried");
        band_base = 2632.0;
        band_step = 21.0;

        // HANDSHAKE TIME-OUT
        start(1'b1, 1'b1);
        force dut.cfg_ack = 1'b0;
        expect_fail(4'd2, "handshake");
        release dut.cfg_ack;

        // NO LOCK IN THE LOCK WAIT
        never_lock = 1'b1;
        start(1'b0, 1'b1);
        expect_fail(4'd5, "no_lock");
        never_lock = 1'b0;

        // LOSS OF LOCK WITH AUTO-CALIBRATION: RESTART WITHOUT THE BIAS WAITS
        start(1'b1, 1'b1);
        expect_lock("relock_first");
        skip_edge = 1'b1;
        lol_seen = 0;
        bias_seen = 0;
        for (int n = 0; n < 200; n++) begin
            @(posedge ref_clk);
            if (lol) lol_seen++;
        end
        check(lol_seen > 0 && !lock && cal_en && !pfd_en, "relock_lol_and_open",
              $sformatf("lol seen %0d cycles, lock %b cal_en %b pfd_en %b",
                        lol_seen, lock, cal_en, pfd_en));
        cycles = 0;
        while (!lock && cycles < CAL_BOUND) begin
            @(posedge ref_clk);
            cycles++;
            if (!ldo_en || !vco_en || dut.sequencer.state == dut.sequencer.BIAS) bias_seen++;
        end
        repeat (200) @(posedge ref_clk);
        check(lock && dut.cal_done, "relock_locked", $sformatf("lock %b after %0d cycles", lock, cycles));
        check(bias_seen == 0, "relock_no_bias_wait", $sformatf("%0d cycles powered down", bias_seen));
        check(lol, "relock_lol_sticky", "lol cleared without a write");
        apb_write(6'h04, 32'h2);
        repeat (2) @(posedge ref_clk);
        check(!lol, "relock_lol_cleared", "lol still set after the write");

        // LOSS OF LOCK WITHOUT AUTO-CALIBRATION
        start(1'b0, 1'b0);
        expect_lock("manual_first");
        skip_edge = 1'b1;
        repeat (200) @(posedge ref_clk);
        check(lol && !cal_en && pfd_en && dut.sequencer.state == dut.sequencer.RUN,
              "manual_stays_closed", $sformatf("lol %b cal_en %b pfd_en %b", lol, cal_en, pfd_en));

        // DISABLE
        apb_write(6'h00, 32'h0);
        repeat (4) @(posedge ref_clk);
        check(!ldo_en && !vco_en && !pfd_en && !cp_en && !cal_en && !lock, "disable_powers_down",
              $sformatf("ldo %b vco %b pfd %b cp %b cal %b lock %b",
                        ldo_en, vco_en, pfd_en, cp_en, cal_en, lock));

        check(long_windows > 50 && window_misses == 0, "vtc_settled_windows",
              $sformatf("%0d of %0d long count windows at another code or too soon", window_misses, long_windows));

        verdict("tb_sequencer");
        $finish;
    end

endmodule
