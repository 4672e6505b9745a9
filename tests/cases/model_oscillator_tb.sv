// Oscillator frequency against vctrl, band, vreg and temperature, read from its own edges.
`timescale 1ps / 1fs

module model_oscillator_tb;

    logic       enable = 1'b0;
    logic [3:0] band = 4'd0;
    real        vctrl = 0.8, vreg = 1.45, temperature_c = 27.0;
    logic       clk;
    real        frequency_hz;
    string      points_path;
    int         points, fields, cycles;
    int         code;
    real        volts, supply, degrees, first_ps, last_ps;

    sigtide_model_oscillator oscillator (
        .enable        (enable),
        .band          (band),
        .vtc_trim      (2'd1),
        .vctrl         (vctrl),
        .vreg          (vreg),
        .temperature_c (temperature_c),
        .clk           (clk),
        .frequency_hz  (frequency_hz)
    );

    // Each line of +points=FILE is band, vctrl, vreg and temperature; one line out for each.
    initial begin
        if (!$value$plusargs("points=%s", points_path))
            $fatal(1, "no +points=FILE");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "cannot open %s", points_path);
        while (!$feof(points)) begin
            fields = $fscanf(points, "%d %f %f %f\n", code, volts, supply, degrees);
            if (fields != 4)
                break;
            band = code;
            vctrl = volts;
            vreg = supply;
            temperature_c = degrees;
            enable = 1'b1;
            repeat (3) @(posedge clk);
            first_ps = $realtime;
            repeat (100) @(posedge clk);
            last_ps = $realtime;
            $display("POINT %0d %.6f %.6f %.3f %.9e", code, volts, supply, degrees, 100.0 / ((last_ps - first_ps) * 1e-12));
            enable = 1'b0;
            #1000;
        end
        $display("DONE");
        $finish;
    end

endmodule
