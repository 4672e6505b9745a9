// Self-checking testbench for the APB register block.
`timescale 1ns/1ps
module tb_registers;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        enable, auto_cal, spread_en, lol_clear;
    logic [23:0] fraction;
    logic [12:0] spread_step;
    logic [15:0] bias_wait, settle_wait, lock_wait;
    logic [5:0]  drift_margin;
    logic [7:0]  kvco_min, kvco_max;
    logic [31:0] vtc_table;
    logic        lol = 1'b1;
    int          lol_clears = 0;

    `include "bench_checks.svh"

    sigtide_registers dut (
        .clk (clk), .rst_n (rst_n),
        .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr),
        .pwdata (pwdata), .prdata (prdata), .pready (pready),
        .enable (enable), .auto_cal (auto_cal), .spread_en (spread_en),
        .fraction (fraction), .spread_step (spread_step), .bias_wait (bias_wait),
        .settle_wait (settle_wait), .lock_wait (lock_wait), .drift_margin (drift_margin),
        .kvco_min (kvco_min), .kvco_max (kvco_max), .vtc_table (vtc_table), .lol_clear (lol_clear),
        .lock (1'b1), .lol (lol), .cal_done (1'b0), .cal_fail (1'b1), .cause (4'd3),
        .state (5'd22), .band (4'd9), .icp_trim (5'd21), .vtc_trim (2'd2),
        .count_low (14'd8001), .count_mid (14'd8067), .count_high (14'd8133)
    );

    always #5 clk = ~clk;
    always @(posedge clk) if (lol_clear) lol_clears++;

    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(negedge clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        check(pready, "write_pready", $sformatf("no pready in the access phase at 0x%02h", address));
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(negedge clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
        check(!pready, "read_pready_setup", "pready high in the setup phase");
        @(negedge clk);
        penable = 1'b1;
        check(pready, "read_pready", $sformatf("no pready in the access phase at 0x%02h", address));
        data = prdata;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic expect_read(input logic [5:0] address, input logic [31:0] expected,
                               input string name);
        logic [31:0] data;
        apb_read(address, data);
        check(data === expected, name, $sformatf("0x%02h reads 0x%08h, expected 0x%08h",
                                                 address, data, expected));
    endtask

    initial begin
        // RESET VALUES
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expect_read(6'h00, 32'h0000_0002, "reset_ctrl");
        expect_read(6'h08, 32'd15602811, "reset_fraction");
        expect_read(6'h0C, 32'd1468, "reset_spread_step");
        expect_read(6'h10, 32'd8192, "reset_bias_wait");
        expect_read(6'h14, 32'd256, "reset_settle_wait");
        expect_read(6'h18, 32'd16384, "reset_lock_wait");
        expect_read(6'h1C, 32'd13, "reset_drift_margin");
        // 153.6 counts nominal (105 MHz/V) times 52/71 up and 52/40 down: 113 and 199
        expect_read(6'h20, {16'd0, 8'd199, 8'd113}, "reset_kvco_limits");
        expect_read(6'h2C, 32'hAAAA_9555, "reset_vtc_table");
        check(vtc_table == 32'hAAAA_9555, "reset_vtc_table_output", $sformatf("0x%08h", vtc_table));

        // STATUS AND COUNTS
        expect_read(6'h04, {5'd0, 2'd2, 5'd21, 4'd9, 3'd0, 5'd22, 4'd3, 1'b1, 1'b0, 1'b1, 1'b1}, "status");
        expect_read(6'h24, {4'd0, 14'd8133, 14'd8001}, "tap_counts");
        expect_read(6'h28, 32'd8067, "mid_count");
        expect_read(6'h3C, 32'd0, "unmapped_reads_zero");

        // WRITES, FIELD WIDTHS
        apb_write(6'h00, 32'hFFFF_FFFD);
        check(enable && !auto_cal && spread_en, "ctrl_fields",
              $sformatf("enable %b auto_cal %b spread_en %b", enable, auto_cal, spread_en));
        expect_read(6'h00, 32'h0000_0005, "ctrl_readback");
        apb_write(6'h08, 32'hFFAB_CDEF);
        expect_read(6'h08, 32'h00AB_CDEF, "fraction_readback");
        check(fraction == 24'hABCDEF, "fraction_output", $sformatf("0x%06h", fraction));
        apb_write(6'h0C, 32'hFFFF_FFFF);
        expect_read(6'h0C, 32'h0000_1FFF, "spread_step_width");
        apb_write(6'h10, 32'h0001_0040);
        expect_read(6'h10, 32'h0000_0040, "bias_wait_width");
        check(bias_wait == 16'd64, "bias_wait_output", $sformatf("%0d", bias_wait));
        apb_write(6'h14, 32'd17);
        check(settle_wait == 16'd17, "settle_wait_output", $sformatf("%0d", settle_wait));
        apb_write(6'h18, 32'd999);
        check(lock_wait == 16'd999, "lock_wait_output", $sformatf("%0d", lock_wait));
        apb_write(6'h1C, 32'hFF);
        expect_read(6'h1C, 32'h3F, "drift_margin_width");
        apb_write(6'h20, 32'h0000_3010);
        check(kvco_min == 8'h10 && kvco_max == 8'h30, "kvco_limits_order",
              $sformatf("min %0d max %0d", kvco_min, kvco_max));
        apb_write(6'h2C, 32'hE4E4_1B1B);
        expect_read(6'h2C, 32'hE4E4_1B1B, "vtc_table_readback");
        check(vtc_table == 32'hE4E4_1B1B, "vtc_table_output", $sformatf("0x%08h", vtc_table));

        // READ-ONLY REGISTERS IGNORE WRITES
        apb_write(6'h24, 32'hFFFF_FFFF);
        expect_read(6'h24, {4'd0, 14'd8133, 14'd8001}, "tap_counts_read_only");

        // LOL CLEARED ONLY BY WRITING ONE TO STATUS BIT 1
        apb_write(6'h04, 32'hFFFF_FFFD);
        repeat (2) @(negedge clk);
        check(lol_clears == 0, "lol_clear_needs_bit_1", $sformatf("%0d clears", lol_clears));
        apb_write(6'h04, 32'h0000_0002);
        repeat (2) @(negedge clk);
        check(lol_clears == 1, "lol_clear_pulse", $sformatf("%0d clears", lol_clears));

        // NO WRITE WITHOUT THE ACCESS PHASE
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b1; paddr = 6'h14; pwdata = 32'd5;
        @(negedge clk);
        psel = 1'b0; pwrite = 1'b0;
        repeat (2) @(negedge clk);
        check(settle_wait == 16'd17, "setup_phase_only_no_write", $sformatf("%0d", settle_wait));

        verdict("tb_registers");
        $finish;
    end

endmodule
