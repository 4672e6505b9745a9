// Frequency step of the oscillator for a slope code change of vtc, read from its own edges.
`timescale 1ps / 1fs

module model_vtc_tb;

    logic       enable = 1'b0;
    logic [3:0] band = 4'd7;
    logic [1:0] vtc_trim = 2'd1;
    real        vctrl = 0.8, vreg = 1.45, temperature_c = 27.0;
    logic       clk;
    real        frequency_hz;
    real        first_ps;

    sigtide_model_oscillator oscillator (
        .enable        (enable),
        .band          (band),
        .vtc_trim      (vtc_trim),
        .vctrl         (vctrl),
        .vreg          (vreg),
        .temperature_c (temperature_c),
        .clk           (clk),
        .frequency_hz  (frequency_hz)
    );

    // One line for each reading: band, code, temperature, microseconds since the code was set, frequency.
    // The oscillator is off while it waits, so only the filter runs.
    task automatic reading(input int code, input real degrees, input int wait_us);
        enable = 1'b0;
        band = code;
        temperature_c = degrees;
        #(wait_us * 1e6);
        enable = 1'b1;
        repeat (3) @(posedge clk);
        first_ps = $realtime;
        repeat (100) @(posedge clk);
        $display("VTC %0d %0d %.1f %0d %.9e", band, vtc_trim, temperature_c, wait_us,
                 100.0 / (($realtime - first_ps) * 1e-12));
    endtask

    real degrees_list[3] = '{-40.0, 27.0, 125.0};

    initial begin
        #(300e6);
        foreach (degrees_list[index]) begin
            // settled at code 1, then code 2, then the step to 3 read at 0, 23 and 300 us
            vtc_trim = 2'd1;
            reading(7, degrees_list[index], 300);
            reading(6, degrees_list[index], 0);
            vtc_trim = 2'd2;
            reading(7, degrees_list[index], 300);
            reading(6, degrees_list[index], 0);
            vtc_trim = 2'd3;
            reading(7, degrees_list[index], 0);
            reading(7, degrees_list[index], 23);
            reading(7, degrees_list[index], 300);
        end
        $display("DONE");
        $finish;
    end

endmodule
