// Cold start of the model with the spread on, recording the oscillator phase at each reference edge.
`timescale 1ps / 1fs

module spread_tb;

    localparam logic [5:0]  CTRL      = 6'h00;
    localparam logic [5:0]  STATUS    = 6'h04;
    localparam logic [5:0]  BIAS_WAIT = 6'h10;
    localparam logic [31:0] START     = 32'h7;   // enable, auto_cal, spread_en
    localparam int          TRIANGLE_DIVIDED = 3200;
    localparam int          CAL_CYCLES = 90000;

    `include "model_bus.svh"


    // OSCILLATOR PHASE
    // A cycle of the model's oscillator starts on its falling edge with the frequency it then
    // holds, so the phase at any time is the cycles started plus the elapsed part of the present one.
    int  osc_cycles = 0;
    real cycle_start_ps = 0.0, cycle_hz = 0.0;
    bit  tracking = 1'b0;

    always begin
        wait (tracking);
        @(negedge dut.osc_clk);
        osc_cycles++;
        cycle_start_ps = $realtime;
        cycle_hz = dut.frequency_hz;
    end

    function automatic real phase_now();
        return osc_cycles + ($realtime - cycle_start_ps) * 1e-12 * cycle_hz;
    endfunction

    // VCTRL RANGE
    // Sampled while lock is asserted, as the model's own assertion is, so that the swing of a
    // recalibration's acquisition is left out.
    bit  watching = 1'b0;
    real vctrl_low = 10.0, vctrl_high = -10.0;
    int  recalibrations = 0;

    always @(ref_clk)
        if (watching && lock === 1'b1) begin
            if (dut.vctrl < vctrl_low)  vctrl_low = dut.vctrl;
            if (dut.vctrl > vctrl_high) vctrl_high = dut.vctrl;
        end
    always @(posedge dut.cal_en) if (watching) recalibrations++;

    // Polls STATUS until cal_done or cal_fail
    task automatic wait_calibration(output logic [31:0] status);
        for (int cycles = 0; cycles < CAL_CYCLES; cycles += 64) begin
            apb_read(STATUS, status);
            if (status[2] || status[3])
                return;
            repeat (61) @(posedge ref_clk);
        end
    endtask

    task automatic wait_spread_start(output bit started);
        int start_fraction;
        start_fraction = dut.fraction;
        started = 1'b0;
        for (int cycles = 0; cycles < 2000; cycles++) begin
            @(posedge dut.div_clk);
            if (dut.fraction != start_fraction) begin
                started = 1'b1;
                return;
            end
        end
    endtask

    // RUN
    int          out, triangles, bias_wait;
    string       path, mode;
    logic [31:0] status;
    real         enabled_ps, locked_ps = -1.0;
    bit          started;

    always @(posedge lock)
        if (locked_ps < 0.0)
            locked_ps = $realtime;

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "spread_tb: no +out=FILE given");
        if (!$value$plusargs("mode=%s", mode))
            mode = "spread";
        if (!$value$plusargs("triangles=%d", triangles))
            triangles = 2;
        if (!$value$plusargs("bias_wait=%d", bias_wait))
            bias_wait = 0;
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "spread_tb: cannot write %s", path);
        #1;
        temperature_c = mode == "cold_hot" ? -40.0 : dut.oscillator.temperature_fit_c;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        if (bias_wait > 0)
            apb_write(BIAS_WAIT, bias_wait);
        apb_read(BIAS_WAIT, status);
        $fdisplay(out, "temperature_c %.2f", temperature_c);
        $fdisplay(out, "bias_wait %0d", status[15:0]);
        apb_write(CTRL, START);
        enabled_ps = $realtime;

        wait_calibration(status);
        $fdisplay(out, "status %0d", status);
        if (!status[2]) begin
            $fdisplay(out, "end calibration failed");
            $fclose(out);
            $finish;
        end
        $fdisplay(out, "lock_time_us %.4f", (locked_ps - enabled_ps) * 1e-6);
        $fdisplay(out, "band %0d", status[19:16]);
        $fdisplay(out, "icp_trim %0d", status[23:20]);

        if (mode == "cold_hot") begin
            // Warmed at 1 C every 0.2 us, then one whole triangle at 125 C
            repeat (200) @(posedge ref_clk);
            watching = 1'b1;
            while (temperature_c < 125.0) begin
                repeat (20) @(posedge ref_clk);
                temperature_c += 1.0;
            end
            if (lock !== 1'b1)
                wait_calibration(status);
            wait_spread_start(started);
            repeat (TRIANGLE_DIVIDED) @(posedge dut.div_clk);
            watching = 1'b0;
            $fdisplay(out, "temperature_end_c %.2f", temperature_c);
            $fdisplay(out, "spread_started %0d", started);
            $fdisplay(out, "recalibrations %0d", recalibrations);
            $fdisplay(out, "vctrl_low_v %.5f", vctrl_low);
            $fdisplay(out, "vctrl_high_v %.5f", vctrl_high);
        end else begin
            wait_spread_start(started);
            $fdisplay(out, "spread_started %0d", started);
            tracking = 1'b1;
            @(posedge dut.osc_clk);
            @(posedge ref_clk);
            $fdisplay(out, "columns cycle time_ps phase fraction lock");
            for (int cycle = 0; cycle <= triangles * TRIANGLE_DIVIDED + 100; cycle++) begin
                $fdisplay(out, "%0d %.3f %.6f %0d %0d", cycle, $realtime, phase_now(), dut.fraction, lock);
                @(posedge ref_clk);
            end
        end
        $fdisplay(out, "model_assertions %0d", dut.assertion_failures);
        $fdisplay(out, "end");
        $fclose(out);
        $finish;
    end

endmodule
