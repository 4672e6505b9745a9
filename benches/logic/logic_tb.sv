// Self-checking bench of sigtide_logic closed around the real-number model, one case a run.
`timescale 1ps / 1fs

module logic_tb;

    // REGISTER MAP
    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] STATUS       = 6'h04;
    localparam logic [5:0] FRACTION     = 6'h08;
    localparam logic [5:0] SPREAD_STEP  = 6'h0C;
    localparam logic [5:0] BIAS_WAIT    = 6'h10;
    localparam logic [5:0] SETTLE_WAIT  = 6'h14;
    localparam logic [5:0] LOCK_WAIT    = 6'h18;
    localparam logic [5:0] DRIFT_MARGIN = 6'h1C;
    localparam logic [5:0] KVCO_LIMITS  = 6'h20;
    localparam logic [5:0] TAP_COUNTS   = 6'h24;
    localparam logic [5:0] MID_COUNT    = 6'h28;
    localparam logic [5:0] VTC_TABLE    = 6'h2C;
    localparam int         REGISTERS    = 12;

    localparam logic [31:0] ENABLE    = 32'h1;
    localparam logic [31:0] AUTO_CAL  = 32'h2;
    localparam logic [31:0] SPREAD_EN = 32'h4;

    // CAUSE CODES
    localparam int CAUSE_NONE    = 0;
    localparam int CAUSE_DEAD    = 1;
    localparam int CAUSE_NO_FIT  = 3;

    // FREQUENCY PLAN
    localparam real   REF_HZ       = 100e6;
    localparam int    TOP_FRACTION = 24'hFFFFFF;
    localparam int    RAMP_STEPS   = 1600;
    localparam real   WINDOW_CYCLES = 8192.0;
    localparam real   TRIM_NOMINAL = 153.6;   // counts a 0.5 V at 105 MHz/V
    localparam int    TRIM_LAST    = 31;

    // The model has no bias filters, so a short bias wait defeats nothing in it; lock_tt keeps
    // the reset value. SETTLE_WAIT stays at its reset value everywhere, because the taps settle
    // through the filter's R C1 (about 0.5 us) and a shorter wait would bias the Kvco counts.
    localparam int SHORT_BIAS_WAIT = 64;

    // BOUNDS IN REFERENCE CYCLES
    localparam int CAL_CYCLES       = 100000; // enable to lock, short bias waits, one neighbour, four vtc waits
    localparam int DEAD_FAIL_CYCLES = 600;    // past both bias waits and the settle wait
    localparam int TRIANGLE_DIVIDED = 2 * RAMP_STEPS;

    `include "model_bus.svh"

    // CHECKS
    string case_name;
    int    checks = 0, failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok)
            failures++;
        $display("CHECK %s %s %s %s", case_name, name, ok ? "pass" : "FAIL", detail);
    endtask

    task automatic finish_case();
        $display("CASE %s checks %0d failures %0d", case_name, checks, failures);
        $finish;
    endtask


    // CYCLE COUNTS
    int cycle = 0;
    int divided = 0;
    always @(posedge ref_clk) cycle++;
    always @(posedge dut.div_clk) divided++;

    // STATUS FIELDS
    logic [31:0] status;

    function automatic bit status_lock(input logic [31:0] word);     return word[0];     endfunction
    function automatic bit status_lol(input logic [31:0] word);      return word[1];     endfunction
    function automatic bit status_done(input logic [31:0] word);     return word[2];     endfunction
    function automatic bit status_fail(input logic [31:0] word);     return word[3];     endfunction
    function automatic int status_cause(input logic [31:0] word);    return word[7:4];   endfunction
    function automatic int status_band(input logic [31:0] word);     return word[19:16]; endfunction
    function automatic int status_trim(input logic [31:0] word);     return word[24:20]; endfunction
    function automatic int status_vtc(input logic [31:0] word);      return word[26:25]; endfunction

    // Polls STATUS every 64 cycles until cal_done or cal_fail, or the bound.
    int enabled_at, settled_at;

    task automatic wait_calibration(input int bound, output bit done);
        int cycles;
        done = 1'b0;
        cycles = 0;
        while (cycles < bound) begin
            apb_read(STATUS, status);
            if (status_done(status) || status_fail(status)) begin
                done = 1'b1;
                break;
            end
            repeat (61) @(posedge ref_clk);
            cycles += 64;
        end
        settled_at = cycle;
    endtask

    // OSCILLATOR CURVE OF THE MODEL
    // The expected band frequencies come from the model's own two-ellipse function and its loaded
    // parameters, at the bench's temperature and the nominal vreg, with vtc settled at the band's
    // entry of VTC_TABLE.
    function automatic real band_hz(input int code, input real volts);
        real tank_hz;
        tank_hz = 1.0 / dut.oscillator.period_s(dut.oscillator.inductance_h,
                                                dut.oscillator.c_fixed_f[code] + dut.oscillator.c_var_max_f,
                                                dut.oscillator.c_fixed_f[code] + dut.oscillator.c_var_min_f,
                                                dut.oscillator.amplitude_v[code],
                                                volts - dut.oscillator.centre_v[code]);
        return tank_hz + dut.oscillator.band_drift_hz_per_c[code] * (temperature_c - dut.oscillator.temperature_fit_c)
               + dut.oscillator.vtc_offset_hz(code, dut.oscillator.ratio_of(dut.logic_core.vtc_table[2 * code +: 2]),
                                              temperature_c);
    endfunction

    // SLOPE CODE AT THE KVCO COUNTS
    // The last vtc_trim change, the start of the latest series of Kvco windows (its 0.80 V window),
    // and the worst frequency error of the model's filtered vtc at the start of each window of it.
    localparam real COUNT_HZ = 28.0 * REF_HZ / WINDOW_CYCLES;
    int  vtc_changed_at = -1, kvco_series_at = -1;
    real vtc_unsettled_hz = 0.0, vtc_error_hz;

    always @(dut.vtc_trim) if (rst_n) vtc_changed_at = cycle;

    always @(dut.logic_core.sequencer.state)
        if (dut.logic_core.sequencer.state == dut.logic_core.sequencer.COUNT && dut.logic_core.sequencer.kvco_window)
        begin
            if (dut.cal_sel == 2'd1) begin
                kvco_series_at = cycle;
                vtc_unsettled_hz = 0.0;
            end
            vtc_error_hz = dut.oscillator.vtc_offset_hz(0, dut.oscillator.vtc_ratio, temperature_c)
                         - dut.oscillator.vtc_offset_hz(0, dut.oscillator.ratio_of(dut.vtc_trim), temperature_c);
            if (vtc_error_hz < 0.0)
                vtc_error_hz = -vtc_error_hz;
            if (vtc_error_hz > vtc_unsettled_hz)
                vtc_unsettled_hz = vtc_error_hz;
        end

    function automatic real centre_ratio(input bit spread, input int fraction, input int step);
        if (spread)
            return 27.0 + (TOP_FRACTION - RAMP_STEPS / 2 * step) / 16777216.0;
        return 27.0 + fraction / 16777216.0;
    endfunction

    // VCTRL AND LOCK WATCH
    // Armed by a case over the span it judges, sampled on both reference edges.
    bit  watching = 1'b0;
    real vctrl_low, vctrl_high;
    int  lock_drops, lol_rises, recalibrations;

    task automatic watch_start();
        vctrl_low = 10.0;
        vctrl_high = -10.0;
        lock_drops = 0;
        lol_rises = 0;
        recalibrations = 0;
        watching = 1'b1;
    endtask

    always @(ref_clk)
        if (watching) begin
            if (dut.vctrl < vctrl_low)  vctrl_low = dut.vctrl;
            if (dut.vctrl > vctrl_high) vctrl_high = dut.vctrl;
        end
    always @(negedge lock) if (watching) lock_drops++;
    always @(posedge lol)  if (watching) lol_rises++;
    always @(posedge dut.cal_en) if (watching) recalibrations++;

    // TRIANGLE WATCH
    // The model's fraction is what the modulator runs at, read on each divided edge.
    int fraction_low, fraction_high, spread_seen_at;
    bit spreading = 1'b0;

    always @(posedge dut.div_clk)
        if (spreading) begin
            if (dut.fraction < fraction_low)  fraction_low = dut.fraction;
            if (dut.fraction > fraction_high) fraction_high = dut.fraction;
        end

    // Waits for the profile to leave the centre, then watches one whole triangle and one cycle more.
    task automatic watch_triangle(input int step, output bit started);
        int start_fraction, bound;
        started = 1'b0;
        start_fraction = dut.fraction;
        bound = 2000;
        while (bound > 0 && dut.fraction == start_fraction) begin
            @(posedge dut.div_clk);
            bound--;
        end
        if (bound == 0)
            return;
        started = 1'b1;
        fraction_low = dut.fraction;
        fraction_high = dut.fraction;
        spreading = 1'b1;
        spread_seen_at = divided;
        watch_start();
        repeat (TRIANGLE_DIVIDED + 1) @(posedge dut.div_clk);
        spreading = 1'b0;
        watching = 1'b0;
    endtask

    // START-UP
    task automatic power_on(input real degrees);
        temperature_c = degrees;
        rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
    endtask

    int calibration_bound = CAL_CYCLES;

    task automatic configure(input int bias_wait, input bit spread, input int fraction);
        calibration_bound = CAL_CYCLES + 2 * bias_wait;
        apb_write(BIAS_WAIT, bias_wait);
        if (!spread)
            apb_write(FRACTION, fraction);
        apb_write(CTRL, ENABLE | AUTO_CAL | (spread ? SPREAD_EN : 0));
        enabled_at = cycle;
    endtask

    // CALIBRATION AND LOCK
    // Checks the outcome of a calibration that is meant to succeed: cal_done with lock, no cause,
    // a band whose true range over 0.40 to 1.20 V holds the spread, the three tap counts over 8192
    // cycles against the model's frequency, the trim from the tap counts by the trim rule, and vtc_trim
    // against the band's table entry.
    int  trim_code, trim_code_other, calibrated_band;
    bit  upper_half;
    real trim_rule;

    // Code for a half's count difference, by Icp = 83.8 uA x (40 + code) / 52 against 105 MHz/V
    function automatic real rule_for(input int half);
        return half > 0 ? 52.0 * TRIM_NOMINAL / (2.0 * half) - 40.0 : 99.0;
    endfunction

    function automatic int code_for(input real rule);
        return rule < 0.0 ? 0 : rule > TRIM_LAST ? TRIM_LAST : int'($floor(rule + 0.5));
    endfunction

    task automatic check_calibrated(input bit spread, input int fraction, input int step);
        logic [31:0] taps, mid, table_word;
        real  ratio_low, ratio_high, target_hz, low_hz, high_hz, expected[3], target_count;
        int   band_code, counts[3], expected_code;
        bit   done, taps_ok;

        wait_calibration(calibration_bound, done);
        check(done && status_done(status) && !status_fail(status), "calibrated",
              $sformatf("status 0x%08h after %0d cycles", status, cycle - enabled_at));
        if (!(done && status_done(status)))
            return;
        check(status_lock(status) && lock === 1'b1 && !status_lol(status) && lol === 1'b0, "locked",
              $sformatf("lock %b lol %b", lock, lol));
        check(status_cause(status) == CAUSE_NONE, "no_cause", $sformatf("cause %0d", status_cause(status)));

        band_code  = status_band(status);
        calibrated_band = band_code;
        ratio_high = spread ? 28.0 - 1.0 / 16777216.0 : centre_ratio(0, fraction, step);
        ratio_low  = spread ? 27.0 + (TOP_FRACTION - RAMP_STEPS * step) / 16777216.0
                            : ratio_high;
        target_hz  = centre_ratio(spread, fraction, step) * REF_HZ;
        low_hz     = band_hz(band_code, 0.40);
        high_hz    = band_hz(band_code, 1.20);
        check(low_hz <= ratio_low * REF_HZ && high_hz >= ratio_high * REF_HZ, "band_holds_spread",
              $sformatf("band %0d spans %.2f to %.2f MHz, spread %.2f to %.2f MHz", band_code,
                        low_hz * 1e-6, high_hz * 1e-6, ratio_low * 100.0, ratio_high * 100.0));

        // Tap counts over the whole 8192-cycle window, one count being 0.34 MHz
        apb_read(TAP_COUNTS, taps);
        apb_read(MID_COUNT, mid);
        counts[0] = taps[13:0];
        counts[1] = mid[13:0];
        counts[2] = taps[27:14];
        taps_ok = 1'b1;
        foreach (counts[index]) begin
            expected[index] = band_hz(band_code, 0.55 + 0.25 * index) * WINDOW_CYCLES / (28.0 * REF_HZ);
            if (counts[index] < expected[index] - 2.0 || counts[index] > expected[index] + 2.0)
                taps_ok = 1'b0;
        end
        check(taps_ok, "tap_counts", $sformatf("counts %0d %0d %0d, model %.2f %.2f %.2f", counts[0], counts[1],
                                               counts[2], expected[0], expected[1], expected[2]));

        // Trim rule on the half that holds the lock point, with its slope taken over 0.5 V
        target_count = target_hz * WINDOW_CYCLES / (28.0 * REF_HZ);
        upper_half = target_count > counts[1];
        trim_rule = upper_half ? rule_for(counts[2] - counts[1]) : rule_for(counts[1] - counts[0]);
        expected_code = code_for(trim_rule);
        trim_code_other = code_for(upper_half ? rule_for(counts[1] - counts[0]) : rule_for(counts[2] - counts[1]));
        trim_code = status_trim(status);
        check(trim_code == expected_code || (trim_rule - $floor(trim_rule) > 0.49
                                             && trim_rule - $floor(trim_rule) < 0.51
                                             && (trim_code == expected_code - 1 || trim_code == expected_code + 1)),
              "trim", $sformatf("icp_trim %0d, rule %.3f on the %s half, the other half gives %0d",
                                trim_code, trim_rule, upper_half ? "upper" : "lower", trim_code_other));
        check(dut.icp_trim === 5'(trim_code), "trim_output", $sformatf("icp_trim output %0d, STATUS %0d",
                                                                   dut.icp_trim, trim_code));

        apb_read(VTC_TABLE, table_word);
        check(status_vtc(status) == table_word[2 * band_code +: 2] && dut.vtc_trim === table_word[2 * band_code +: 2],
              "vtc_trim", $sformatf("vtc_trim %0d (output %0d), table entry of band %0d is %0d", status_vtc(status),
                                    dut.vtc_trim, band_code, table_word[2 * band_code +: 2]));
        $display("CALIBRATION %s band %0d trim %0d vtc_trim %0d counts %0d %0d %0d done after %0d cycles vctrl %.4f V",
                 case_name, band_code, trim_code, status_vtc(status), counts[0], counts[1], counts[2],
                 cycle - enabled_at, dut.vctrl);
    endtask

    // Output frequency against the target, as oscillator cycles a reference cycle over 2000 divided
    // cycles: the sum of the moduli that the MMD counted over the time those cycles took.
    task automatic check_frequency(input real ratio);
        real first_ps, measured;
        int  cycles_counted;
        @(posedge dut.div_clk);
        first_ps = $realtime;
        cycles_counted = 0;
        repeat (2000) begin
            @(posedge dut.div_clk);
            cycles_counted += dut.modulus;
        end
        measured = cycles_counted / (($realtime - first_ps) * 1e-12 * REF_HZ);
        check(measured > ratio - 0.004 && measured < ratio + 0.004, "frequency",
              $sformatf("mean ratio %.5f against %.5f", measured, ratio));
    endtask

    task automatic check_held(input string what);
        check(vctrl_low >= 0.40 && vctrl_high <= 1.20, {what, "_vctrl"},
              $sformatf("vctrl %.4f to %.4f V", vctrl_low, vctrl_high));
        check(lock_drops == 0 && lol_rises == 0 && recalibrations == 0 && lock === 1'b1, {what, "_lock_held"},
              $sformatf("lock drops %0d, lol rises %0d, recalibrations %0d, lock %b",
                        lock_drops, lol_rises, recalibrations, lock));
    endtask

    // frequency at the centre ratio, then vctrl and lock held over that run
    task automatic check_locked(input int fraction, input string what);
        watch_start();
        check_frequency(centre_ratio(1'b0, fraction, 1468));
        watching = 1'b0;
        check_held(what);
    endtask

    task automatic check_triangle(input int step, input string what);
        bit started;
        watch_triangle(step, started);
        check(started, {what, "_started"}, "fraction left the centre after lock");
        if (!started)
            return;
        check(fraction_high == TOP_FRACTION && fraction_low == TOP_FRACTION - RAMP_STEPS * step,
              {what, "_profile"}, $sformatf("fraction %0d to %0d", fraction_low, fraction_high));
        check_held(what);
    endtask

    task automatic check_model_assertions();
        check(dut.assertion_failures == 0, "model_assertions",
              $sformatf("%0d assertion failures in the model", dut.assertion_failures));
    endtask

    // CASES

    task automatic case_registers();
        logic [31:0] word;
        logic [5:0]  address;
        logic [31:0] reset_values [REGISTERS];
        logic [31:0] patterns [4];
        logic [31:0] masks [REGISTERS];

        // STATUS at reset: vtc_trim 1, icp_trim 12 (83.8 uA), band 8. KVCO_LIMITS 113 to 199.
        reset_values = '{32'h2, 32'h02C8_0000, 32'd15602811, 32'd1468, 32'd8192, 32'd256, 32'd16384,
                         32'd13, 32'h0000_C771, 32'h0, 32'h0, 32'hAAAA_9555};
        masks        = '{32'h7, 32'h0, 32'hFF_FFFF, 32'h1FFF, 32'hFFFF, 32'hFFFF, 32'hFFFF, 32'h3F,
                         32'hFFFF, 32'h0, 32'h0, 32'hFFFF_FFFF};
        patterns     = '{32'hA5A5_A5A6, 32'h5A5A_5A5A, 32'hFFFF_FFFE, 32'h0000_0000};

        power_on(27.0);

        // Reset values
        for (int index = 0; index < REGISTERS; index++) begin
            address = 6'(4 * index);
            apb_read(address, word);
            check(word === reset_values[index] && access_ready, $sformatf("reset_0x%02h", address),
                  $sformatf("read 0x%08h pready %b, reset value 0x%08h", word, access_ready,
                            reset_values[index]));
        end
        check(dut.icp_trim === 5'd12 && dut.vtc_trim === 2'd1, "reset_outputs",
              $sformatf("icp_trim %0d vtc_trim %0d", dut.icp_trim, dut.vtc_trim));
        apb_read(6'h30, word);
        check(word === 32'h0, "unmapped_0x30", $sformatf("read 0x%08h", word));

        // Read-back, with CTRL.enable kept clear so the sequencer stays idle
        for (int pattern = 0; pattern < 4; pattern++)
            for (int index = 0; index < REGISTERS; index++) begin
                address = 6'(4 * index);
                apb_write(address, patterns[pattern] & (index == 0 ? ~ENABLE : 32'hFFFF_FFFF));
                apb_read(address, word);
                check(word === (index == 1 ? reset_values[1]
                                           : (patterns[pattern] & masks[index] & (index == 0 ? ~ENABLE : '1))
                                             | (masks[index] == 0 ? reset_values[index] : 0)),
                      $sformatf("readback_0x%02h_%0d", address, pattern),
                      $sformatf("wrote 0x%08h, read 0x%08h", patterns[pattern], word));
            end

        // Reset brings every register back
        rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        for (int index = 0; index < REGISTERS; index++) begin
            address = 6'(4 * index);
            apb_read(address, word);
            check(word === reset_values[index], $sformatf("reset_again_0x%02h", address),
                  $sformatf("read 0x%08h", word));
        end
        check(lock === 1'b0 && lol === 1'b0 && dut.vco_en === 1'b0 && dut.ldo_en === 1'b0
              && dut.pfd_en === 1'b0 && dut.cp_en === 1'b0, "outputs_idle",
              $sformatf("lock %b lol %b vco_en %b ldo_en %b", lock, lol, dut.vco_en, dut.ldo_en));
    endtask

    task automatic case_lock(input real degrees, input int bias_wait);
        int fraction;
        fraction = 15602811;
        power_on(degrees);
        configure(bias_wait, 1'b0, fraction);
        check_calibrated(1'b0, fraction, 1468);
        if (lock !== 1'b1)
            return;
        check_locked(fraction, "in_lock");
    endtask

    task automatic case_spread(input real degrees);
        power_on(degrees);
        configure(SHORT_BIAS_WAIT, 1'b1, 0);
        check_calibrated(1'b1, 0, 1468);
        if (lock !== 1'b1)
            return;
        check_triangle(1468, "triangle");
    endtask

    // The spread's centre is fixed by SPREAD_STEP below the top (FRACTION is unused with the spread
    // on), so logic_bench.py moves the oscillator instead: every band's fixed capacitance is shifted
    // in a copy of the fit so that the centre falls midway between the 0.80 V frequencies of two
    // adjacent bands at the fit's temperature.
    task automatic case_midway(input real fit_degrees);
        real centre_hz, middle_hz;
        int  pair;

        power_on(fit_degrees);
        centre_hz = centre_ratio(1'b1, 0, 1468) * REF_HZ;
        pair = -1;
        for (int code = 0; code < 15; code++)
            if (band_hz(code, 0.80) <= centre_hz && band_hz(code + 1, 0.80) > centre_hz)
                pair = code;
        middle_hz = pair < 0 ? 0.0 : (band_hz(pair, 0.80) + band_hz(pair + 1, 0.80)) / 2.0;
        check(pair >= 0 && middle_hz > centre_hz - 0.5e6 && middle_hz < centre_hz + 0.5e6, "midway_placed",
              $sformatf("bands %0d and %0d at 0.80 V meet %.2f MHz, centre %.2f MHz", pair, pair + 1,
                        middle_hz * 1e-6, centre_hz * 1e-6));
        if (pair < 0)
            return;
        $display("MIDWAY %s bands %0d and %0d: %.2f and %.2f MHz, centre %.2f MHz", case_name, pair, pair + 1,
                 band_hz(pair, 0.80) * 1e-6, band_hz(pair + 1, 0.80) * 1e-6, centre_hz * 1e-6);
        configure(SHORT_BIAS_WAIT, 1'b1, 0);
        check_calibrated(1'b1, 0, 1468);
        if (lock !== 1'b1)
            return;
        check_triangle(1468, "triangle");
    endtask

    // FRACTION at a frequency that the highest band below 2.8 GHz reaches at the given vctrl
    function automatic int fraction_at(input real volts);
        real target_hz;
        target_hz = 0.0;
        for (int code = 0; code < 16; code++)
            if (band_hz(code, volts) < 27.99 * REF_HZ)
                target_hz = band_hz(code, volts);
        return int'((target_hz / REF_HZ - 27.0) * 16777216.0);
    endfunction

    // Lock point in one half of the tap window, spread off: the trim must come from that half's
    // slope, and the other half must give another code, or the case could not tell them apart.
    task automatic case_half(input real volts, input bit expect_upper);
        int fraction;
        power_on(dut.oscillator.temperature_fit_c);
        fraction = fraction_at(volts);
        check(fraction > 0 && fraction < 16777216, "half_target", $sformatf("FRACTION %0d for %.2f V", fraction, volts));
        configure(SHORT_BIAS_WAIT, 1'b0, fraction);
        check_calibrated(1'b0, fraction, 1468);
        if (lock !== 1'b1)
            return;
        check(upper_half == expect_upper, "half_chosen",
              $sformatf("lock point in the %s half, %s expected", upper_half ? "upper" : "lower",
                        expect_upper ? "upper" : "lower"));
        check(trim_code != trim_code_other, "halves_differ",
              $sformatf("icp_trim %0d, the other half gives %0d", trim_code, trim_code_other));
        check(dut.vctrl > 0.80 == expect_upper, "vctrl_in_half", $sformatf("vctrl %.4f V", dut.vctrl));
        check_locked(fraction, "in_lock");
    endtask

    // Trim at an end of its range, on a copy of the fit with the varactor's span scaled by
    // logic_bench.py. The Kvco limits are opened so that the sequencer reaches the trim at all, and
    // the target sits at a band's 0.80 V frequency, since a narrow band holds little besides.
    task automatic case_trim_end(input int end_code);
        int fraction;
        power_on(dut.oscillator.temperature_fit_c);
        fraction = fraction_at(0.80);
        apb_write(KVCO_LIMITS, 32'h0000_FF01);
        configure(SHORT_BIAS_WAIT, 1'b0, fraction);
        check_calibrated(1'b0, fraction, 1468);
        if (lock !== 1'b1)
            return;
        check(trim_code == end_code && (end_code == 0 ? trim_rule < -0.5 : trim_rule > TRIM_LAST + 0.5),
              "trim_at_end", $sformatf("icp_trim %0d, rule %.3f, end %0d", trim_code, trim_rule, end_code));
        check_locked(fraction, "in_lock");
    endtask

    // Slope trim of vtc from the table: a table with a different code in neighbouring bands is written
    // before enable, calibration sets the calibrated band's code, and a table written in lock changes
    // the output at once without disturbing the lock.
    task automatic case_vtc_table();
        logic [31:0] word;
        int          expected;

        power_on(dut.oscillator.temperature_fit_c);
        apb_write(VTC_TABLE, 32'hE4E4_E4E4);
        configure(SHORT_BIAS_WAIT, 1'b1, 0);
        check_calibrated(1'b1, 0, 1468);
        if (lock !== 1'b1)
            return;
        check(dut.vtc_trim === 2'(calibrated_band % 4), "calibrated_code",
              $sformatf("band %0d vtc_trim %0d", calibrated_band, dut.vtc_trim));

        apb_write(VTC_TABLE, 32'h1B1B_1B1B);
        repeat (2) @(posedge ref_clk);
        expected = 3 - calibrated_band % 4;
        apb_read(STATUS, word);
        check(dut.vtc_trim === 2'(expected) && status_vtc(word) == expected, "written_in_lock",
              $sformatf("band %0d vtc_trim %0d (STATUS %0d), table entry %0d", calibrated_band, dut.vtc_trim,
                        status_vtc(word), expected));
        watch_start();
        repeat (2000) @(posedge ref_clk);
        watching = 1'b0;
        check_held("after_write");
    endtask

    // Calibrated at 125 C with every band's entry at code 3, while vtc_trim leaves reset at 1. The
    // code must be in force and settled before the Kvco counts. The lock point, read 30 us after
    // lock, must then sit on the tap counts' line within DRIFT_MARGIN. A code set as the loop closes
    // has moved the lock point by then through more than 1.3 of vtc's 23 us time constants.
    localparam int VTC_SETTLED_CYCLES = 3000;

    task automatic case_hot_code_change();
        logic [31:0] taps, mid, margin;
        real  ratio, volts, locked_count, target_count;
        int   counts[3], samples;

        power_on(125.0);
        apb_write(VTC_TABLE, 32'hFFFF_FFFF);
        configure(SHORT_BIAS_WAIT, 1'b0, 15602811);
        check_calibrated(1'b0, 15602811, 1468);
        if (lock !== 1'b1)
            return;
        check(dut.vtc_trim === 2'd3 && vtc_changed_at >= enabled_at && vtc_changed_at < kvco_series_at,
              "vtc_before_counts", $sformatf("vtc_trim %0d set %0d cycles after enable, Kvco counts from %0d",
                                             dut.vtc_trim, vtc_changed_at - enabled_at, kvco_series_at - enabled_at));
        check(vtc_unsettled_hz < COUNT_HZ, "vtc_settled_at_counts",
              $sformatf("vtc %.3f MHz off its settled value in a Kvco window, one count %.3f MHz",
                        vtc_unsettled_hz * 1e-6, COUNT_HZ * 1e-6));

        watch_start();
        repeat (VTC_SETTLED_CYCLES) @(posedge ref_clk);
        volts = 0.0;
        for (samples = 0; samples < 200; samples++) begin
            @(posedge ref_clk);
            volts += dut.vctrl;
        end
        volts /= samples;
        watching = 1'b0;
        check_held("settled");

        apb_read(TAP_COUNTS, taps);
        apb_read(MID_COUNT, mid);
        apb_read(DRIFT_MARGIN, margin);
        counts = '{taps[13:0], mid[13:0], taps[27:14]};
        ratio = centre_ratio(1'b0, 15602811, 1468);
        target_count = ratio * WINDOW_CYCLES / 28.0;
        locked_count = volts > 0.80 ? counts[1] + (counts[2] - counts[1]) * (volts - 0.80) / 0.25
                                    : counts[1] + (counts[1] - counts[0]) * (volts - 0.80) / 0.25;
        check(locked_count > target_count - margin[5:0] && locked_count < target_count + margin[5:0], "lock_point",
              $sformatf("locked at %.4f V, which the tap counts put at %.2f counts, target %.2f, margin %0d",
                        volts, locked_count, target_count, margin[5:0]));
        $display("HOT %s band %0d vctrl %.4f V, counted %.2f against %.2f, vtc_trim set %0d cycles before the Kvco counts",
                 case_name, calibrated_band, volts, locked_count, target_count, kvco_series_at - vtc_changed_at);
    endtask

    // Calibrated at -40 C, then warmed to 125 C at 1 C every 0.2 us with the spread running, and
    // held there for a whole triangle.
    task automatic case_cold_then_hot();
        bit started;
        power_on(-40.0);
        configure(SHORT_BIAS_WAIT, 1'b1, 0);
        check_calibrated(1'b1, 0, 1468);
        if (lock !== 1'b1)
            return;
        repeat (200) @(posedge ref_clk);
        watch_start();
        while (temperature_c < 125.0) begin
            repeat (20) @(posedge ref_clk);
            temperature_c += 1.0;
        end
        watching = 1'b0;
        $display("WARMED %s vctrl %.4f to %.4f V, lock drops %0d", case_name, vctrl_low, vctrl_high, lock_drops);
        check_held("warming");
        check_triangle(1468, "hot_triangle");
    endtask

    // No oscillator edge at all: the model has no switch for it, so its clock is forced low.
    task automatic case_dead();
        bit done;
        force dut.oscillator.clk = 1'b0;
        power_on(27.0);
        configure(SHORT_BIAS_WAIT, 1'b0, 15602811);
        wait_calibration(2 * SHORT_BIAS_WAIT + 256 + DEAD_FAIL_CYCLES, done);
        check(done && status_fail(status) && !status_done(status), "cal_fail",
              $sformatf("status 0x%08h after %0d cycles", status, cycle - enabled_at));
        check(status_cause(status) == CAUSE_DEAD, "cause_dead", $sformatf("cause %0d", status_cause(status)));
        check(settled_at - enabled_at <= 2 * SHORT_BIAS_WAIT + 256 + DEAD_FAIL_CYCLES, "bounded",
              $sformatf("cal_fail seen %0d cycles after enable", settled_at - enabled_at));
        repeat (100) @(posedge ref_clk);
        check(dut.pfd_en === 1'b0 && dut.cp_en === 1'b0 && lock === 1'b0, "loop_open",
              $sformatf("pfd_en %b cp_en %b lock %b", dut.pfd_en, dut.cp_en, lock));
    endtask

    // Every band is far below the target: the bench runs it on a parameter file whose fixed bank
    // capacitance is raised, written by logic_bench.py.
    // The extra fixed capacitance also lowers Kvco by about a quarter, which can put the tap span
    // under the KVCO_LIMITS reset, so the limits are opened and only the fit is judged.
    task automatic case_no_band();
        bit done;
        power_on(27.0);
        apb_write(KVCO_LIMITS, 32'h0000_FF01);
        configure(SHORT_BIAS_WAIT, 1'b1, 0);
        wait_calibration(CAL_CYCLES, done);
        check(done && status_fail(status) && !status_done(status), "cal_fail",
              $sformatf("status 0x%08h after %0d cycles", status, cycle - enabled_at));
        check(status_cause(status) == CAUSE_NO_FIT, "cause_no_band", $sformatf("cause %0d", status_cause(status)));
        check(band_hz(15, 1.20) < 27.86 * REF_HZ, "target_out_of_reach",
              $sformatf("highest band reaches %.2f MHz", band_hz(15, 1.20) * 1e-6));
        repeat (100) @(posedge ref_clk);
        check(dut.pfd_en === 1'b0 && dut.cp_en === 1'b0 && lock === 1'b0, "loop_open",
              $sformatf("pfd_en %b cp_en %b lock %b", dut.pfd_en, dut.cp_en, lock));
    endtask

    // A temperature or fraction step within the specification moves the oscillator by less than
    // the loop follows without a window off, so the disturbance is a stop of the oscillator's clock
    // for 1 us, forced as in the dead case.
    task automatic case_loss_of_lock();
        logic [31:0] word;
        bit done;
        int stopped_at;

        power_on(27.0);
        configure(SHORT_BIAS_WAIT, 1'b0, 15602811);
        check_calibrated(1'b0, 15602811, 1468);
        if (lock !== 1'b1)
            return;
        repeat (500) @(posedge ref_clk);

        force dut.oscillator.clk = 1'b0;
        stopped_at = cycle;
        repeat (100) @(posedge ref_clk);
        release dut.oscillator.clk;
        repeat (2) @(posedge ref_clk);
        check(lock === 1'b0 && lol === 1'b1, "lock_dropped", $sformatf("lock %b lol %b", lock, lol));
        apb_read(STATUS, word);
        check(status_lol(word) && !status_lock(word) && !status_done(word), "status_after_loss",
              $sformatf("status 0x%08h", word));
        check(dut.cal_en === 1'b1, "recalibrating", $sformatf("cal_en %b state %0d", dut.cal_en, word[12:8]));

        enabled_at = cycle;
        wait_calibration(CAL_CYCLES, done);
        check(done && status_done(status) && status_lock(status) && lock === 1'b1, "relocked",
              $sformatf("status 0x%08h after %0d cycles", status, cycle - enabled_at));
        check(status_lol(status) && lol === 1'b1, "lol_sticky", $sformatf("status 0x%08h lol %b", status, lol));

        apb_write(STATUS, 32'hFFFF_FFFD);
        apb_read(STATUS, word);
        check(status_lol(word) && lol === 1'b1, "lol_kept_by_zero", $sformatf("status 0x%08h", word));
        apb_write(STATUS, 32'h2);
        apb_read(STATUS, word);
        check(!status_lol(word) && lol === 1'b0 && status_lock(word), "lol_cleared_by_one",
              $sformatf("status 0x%08h lol %b", word, lol));
        check_locked(15602811, "relocked");
    endtask

    // CASE SELECTION
    initial begin
        rst_n = 1'b0;
        temperature_c = 27.0;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case=NAME given");
        #1;
        if (case_name == "registers")
            case_registers();
        else if (case_name == "lock_tt")
            case_lock(dut.oscillator.temperature_fit_c, 8192);
        else if (case_name == "lock_ss_hot" || case_name == "lock_ff_cold")
            case_lock(dut.oscillator.temperature_fit_c, SHORT_BIAS_WAIT);
        else if (case_name == "spread_tt")
            case_spread(dut.oscillator.temperature_fit_c);
        else if (case_name == "midway_tt" || case_name == "midway_ss_hot" || case_name == "midway_ff_cold")
            case_midway(dut.oscillator.temperature_fit_c);
        else if (case_name == "cold_then_hot" || case_name == "cold_then_hot_budget"
                 || case_name == "cold_then_hot_uncompensated")
            case_cold_then_hot();
        else if (case_name == "half_low")
            case_half(0.73, 1'b0);
        else if (case_name == "half_high")
            case_half(0.87, 1'b1);
        else if (case_name == "trim_low_end")
            case_trim_end(0);
        else if (case_name == "trim_high_end")
            case_trim_end(TRIM_LAST);
        else if (case_name == "vtc_table")
            case_vtc_table();
        else if (case_name == "hot_code_change")
            case_hot_code_change();
        else if (case_name == "dead_oscillator")
            case_dead();
        else if (case_name == "no_band")
            case_no_band();
        else if (case_name == "loss_of_lock")
            case_loss_of_lock();
        else
            $fatal(1, "logic_tb: unknown case %s", case_name);
        check_model_assertions();
        finish_case();
    end

endmodule
