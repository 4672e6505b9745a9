// Start-up of the whole model from reset to lock with the default configuration.
`timescale 1ps / 1fs

module model_top_tb;

    logic        ref_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, lock, lol;
    real         temperature_c;
    real         stop_us, locked_ps = -1.0;
    int          control;

    sigtide_model dut (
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

    always @(posedge lock)
        if (locked_ps < 0) begin
            locked_ps = $realtime;
            $display("LOCK %.3f us vctrl %.4f V frequency %.6f GHz band %0d trim %0d", $realtime * 1e-6,
                     dut.vctrl, dut.frequency_hz * 1e-9, dut.band, dut.icp_trim);
        end

    always @(posedge lol)
        $display("LOL %.3f us", $realtime * 1e-6);

    initial begin
        if (!$value$plusargs("stop_us=%f", stop_us))
            stop_us = 300.0;
        if (!$value$plusargs("control=%d", control))
            control = 3;
        rst_n = 1'b0;
        temperature_c = sigtide_model_pkg::get("osc_temperature_c");
        #20000 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        apb_write(6'h00, control);
        #((stop_us * 1e6) - $realtime);
        $display("END %.3f us lock %0d lol %0d vctrl %.4f V frequency %.6f GHz ratio %.6f band %0d trim %0d failures %0d",
                 $realtime * 1e-6, lock, lol, dut.vctrl, dut.frequency_hz * 1e-9, dut.ratio, dut.band, dut.icp_trim,
                 dut.assertion_failures);
        $finish;
    end

endmodule
