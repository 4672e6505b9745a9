// LC oscillator with large-swing MOS varactors, period by two-ellipse interpolation.
`timescale 1ps / 1fs

module sigtide_model_oscillator (
    input  logic       enable,
    input  logic [3:0] band,
    input  logic [1:0] vtc_trim,
    input  real        vctrl,
    input  real        vreg,
    input  real        temperature_c,
    output logic       clk,
    output real        frequency_hz
);

    import sigtide_model_pkg::*;

    localparam real PI = 3.14159265358979323846;

    real inductance_h, c_var_min_f, c_var_max_f;
    real c_fixed_f[BANDS], amplitude_v[BANDS], centre_v[BANDS];
    real temperature_fit_c, drift_hz_per_c, pushing_hz_per_v, vreg_nominal_v;
    real band_drift_hz_per_c[BANDS];   // the band's own drift where the file has it, else drift_hz_per_c
    bit  drift_by_band;
    bit  ready = 1'b0;

    // VTC AND THE COMPENSATION PAIR
    // From the compensation pair sizing runs at tt, with the schematic bias and the extracted pair.
    // vtc is 0.596 V at 27 C for every slope code and rises 4.55 mV/K times the code's ratio, and
    // the pair moves the frequency 50 MHz/V. Each band's fitted drift was taken at its code in the
    // measured table, so only the difference from that code moves the frequency.
    localparam real VTC_PIVOT_V       = 0.596;
    localparam real VTC_PIVOT_C       = 27.0;
    localparam real VTC_SLOPE_V_PER_C = 4.55e-3;   // code 1
    localparam real VTC_HZ_PER_V      = 50e6;
    localparam real VTC_TAU_PS        = 23e6;      // output filter pole near 7 kHz
    localparam real VTC_STEP_PS       = 10e3;

    // slope ratio of a code, 0.85 to 1.30
    function automatic real ratio_of(input logic [1:0] code);
        return 0.85 + 0.15 * code;
    endfunction

    // code of a band in the measured table
    function automatic logic [1:0] fit_code(input int code);
        return code < 7 ? 2'd1 : 2'd2;
    endfunction

    function automatic real vtc_v(input real ratio, input real degrees);
        return VTC_PIVOT_V + ratio * VTC_SLOPE_V_PER_C * (degrees - VTC_PIVOT_C);
    endfunction

    function automatic real vtc_offset_hz(input int code, input real ratio, input real degrees);
        return VTC_HZ_PER_V * (vtc_v(ratio, degrees) - vtc_v(ratio_of(fit_code(code)), degrees));
    endfunction

    // The temperature benches warm the part far faster than it can, so the filter acts on the
    // slope ratio rather than on vtc itself. At a fixed temperature the two are the same. The
    // offset is taken at each filter step, not each cycle, to keep the cycle loop short.
    real vtc_ratio = 1.0;
    real vtc_now_hz = 0.0;

    always begin
        #(VTC_STEP_PS);
        if (!$isunknown(vtc_trim))
            vtc_ratio += (ratio_of(vtc_trim) - vtc_ratio) * VTC_STEP_PS / VTC_TAU_PS;
        if (!$isunknown(band))
            vtc_now_hz = vtc_offset_hz(band, vtc_ratio, temperature_c);
    end

    always @(band, temperature_c)
        if (!$isunknown(band))
            vtc_now_hz = vtc_offset_hz(band, vtc_ratio, temperature_c);

    initial begin
        load();
        inductance_h      = get("osc_inductance_h");
        c_var_min_f       = get("osc_c_var_min_f");
        c_var_max_f       = get("osc_c_var_max_f");
        for (int index = 0; index < BANDS; index++) begin
            c_fixed_f[index]   = get($sformatf("osc_c_fixed_f_%0d", index));
            amplitude_v[index] = get($sformatf("osc_amplitude_v_%0d", index));
            centre_v[index]    = get($sformatf("osc_centre_v_%0d", index));
        end
        temperature_fit_c = get("osc_temperature_c");
        drift_hz_per_c    = get("osc_drift_hz_per_c");
        drift_by_band     = has(band_drift_name(0));
        for (int index = 0; index < BANDS; index++)
            band_drift_hz_per_c[index] = drift_by_band ? get(band_drift_name(index)) : drift_hz_per_c;
        pushing_hz_per_v  = get("osc_pushing_hz_per_v");
        vreg_nominal_v    = get("ldo_vreg_v");
        if (inductance_h <= 0 || c_var_min_f <= 0 || c_var_max_f <= c_var_min_f)
            $fatal(1, "sigtide_model_oscillator: needs L > 0 and 0 < Cmin < Cmax");
        ready = 1'b1;
    end

    // TWO-ELLIPSE PERIOD
    // Tuning characteristic of an LC oscillator with large-swing MOS varactors, Chinese Journal of
    // Semiconductors, vol. 26, section 3. The tank capacitance is c_high while the swing is above the
    // effective control voltage and c_low below it. Each side is a sinusoid (7), an ellipse in the
    // (v, i) plane, and voltage and current are continuous where they meet. The ellipse that holds the swing's
    // centre keeps the amplitude it has alone, a_min with c_high and a_max with c_low. With
    // d = vctrl - centre:
    //   T_max = 2 pi sqrt(L c_high),  T_min = 2 pi sqrt(L c_low)                    (8), (9)
    //   a_max / a_min = sqrt(c_high / c_low)                                        (10)
    //   d <= -a_min:       T = T_max
    //   -a_min < d <= 0:   a_low^2 = d^2 + (c_high / c_low) (a_min^2 - d^2)           (11)
    //                      T = T_max / 2 + (T_max / pi) asin(-d / a_min)
    //                        + T_min / 2 - (T_min / pi) asin(-d / a_low)            (12)
    //   0 < d < a_max:     a_high^2 = d^2 + (c_low / c_high) (a_max^2 - d^2)          (13)
    //                      T = T_min / 2 + (T_min / pi) asin(d / a_max)
    //                        + T_max / 2 - (T_max / pi) asin(d / a_high)            (14)
    //   d >= a_max:        T = T_min
    function automatic real period_s(input real l_h, input real c_high, input real c_low,
                                     input real a_min, input real d);
        real t_max, t_min, a_max, a_low, a_high;
        t_max = 2.0 * PI * $sqrt(l_h * c_high);
        t_min = 2.0 * PI * $sqrt(l_h * c_low);
        a_max = a_min * $sqrt(c_high / c_low);
        if (d <= -a_min)
            return t_max;
        if (d >= a_max)
            return t_min;
        if (d <= 0.0) begin
            a_low = $sqrt(d * d + c_high / c_low * (a_min * a_min - d * d));
            return t_max / 2.0 + t_max / PI * $asin(-d / a_min) + t_min / 2.0 - t_min / PI * $asin(-d / a_low);
        end
        a_high = $sqrt(d * d + c_low / c_high * (a_max * a_max - d * d));
        return t_min / 2.0 + t_min / PI * $asin(d / a_max) + t_max / 2.0 - t_max / PI * $asin(d / a_high);
    endfunction

    // PER-BAND TERMS
    // The parts of the period that depend on the band alone, taken once when the parameters are
    // loaded. The cycle loop evaluates the same expressions as period_s from them.
    real t_max_s[BANDS], t_min_s[BANDS], a_max_v[BANDS], high_over_low[BANDS], low_over_high[BANDS];
    bit  tables_ready = 1'b0;

    initial begin
        real c_high, c_low;
        wait (ready);
        for (int index = 0; index < BANDS; index++) begin
            c_high = c_fixed_f[index] + c_var_max_f;
            c_low  = c_fixed_f[index] + c_var_min_f;
            t_max_s[index]       = 2.0 * PI * $sqrt(inductance_h * c_high);
            t_min_s[index]       = 2.0 * PI * $sqrt(inductance_h * c_low);
            a_max_v[index]       = amplitude_v[index] * $sqrt(c_high / c_low);
            high_over_low[index] = c_high / c_low;
            low_over_high[index] = c_low / c_high;
        end
        tables_ready = 1'b1;
    end

    // CLOCK
    // Each cycle takes its period from the inputs at its start. Edges are placed against the summed
    // cycle times, so the 1 fs rounding of each delay never accumulates into phase. The tank's
    // frequency is kept until the band or vctrl moves.
    // The cycle is written out in the loop and its values are words of one array, because vvp
    // reads an array word directly but a real variable through a VPI call that costs about eight
    // times as much, and a function call more than the arithmetic it holds.
    localparam int VCTRL = 0, TANK_VCTRL = 1, TANK_HZ = 2, D = 3, D_SQUARED = 4, TANK_S = 5,
                   FREQUENCY_HZ = 6, HALF_PS = 7, NEXT_PS = 8, CENTRE_V = 9, A_MIN = 10, A_MAX = 11,
                   T_MAX = 12, T_MIN = 13, HIGH_OVER_LOW = 14, LOW_OVER_HIGH = 15, DRIFT_HZ_PER_C = 16,
                   TEMPERATURE_FIT_C = 17, PUSHING_HZ_PER_V = 18, VREG_NOMINAL_V = 19, CYCLE_VALUES = 20;
    real cycle[CYCLE_VALUES];
    int  tank_band;

    initial begin
        clk = 1'b0;
        frequency_hz = 0.0;
    end

    always begin
        wait (tables_ready && enable === 1'b1);
        cycle[TEMPERATURE_FIT_C] = temperature_fit_c;
        cycle[PUSHING_HZ_PER_V]  = pushing_hz_per_v;
        cycle[VREG_NOMINAL_V]    = vreg_nominal_v;
        tank_band = -1;
        cycle[NEXT_PS] = $realtime;
        while (enable === 1'b1) begin
            cycle[VCTRL] = vctrl;
            if (int'(band) != tank_band || cycle[VCTRL] != cycle[TANK_VCTRL]) begin
                // an unknown band reads as 0, as an int does
                if (int'(band) != tank_band) begin
                    tank_band = band;
                    cycle[CENTRE_V]       = centre_v[tank_band];
                    cycle[A_MIN]          = amplitude_v[tank_band];
                    cycle[A_MAX]          = a_max_v[tank_band];
                    cycle[T_MAX]          = t_max_s[tank_band];
                    cycle[T_MIN]          = t_min_s[tank_band];
                    cycle[HIGH_OVER_LOW]  = high_over_low[tank_band];
                    cycle[LOW_OVER_HIGH]  = low_over_high[tank_band];
                    cycle[DRIFT_HZ_PER_C] = band_drift_hz_per_c[tank_band];
                end
                cycle[TANK_VCTRL] = cycle[VCTRL];
                cycle[D] = cycle[TANK_VCTRL] - cycle[CENTRE_V];
                if (cycle[D] <= -cycle[A_MIN])
                    cycle[TANK_S] = cycle[T_MAX];
                else if (cycle[D] >= cycle[A_MAX])
                    cycle[TANK_S] = cycle[T_MIN];
                else if (cycle[D] <= 0.0) begin
                    cycle[D_SQUARED] = cycle[D] * cycle[D];
                    cycle[TANK_S] = cycle[T_MAX] / 2.0 + cycle[T_MAX] / PI * $asin(-cycle[D] / cycle[A_MIN])
                                  + cycle[T_MIN] / 2.0
                                  - cycle[T_MIN] / PI * $asin(-cycle[D] / $sqrt(cycle[D_SQUARED] + cycle[HIGH_OVER_LOW]
                                                                * (cycle[A_MIN] * cycle[A_MIN] - cycle[D_SQUARED])));
                end else begin
                    cycle[D_SQUARED] = cycle[D] * cycle[D];
                    cycle[TANK_S] = cycle[T_MIN] / 2.0 + cycle[T_MIN] / PI * $asin(cycle[D] / cycle[A_MAX])
                                  + cycle[T_MAX] / 2.0
                                  - cycle[T_MAX] / PI * $asin(cycle[D] / $sqrt(cycle[D_SQUARED] + cycle[LOW_OVER_HIGH]
                                                                * (cycle[A_MAX] * cycle[A_MAX] - cycle[D_SQUARED])));
                end
                cycle[TANK_HZ] = 1.0 / cycle[TANK_S];
            end
            cycle[FREQUENCY_HZ] = cycle[TANK_HZ] + cycle[DRIFT_HZ_PER_C] * (temperature_c - cycle[TEMPERATURE_FIT_C])
                                + vtc_now_hz
                                + cycle[PUSHING_HZ_PER_V] * (vreg - cycle[VREG_NOMINAL_V]);
            if (!(cycle[FREQUENCY_HZ] > 1e6))
                $fatal(1, "sigtide_model_oscillator: frequency %g Hz in band %0d at vctrl %g V",
                       cycle[FREQUENCY_HZ], band, vctrl);
            frequency_hz = cycle[FREQUENCY_HZ];
            clk = 1'b0;
            cycle[HALF_PS] = 0.5e12 / cycle[FREQUENCY_HZ];
            cycle[NEXT_PS] += cycle[HALF_PS];
            #(cycle[NEXT_PS] - $realtime) clk = 1'b1;
            cycle[NEXT_PS] += cycle[HALF_PS];
            #(cycle[NEXT_PS] - $realtime);
        end
        clk = 1'b0;
        frequency_hz = 0.0;
    end

endmodule
