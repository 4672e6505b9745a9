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

    // STEP VALUES
    // The values a step reads are array words, because vvp reads an array word directly but a
    // real variable through a VPI call that costs about eight times as much, and the filter takes
    // a step every oscillator cycle. The terms fixed by R, C1, C2 and the tap are taken once.
    localparam int VCTRL = 0, C1 = 1;
    localparam int T = 0, LAST_PS = 1, RAIL_V = 2, C_SUM = 3, TAU = 4, C1_SHARE = 5, C2_SHARE = 6,
                   CURRENT_A = 7, TAP_S = 8, D_END = 9, X_END = 10, MEAN_V = 11, D = 12, L_GAP = 13, K0 = 14,
                   K1 = 15, STEP_TERMS = 16;
    real node_v[2];          // vctrl and the top plate of C1
    real c_f[2];             // capacitance on each node, C2 and C1
    real a[2][2];            // node equations with a tap, x' = A x + b
    real l[2], e[2], u[2];   // eigenvalues of A, their exponentials over the step, nodes less their end
    real step[STEP_TERMS];   // TAP_S is the conductance of the tap applied, 0 with none

    initial begin
        real g, gt, half_trace, root;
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

        // Without a tap
        c_f[VCTRL]     = c2_f;
        c_f[C1]        = c1_f;
        step[RAIL_V]   = rail_v;
        step[C_SUM]    = c1_f + c2_f;
        step[TAU]      = r_ohm * c1_f * c2_f / step[C_SUM];
        step[C1_SHARE] = c1_f / step[C_SUM];
        step[C2_SHARE] = c2_f / step[C_SUM];

        // With a tap
        g  = 1.0 / r_ohm;
        gt = 1.0 / tap_ohm;
        a[VCTRL][VCTRL] = -(g + gt) / c2_f;
        a[VCTRL][C1]    = g / c2_f;
        a[C1][VCTRL]    = g / c1_f;
        a[C1][C1]       = -g / c1_f;
        half_trace = (a[VCTRL][VCTRL] + a[C1][C1]) / 2.0;
        root = $sqrt(half_trace * half_trace - (a[VCTRL][VCTRL] * a[C1][C1] - a[VCTRL][C1] * a[C1][VCTRL]));
        l[0] = half_trace + root;
        l[1] = half_trace - root;
        step[L_GAP] = l[0] - l[1];

        vctrl = 0.0;
        c1_v = 0.0;
        node_v[VCTRL] = 0.0;
        node_v[C1] = 0.0;
        step[LAST_PS] = 0.0;
        step[CURRENT_A] = 0.0;
        step[TAP_S] = 0.0;
        step[D_END] = 0.0;
        step[X_END] = 0.0;
    end

    // EXACT STEP
    // With a constant pump current I the charge on C1 + C2 rises linearly, and the difference
    // d = vctrl - c1_v relaxes to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2). With a tap of
    // conductance gt on vctrl the two nodes follow x' = A x + b, solved by Sylvester's formula
    // exp(A t) = ((l1 exp(l2 t) - l2 exp(l1 t)) I + (exp(l1 t) - exp(l2 t)) A) / (l1 - l2).
    // The inputs are those applied since the last step, so that an input change is first
    // integrated at its old value.
    task advance(input real now_ps);
        step[T] = (now_ps - step[LAST_PS]) * 1e-12;
        step[LAST_PS] = now_ps;
        if (step[T] <= 0.0)
            return;
        if (step[TAP_S] == 0.0) begin
            step[MEAN_V] = (c_f[C1] * node_v[C1] + c_f[VCTRL] * node_v[VCTRL]) / step[C_SUM]
                         + step[CURRENT_A] * step[T] / step[C_SUM];
            step[D] = step[D_END] + (node_v[VCTRL] - node_v[C1] - step[D_END]) * $exp(-step[T] / step[TAU]);
            node_v[VCTRL] = step[MEAN_V] + step[C1_SHARE] * step[D];
            node_v[C1]    = step[MEAN_V] - step[C2_SHARE] * step[D];
        end else begin
            e[0] = $exp(l[0] * step[T]);
            e[1] = $exp(l[1] * step[T]);
            step[K0] = (l[0] * e[1] - l[1] * e[0]) / step[L_GAP];
            step[K1] = (e[0] - e[1]) / step[L_GAP];
            u[VCTRL] = node_v[VCTRL] - step[X_END];
            u[C1]    = node_v[C1] - step[X_END];
            node_v[VCTRL] = step[X_END] + step[K0] * u[VCTRL] + step[K1] * (a[VCTRL][VCTRL] * u[VCTRL] + a[VCTRL][C1] * u[C1]);
            node_v[C1]    = step[X_END] + step[K0] * u[C1] + step[K1] * (a[C1][VCTRL] * u[VCTRL] + a[C1][C1] * u[C1]);
        end

        // The pump cannot drive its output past either rail.
        if (node_v[VCTRL] < 0.0)
            node_v[VCTRL] = 0.0;
        else if (node_v[VCTRL] > step[RAIL_V])
            node_v[VCTRL] = step[RAIL_V];
        vctrl = node_v[VCTRL];
        c1_v = node_v[C1];
    endtask

    task apply_inputs();
        real applied_tap_v;
        step[CURRENT_A] = current_a;
        step[TAP_S]     = cal_en === 1'b1 ? 1.0 / tap_ohm : 0.0;
        applied_tap_v   = cal_sel <= 2'd2 ? tap_v[cal_sel] : tap_v[2];
        step[D_END]     = step[CURRENT_A] * r_ohm * c1_f / step[C_SUM];
        step[X_END]     = applied_tap_v + step[CURRENT_A] / (1.0 / tap_ohm);
    endtask

    always @(current_a, cal_en, cal_sel) begin
        advance($realtime);
        apply_inputs();
    end

    always @(posedge sample)
        advance($realtime);

    // Start both nodes at one voltage, as a preset does
    task preset(input real volts);
        advance($realtime);
        node_v[VCTRL] = volts;
        node_v[C1] = volts;
        vctrl = volts;
        c1_v = volts;
    endtask

endmodule
