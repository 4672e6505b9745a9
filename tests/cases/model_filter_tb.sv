// Detector, pump and filter: one reference lead, one divider lead, then the top calibration tap.
`timescale 1ps / 1fs

module model_filter_tb;

    logic       ref_clk = 1'b0, div_clk = 1'b0, sample = 1'b0;
    logic       pfd_en = 1'b1, cp_en = 1'b1, cal_en = 1'b0;
    logic [1:0] cal_sel = 2'd1;
    logic [4:0] icp_trim;
    logic       up, dn;
    real        current_a, vctrl, c1_v;

    sigtide_model_pfd_cp pfd_cp (
        .ref_clk   (ref_clk),
        .div_clk   (div_clk),
        .pfd_en    (pfd_en),
        .cp_en     (cp_en),
        .cal_en    (cal_en),
        .icp_trim  (icp_trim),
        .up        (up),
        .dn        (dn),
        .current_a (current_a)
    );

    sigtide_model_filter filter (
        .current_a (current_a),
        .cal_en    (cal_en),
        .cal_sel   (cal_sel),
        .sample    (sample),
        .vctrl     (vctrl),
        .c1_v      (c1_v)
    );

    // SAMPLES
    // Every 0.5 ns to 1.6 us, read 1 fs after the refresh
    initial begin
        for (int index = 0; index <= 3200; index++) begin
            #(index * 500.0 - $realtime);
            sample = 1'b1;
            #0.001;
            $display("SAMPLE %.4f %.9f %.9f", $realtime * 1e-3, vctrl, c1_v);
            sample = 1'b0;
        end
        $display("DONE");
        $finish;
    end

    // STIMULUS
    initial begin
        if (!$value$plusargs("trim=%d", icp_trim))
            icp_trim = 5'd12;
        #1;
        filter.preset(0.8);
        #(10000 - $realtime) ref_clk = 1'b1;
        #1000 div_clk = 1'b1;
        #3000 {ref_clk, div_clk} = 2'b00;
        #(400000 - $realtime) div_clk = 1'b1;
        #1000 ref_clk = 1'b1;
        #3000 {ref_clk, div_clk} = 2'b00;
        #(800000 - $realtime) begin
            cal_sel = 2'd2;
            cal_en = 1'b1;
        end
    end

endmodule
