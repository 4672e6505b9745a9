// The model's assertions: a clean start to lock, then each one made to fail by forcing the logic.
`timescale 1ps / 1fs

module model_assertions_tb;

    logic        ref_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, lock, lol;
    real         temperature_c;

    // Lock takes at least 512 reference cycles, so 1 us must trip the lock time assertion.
    sigtide_model #(.LOCK_TIME_S(1e-6)) dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .lock          (lock),
        .lol           (lol),
        .temperature_c (temperature_c)
    );

    always #5000 ref_clk = !ref_clk;

    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    task automatic report(input string step);
        $display("COUNTS %s %0d %0d %0d %0d", step, dut.ratio_failures, dut.vctrl_failures, dut.lock_time_failures,
                 dut.false_lock_failures);
    endtask

    initial begin
        rst_n = 1'b0;
        temperature_c = sigtide_model_pkg::get("osc_temperature_c");
        #20000 rst_n = 1'b1;

        // vctrl is 0 V before the sequence starts the LDO.
        #(10e6 - $realtime);
        force dut.lock = 1'b1;
        #1e6 release dut.lock;
        report("vctrl");
        apb_write(6'h00, 32'd3);

        // The second bias wait runs at ratio 28, far from the reference in most bands.
        @(posedge dut.vco_en);
        #30e6;
        force dut.lock = 1'b1;
        #2e6 release dut.lock;
        report("false_lock");

        wait (lock === 1'b1);
        $display("LOCKED %.3f us", $realtime * 1e-6);
        report("lock");

        // A modulus of 16 with the loop closed
        #1e6;
        force dut.p = 4'd0;
        #100e3 release dut.p;
        report("modulus");
        $finish;
    end

    initial begin
        #700e6;
        $display("TIMEOUT");
        $finish;
    end

endmodule
