// Reset bench of the whole logic, counting unknown output bits with and without div_clk.
`timescale 1ns/1ps
module reset_bench;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        div_running = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, lock, lol;
    logic [3:0]  band, p, icp_trim;
    logic        cal_en;
    logic [1:0]  cal_sel;
    logic        pfd_en, cp_en, ldo_en, vco_en;

    int unknown = 0;

    sigtide_logic dut (
        .ref_clk (ref_clk), .rst_n (rst_n), .div_clk (div_clk),
        .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr),
        .pwdata (pwdata), .prdata (prdata), .pready (pready),
        .lock (lock), .lol (lol), .band (band), .p (p), .icp_trim (icp_trim),
        .cal_en (cal_en), .cal_sel (cal_sel), .pfd_en (pfd_en), .cp_en (cp_en),
        .ldo_en (ldo_en), .vco_en (vco_en)
    );

    always #5 ref_clk = ~ref_clk;
    always #4.3 if (div_running) div_clk = ~div_clk;

    // 54 output bits
    function automatic int unknown_bits();
        logic [53:0] outputs;
        int count = 0;
        outputs = {prdata, pready, lock, lol, band, p, icp_trim, cal_en, cal_sel,
                   pfd_en, cp_en, ldo_en, vco_en};
        for (int index = 0; index < 54; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
        return count;
    endfunction

    task automatic reset_and_count();
        #1 rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        unknown += unknown_bits();
        rst_n = 1'b1;
        repeat (20) @(negedge ref_clk);
        unknown += unknown_bits();
        repeat (200) @(negedge ref_clk);
        unknown += unknown_bits();
    endtask

    initial begin
        // div_clk NEVER STARTED
        reset_and_count();

        // BOTH CLOCKS RUNNING
        div_running = 1'b1;
        repeat (20) @(negedge ref_clk);
        reset_and_count();

        // div_clk STOPPED AFTER RUNNING
        div_running = 1'b0;
        repeat (20) @(negedge ref_clk);
        reset_and_count();

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
