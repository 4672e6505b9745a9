// Loop filter (R in series with C1, C2 across both) with the calibration taps, solved exactly.
`timescale 1ps / 1fs

module sigtide_model_filter (
    input  real        current_a,   // pump current into vctrl
    input  logic       cal_en,
    input  logic [1:0] cal_sel,
    input  logic       sample,      // refreshes the outputs, the oscillator clock in the model
    output real        vctrl,
    output real        c1_v         // top plate of C1
);

    import sigtide_model_pkg::*;

    real r_ohm, c1_f, c2_f, tap_v[3], tap_ohm, rail_v;

    // STATE
    // Inputs as applied since last_ps, so that an input change is first integrated at its old value
    real last_ps, applied_a, applied_tap_v;
    bit  applied_cal;

    initial begin
        load();
        r_ohm    = get("filter_r_ohm");
        c1_f     = get("filter_c1_f");
        c2_f     = get("filter_c2_f");
        tap_v[0] = get("cal_tap_0_v");
        tap_v[1] = get("cal_tap_1_v");
        tap_v[2] = get("cal_tap_2_v");
        tap_ohm  = get("cal_resistance_ohm");
        rail_v   = get("avdd_v");
        if (r_ohm <= 0 || c1_f <= 0 || c2_f <= 0 || tap_ohm <= 0)
            $fatal(1, "sigtide_model_filter: R, C1, C2 and the tap resistance must be positive");
        vctrl = 0.0;
        c1_v = 0.0;
        last_ps = 0.0;
        applied_a = 0.0;
        applied_cal = 1'b0;
        applied_tap_v = 0.0;
    end

    // EXACT STEP
    // With a constant pump current I the charge on C1 + C2 rises linearly, and the difference
    // d = vctrl - c1_v relaxes to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2). With a tap of
    // conductance gt on vctrl the two nodes follow x' = A x + b, solved by Sylvester's formula
    // exp(A t) = ((l1 exp(l2 t) - l2 exp(l1 t)) I + (exp(l1 t) - exp(l2 t)) A) / (l1 - l2).
    task automatic advance(input real now_ps);
        real t, c_sum, mean_v, d, d_end, tau;
        real g, gt, a11, a12, a21, a22, half_trace, root, l1, l2, e1, e2, k0, k1, x_end, u2, u1;
        t = (now_ps - last_ps) * 1e-12;
        last_ps = now_ps;
        if (t <= 0.0)
            return;
        if (!applied_cal) begin
            c_sum  = c1_f + c2_f;
            tau    = r_ohm * c1_f * c2_f / c_sum;
            mean_v = (c1_f * c1_v + c2_f * vctrl) / c_sum + applied_a * t / c_sum;
            d_end  = applied_a * r_ohm * c1_f / c_sum;
            d      = d_end + (vctrl - c1_v - d_end) * $exp(-t / tau);
            vctrl  = mean_v + c1_f / c_sum * d;
            c1_v   = mean_v - c2_f / c_sum * d;
        end else begin
            g  = 1.0 / r_ohm;
            gt = 1.0 / tap_ohm;
            a11 = -(g + gt) / c2_f;
            a12 = g / c2_f;
            a21 = g / c1_f;
            a22 = -g / c1_f;
            half_trace = (a11 + a22) / 2.0;
            root = $sqrt(half_trace * half_trace - (a11 * a22 - a12 * a21));
            l1 = half_trace + root;
            l2 = half_trace - root;
            e1 = $exp(l1 * t);
            e2 = $exp(l2 * t);
            k0 = (l1 * e2 - l2 * e1) / (l1 - l2);
            k1 = (e1 - e2) / (l1 - l2);
            x_end = applied_tap_v + applied_a / gt;
            u2 = vctrl - x_end;
            u1 = c1_v - x_end;
            vctrl = x_end + k0 * u2 + k1 * (a11 * u2 + a12 * u1);
            c1_v  = x_end + k0 * u1 + k1 * (a21 * u2 + a22 * u1);
        end

        // The pump cannot drive its output past either rail.
        if (vctrl < 0.0)
            vctrl = 0.0;
        else if (vctrl > rail_v)
            vctrl = rail_v;
    endtask

    task automatic apply_inputs();
        applied_a     = current_a;
        applied_cal   = cal_en === 1'b1;
        applied_tap_v = cal_sel <= 2'd2 ? tap_v[cal_sel] : tap_v[2];
    endtask

    always @(current_a, cal_en, cal_sel) begin
        advance($realtime);
        apply_inputs();
    end

    always @(posedge sample)
        advance($realtime);

    // Start both nodes at one voltage, as a preset does
    task automatic preset(input real volts);
        advance($realtime);
        vctrl = volts;
        c1_v = volts;
    endtask

endmodule
