// Real-number model of the Sigtide PLL around the logic, with its parameter file reader.
`timescale 1ps / 1fs

package sigtide_model_pkg;

    localparam int BANDS = 16;
    localparam int MAX_PARAMETERS = 128;

    // FILE CONTENTS
    string names [MAX_PARAMETERS];
    real   values[MAX_PARAMETERS];
    int    count  = 0;
    bit    loaded = 0;

    // REQUIRED NAMES
    string required[MAX_PARAMETERS];
    int    required_count = 0;

    function automatic void require(input string name);
        required[required_count] = name;
        required_count++;
    endfunction

    function automatic void list_required();
        if (required_count > 0)
            return;
        require("osc_inductance_h");
        require("osc_c_var_min_f");
        require("osc_c_var_max_f");
        for (int band = 0; band < BANDS; band++) begin
            require($sformatf("osc_c_fixed_f_%0d", band));
            require($sformatf("osc_amplitude_v_%0d", band));
            require($sformatf("osc_centre_v_%0d", band));
        end
        require("osc_temperature_c");
        require("osc_drift_hz_per_c");
        require("osc_pushing_hz_per_v");
        require("pfd_reset_delay_s");
        require("cp_current_factor");
        require("cp_mismatch");
        require("cal_tap_0_v");
        require("cal_tap_1_v");
        require("cal_tap_2_v");
        require("cal_resistance_ohm");
        require("filter_r_ohm");
        require("filter_c1_f");
        require("filter_c2_f");
        require("avdd_v");
        require("ldo_vreg_v");
        require("ldo_rejection_db");
        require("ripple_amplitude_v");
        require("ripple_frequency_hz");
    endfunction

    // OPTIONAL NAMES
    // The compensated drift of each band, from the oscillator bench's drift in every band. The
    // sixteen come together or not at all.
    function automatic string band_drift_name(input int band);
        return $sformatf("osc_drift_hz_per_c_%0d", band);
    endfunction

    function automatic bit is_optional(input string name);
        for (int band = 0; band < BANDS; band++)
            if (name == band_drift_name(band))
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int find(input string name);
        for (int index = 0; index < count; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic bit is_required(input string name);
        for (int index = 0; index < required_count; index++)
            if (required[index] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // FILE READER
    // Every line is a name and a number, or blank, or a comment from '#'. A line of any other form,
    // an unknown or repeated name and a missing name all stop the run.
    task automatic load();
        string path, line, name, text, rest, first, other;
        int    file, fields, number;
        real   value;

        if (loaded)
            return;
        list_required();
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sigtide_model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sigtide_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    line = line.substr(0, index - 1);
                    break;
                end
            name = "";
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "sigtide_model: %s line %0d is not 'name value': %s", path, number, line);
            if ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value > 1e300 || value < -1e300)
                $fatal(1, "sigtide_model: %s line %0d has no number for %s: %s", path, number, name, text);
            if (!is_required(name) && !is_optional(name))
                $fatal(1, "sigtide_model: %s line %0d has an unknown name %s", path, number, name);
            if (find(name) >= 0)
                $fatal(1, "sigtide_model: %s line %0d repeats %s", path, number, name);
            names[count]  = name;
            values[count] = value;
            count++;
        end
        $fclose(file);

        for (int index = 0; index < required_count; index++)
            if (find(required[index]) < 0)
                $fatal(1, "sigtide_model: %s has no %s", path, required[index]);
        first = band_drift_name(0);
        for (int band = 1; band < BANDS; band++) begin
            other = band_drift_name(band);
            if (find(first) >= 0 && find(other) < 0)
                $fatal(1, "sigtide_model: %s has %s but not %s", path, first, other);
            if (find(other) >= 0 && find(first) < 0)
                $fatal(1, "sigtide_model: %s has %s but not %s", path, other, first);
        end
        loaded = 1'b1;
    endtask

    function automatic bit has(input string name);
        return loaded && find(name) >= 0;
    endfunction

    function automatic real get(input string name);
        int index;
        index = find(name);
        if (!loaded || index < 0)
            $fatal(1, "sigtide_model: parameter %s was not loaded", name);
        return values[index];
    endfunction

endpackage


module sigtide_model #(
    parameter real LOCK_TIME_S    = 40e-6,   // from the loop closing to the lock flag
    parameter real LOCK_ERROR_PPM = 2000.0,  // divided against reference frequency while locked
    parameter int  ERROR_CYCLES   = 64       // divided cycles in that comparison
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        lock,
    output logic        lol,
    input  real         temperature_c
);

    logic       div_clk, osc_clk;
    logic [3:0] band, p;
    logic [4:0] icp_trim;
    logic [1:0] vtc_trim;
    logic       cal_en, pfd_en, cp_en, ldo_en, vco_en;
    logic [1:0] cal_sel;
    logic       up, dn;
    int         modulus;         // 16 + p of the divided cycle in progress
    real        vctrl, c1_v;      // control node and top plate of C1 (V)
    real        pump_a;
    real        avdd, vreg;
    real        frequency_hz;     // oscillator frequency of the current cycle
    real        ratio_mean;       // mean modulus over the last ERROR_CYCLES divided cycles
    real        divided_error_ppm;
    logic [23:0] fraction;        // what the modulator runs at, the triangle when spreading
    real        ratio;            // integer part plus that fraction

    // LOGIC
    sigtide_logic logic_core (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .div_clk  (div_clk),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .lock     (lock),
        .lol      (lol),
        .band     (band),
        .p        (p),
        .icp_trim (icp_trim),
        .vtc_trim (vtc_trim),
        .cal_en   (cal_en),
        .cal_sel  (cal_sel),
        .pfd_en   (pfd_en),
        .cp_en    (cp_en),
        .ldo_en   (ldo_en),
        .vco_en   (vco_en)
    );

    // Read from inside the logic for testbenches, so these names follow divider control's own.
    assign fraction = logic_core.divctl.mash.fraction;
    always @(fraction, logic_core.divctl.integer_part)
        ratio = logic_core.divctl.integer_part + fraction / 16777216.0;

    // ANALOG BLOCKS
    sigtide_model_supply supply (
        .ldo_en (ldo_en),
        .avdd   (avdd),
        .vreg   (vreg)
    );

    sigtide_model_oscillator oscillator (
        .enable        (vco_en && ldo_en),
        .band          (band),
        .vtc_trim      (vtc_trim),
        .vctrl         (vctrl),
        .vreg          (vreg),
        .temperature_c (temperature_c),
        .clk           (osc_clk),
        .frequency_hz  (frequency_hz)
    );

    sigtide_model_mmd mmd (
        .clk     (osc_clk),
        .p       (p),
        .div_clk (div_clk),
        .modulus (modulus)
    );

    sigtide_model_pfd_cp pfd_cp (
        .ref_clk   (ref_clk),
        .div_clk   (div_clk),
        .pfd_en    (pfd_en),
        .cp_en     (cp_en),
        .cal_en    (cal_en),
        .icp_trim  (icp_trim),
        .up        (up),
        .dn        (dn),
        .current_a (pump_a)
    );

    sigtide_model_filter filter (
        .current_a (pump_a),
        .cal_en    (cal_en),
        .cal_sel   (cal_sel),
        .sample    (osc_clk),
        .vctrl     (vctrl),
        .c1_v      (c1_v)
    );

    // ASSERTIONS
    // Counted and printed, so one run reports every kind of failure it meets.
    int  ratio_failures = 0, vctrl_failures = 0, lock_time_failures = 0, false_lock_failures = 0;
    int  assertion_failures;
    wire loop_closed = pfd_en && cp_en && !cal_en;
    real closed_at_ps = -1.0;
    bit  lock_late_reported = 1'b0;

    assign assertion_failures = ratio_failures + vctrl_failures + lock_time_failures + false_lock_failures;

    always @(posedge div_clk)
        if (loop_closed)
            assert (modulus >= 24 && modulus <= 31)
            else begin
                ratio_failures++;
                $display("ASSERTION %.3f us: modulus %0d outside 24..31 with the loop closed",
                         $realtime * 1e-6, modulus);
            end

    always @(posedge ref_clk)
        if (lock === 1'b1)
            assert (vctrl >= 0.40 && vctrl <= 1.20)
            else begin
                vctrl_failures++;
                $display("ASSERTION %.3f us: vctrl %.4f V outside 0.40..1.20 V in lock", $realtime * 1e-6, vctrl);
            end

    // Lock time, from the loop closing
    always @(posedge loop_closed) begin
        closed_at_ps = $realtime;
        lock_late_reported = 1'b0;
    end
    always @(negedge loop_closed)
        closed_at_ps = -1.0;

    always @(posedge ref_clk)
        if (closed_at_ps >= 0 && lock !== 1'b1 && !lock_late_reported
                && $realtime - closed_at_ps > LOCK_TIME_S * 1e12) begin
            assert (0)
            else begin
                lock_time_failures++;
                $display("ASSERTION %.3f us: no lock %.1f us after the loop closed",
                         $realtime * 1e-6, LOCK_TIME_S * 1e6);
            end
            lock_late_reported = 1'b1;
        end

    // Divided against reference frequency over the last ERROR_CYCLES divided cycles
    // Edge times and moduli are kept in rings with a running sum, so a divided edge costs the same
    // whatever ERROR_CYCLES is.
    real div_times[ERROR_CYCLES + 1];   // ring, newest at div_newest
    int  moduli[ERROR_CYCLES];          // ring, oldest at moduli_oldest
    int  div_newest = ERROR_CYCLES, moduli_oldest = 0, moduli_sum = 0;
    int  div_seen = 0, ref_seen = 0;
    real ref_first_ps, ref_last_ps;

    always @(posedge ref_clk) begin
        if (ref_seen == 0)
            ref_first_ps = $realtime;
        ref_last_ps = $realtime;
        ref_seen++;
    end

    always @(posedge div_clk) begin
        int div_oldest;
        div_newest = div_newest == ERROR_CYCLES ? 0 : div_newest + 1;
        div_oldest = div_newest == ERROR_CYCLES ? 0 : div_newest + 1;
        div_times[div_newest] = $realtime;
        moduli_sum += modulus - moduli[moduli_oldest];
        moduli[moduli_oldest] = modulus;
        moduli_oldest = moduli_oldest == ERROR_CYCLES - 1 ? 0 : moduli_oldest + 1;
        div_seen++;
        if (div_seen > ERROR_CYCLES && ref_seen > 2) begin
            ratio_mean = real'(moduli_sum) / ERROR_CYCLES;
            divided_error_ppm = ((ref_last_ps - ref_first_ps) / (ref_seen - 1)
                                 / ((div_times[div_newest] - div_times[div_oldest]) / ERROR_CYCLES) - 1.0) * 1e6;
            if (lock === 1'b1)
                assert (divided_error_ppm < LOCK_ERROR_PPM && divided_error_ppm > -LOCK_ERROR_PPM)
                else begin
                    false_lock_failures++;
                    $display("ASSERTION %.3f us: lock with the output %.0f ppm off its target", $realtime * 1e-6,
                             divided_error_ppm);
                end
        end
    end

    final
        $display("sigtide_model: %0d assertion failures (modulus %0d, vctrl %0d, lock time %0d, false lock %0d)",
                 assertion_failures, ratio_failures, vctrl_failures, lock_time_failures, false_lock_failures);

endmodule
