// Loop core of the model from a preset vctrl, started as the loop bench's settling run.
`timescale 1ps / 1fs

module step_oscillator (
    input  real  vctrl,
    output logic clk
);

    // Piecewise-linear f(vctrl) through three calibration points, extended past both ends
    real volts[3], hertz[3];
    real next_ps, frequency_hz;
    bit  ready = 1'b0;

    function automatic real frequency_now();
        if (vctrl < volts[1])
            return hertz[0] + (vctrl - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0]);
        return hertz[1] + (vctrl - volts[1]) * (hertz[2] - hertz[1]) / (volts[2] - volts[1]);
    endfunction

    initial begin
        real volt, hert;
        clk = 1'b0;
        for (int index = 0; index < 3; index++) begin
            if (!$value$plusargs($sformatf("v%0d=%%f", index), volt)
                    || !$value$plusargs($sformatf("f%0d=%%f", index), hert))
                $fatal(1, "step_tb: calibration point %0d needs +v%0d= and +f%0d=", index, index, index);
            volts[index] = volt;
            hertz[index] = hert;
        end
        if (!(volts[0] < volts[1] && volts[1] < volts[2]))
            $fatal(1, "step_tb: calibration points must rise in vctrl");
        ready = 1'b1;
    end

    always begin
        wait (ready);
        next_ps = $realtime;
        forever begin
            frequency_hz = frequency_now();
            if (!(frequency_hz > 1e6))
                $fatal(1, "step_tb: frequency %g Hz at vctrl %g V", frequency_hz, vctrl);
            clk = 1'b0;
            next_ps += 0.5e12 / frequency_hz;
            #(next_ps - $realtime) clk = 1'b1;
            next_ps += 0.5e12 / frequency_hz;
            #(next_ps - $realtime);
        end
    end

endmodule


module step_tb;

    localparam real RESET_RELEASE_PS = 5000.0;
    localparam real REFERENCE_PS     = 10000.0;
    localparam real REFERENCE_HIGH_PS = 5000.0;

    logic       ref_clk = 1'b0, div_clk, osc_clk, rst_n, pfd_en = 1'b0;
    logic [3:0] p;
    logic [4:0] icp_trim;
    logic       up, dn;
    int         modulus;
    real        pump_a, vctrl, c1_v;
    real        preset_v, start_ps, stop_ps, step_ps, lead_ps;
    string      out_path;
    int         out;

    // LOOP CORE
    step_oscillator oscillator (
        .vctrl (vctrl),
        .clk   (osc_clk)
    );

    // The first divided edge comes half a cycle in, after the reset release, as in the settling run.
    // The modulator's sequence then meets the first reference edge at the same cycle, which a
    // comparison sample by sample needs.
    sigtide_model_mmd #(.FIRST_EDGES(15)) mmd (
        .clk     (osc_clk),
        .p       (p),
        .div_clk (div_clk),
        .modulus (modulus)
    );

    sigtide_loop_cosim divider_control (
        .in  ({rst_n, div_clk}),
        .out (p)
    );

    sigtide_model_pfd_cp pfd_cp (
        .ref_clk   (ref_clk),
        .div_clk   (div_clk),
        .pfd_en    (pfd_en),
        .cp_en     (1'b1),
        .cal_en    (1'b0),
        .icp_trim  (icp_trim),
        .up        (up),
        .dn        (dn),
        .current_a (pump_a)
    );

    sigtide_model_filter filter (
        .current_a (pump_a),
        .cal_en    (1'b0),
        .cal_sel   (2'd1),
        .sample    (osc_clk),
        .vctrl     (vctrl),
        .c1_v      (c1_v)
    );

    // SETTINGS
    initial begin
        if (!$value$plusargs("vctrl=%f", preset_v) || !$value$plusargs("start_s=%f", start_ps)
                || !$value$plusargs("stop_s=%f", stop_ps) || !$value$plusargs("step_s=%f", step_ps)
                || !$value$plusargs("lead_s=%f", lead_ps) || !$value$plusargs("trim=%d", icp_trim)
                || !$value$plusargs("out=%s", out_path))
            $fatal(1, "step_tb: needs +vctrl= +start_s= +stop_s= +step_s= +lead_s= +trim= +out=");
        start_ps *= 1e12;
        stop_ps *= 1e12;
        step_ps *= 1e12;
        lead_ps *= 1e12;
        if (!(step_ps > 0 && stop_ps > start_ps && start_ps > RESET_RELEASE_PS))
            $fatal(1, "step_tb: needs 0 < step, and reset release < start < stop");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "step_tb: cannot write %s", out_path);
        #1 filter.preset(preset_v);
    end

    // RESET AND LOOP START
    // The reference stays low until the first divided edge after the detector is enabled, and its
    // first edge comes lead_s after that divided edge, so the divider starts ahead.
    // rst_n is set at time 0 rather than declared low, so its asynchronous reset sees an edge.
    initial begin
        rst_n = 1'b0;
        #(RESET_RELEASE_PS) rst_n = 1'b1;
        #(start_ps - $realtime) pfd_en = 1'b1;
        #200;
        @(posedge div_clk);
        #(lead_ps);
        forever begin
            ref_clk = 1'b1;
            #(REFERENCE_HIGH_PS) ref_clk = 1'b0;
            #(REFERENCE_PS - REFERENCE_HIGH_PS);
        end
    end

    // WAVE
    initial begin
        #2;
        $fdisplay(out, "time vctrl");
        for (longint index = 0; index * step_ps <= stop_ps + 0.5; index++) begin
            if (index > 0)
                #(index * step_ps - $realtime);
            filter.advance($realtime);
            $fdisplay(out, "%.6e %.9f", index * step_ps * 1e-12, vctrl);
        end
        $fclose(out);
        $display("step_tb: done at %.4f us", $realtime * 1e-6);
        $finish;
    end

endmodule
