// Self-checking testbench for the triangle profile generator.
`timescale 1ns/1ps
module tb_profile;

    localparam logic [23:0] TOP  = 24'hFFFFFF;
    localparam int          STEP = 1468;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [12:0] step = 13'(STEP);
    logic [23:0] fraction;

    // Divider control with the spread, configured once
    logic       cfg_req = 1'b0;
    logic       cfg_ack;
    logic [3:0] p;

    `include "bench_checks.svh"

    sigtide_divctl divctl (
        .div_clk         (div_clk),
        .rst_n           (rst_n),
        .cfg_req         (cfg_req),
        .cfg_ack         (cfg_ack),
        .cfg_integer     (5'd27),
        .cfg_fraction    (24'(TOP - 800 * STEP)),
        .cfg_mod_en      (1'b1),
        .cfg_spread_en   (1'b1),
        .cfg_spread_step (13'(STEP)),
        .p               (p)
    );

    sigtide_profile dut (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .step     (step),
        .fraction (fraction)
    );

    always #5 div_clk = ~div_clk;

    task automatic run_triangles(input int expected_step, input string name);
        int     top_cycle = -1, previous_top = -1, period = 0;
        int     highest = 0, lowest = 1 << 24, wrong_steps = 0;
        longint sum = 0;
        int     last = fraction;
        for (int n = 0; n < 3 * 3200; n++) begin
            @(negedge div_clk);
            sum += fraction;
            if (fraction > highest) highest = fraction;
            if (fraction < lowest) lowest = fraction;
            if (fraction - last != expected_step && last - fraction != expected_step)
                wrong_steps++;
            if (fraction == TOP) begin
                if (previous_top >= 0) period = n - previous_top;
                previous_top = n;
            end
            last = fraction;
        end
        check(highest == TOP, {name, "_top"}, $sformatf("highest fraction %0d", highest));
        check(lowest == TOP - 1600 * expected_step, {name, "_bottom"},
              $sformatf("lowest fraction %0d, expected %0d", lowest, TOP - 1600 * expected_step));
        check(period == 3200, {name, "_period"}, $sformatf("triangle of %0d cycles", period));
        check(wrong_steps == 0, {name, "_steps"}, $sformatf("%0d steps other than %0d",
                                                          wrong_steps, expected_step));
        check(sum / (3 * 3200) == TOP - 800 * expected_step, {name, "_mean"},
              $sformatf("mean fraction %0d, expected %0d", sum / (3 * 3200),
                        TOP - 800 * expected_step));
    endtask

    initial begin
        // STOPPED AT THE CENTRE
        repeat (3) @(negedge div_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge div_clk);
        check(fraction == TOP - 800 * STEP, "stopped_at_centre", $sformatf("fraction %0d", fraction));

        // FIRST STEP GOES DOWN FROM THE CENTRE
        enable = 1'b1;
        @(negedge div_clk);
        check(fraction == TOP - 801 * STEP, "first_step_down", $sformatf("fraction %0d", fraction));
        repeat (799) @(negedge div_clk);
        check(fraction == TOP - 1600 * STEP, "bottom_after_800", $sformatf("fraction %0d", fraction));
        @(negedge div_clk);
        check(fraction == TOP - 1599 * STEP, "turns_up_at_bottom", $sformatf("fraction %0d", fraction));

        // THREE TRIANGLES AT THE NOMINAL STEP
        run_triangles(STEP, "nominal");

        // ANOTHER STEP AFTER A STOP
        enable = 1'b0;
        step = 13'd1000;
        repeat (2) @(negedge div_clk);
        check(fraction == TOP - 800 * 1000, "restop_at_centre", $sformatf("fraction %0d", fraction));
        enable = 1'b1;
        run_triangles(1000, "step_1000");

        // SPREAD THROUGH THE DIVIDER CONTROL
        // The step arrives with the enable, and the profile must still start
        // from the centre rather than from the top.
        cfg_req = 1'b1;
        wait (cfg_ack);
        @(negedge div_clk);
        cfg_req = 1'b0;
        wait (divctl.spread_run);
        @(negedge div_clk);
        check(divctl.profile.fraction == TOP - 800 * STEP, "divctl_spread_starts_at_centre",
              $sformatf("fraction %0d", divctl.profile.fraction));
        @(negedge div_clk);
        check(divctl.profile.fraction == TOP - 801 * STEP, "divctl_spread_first_step_down",
              $sformatf("fraction %0d", divctl.profile.fraction));
        begin
            longint sum;
            real    mean, expected;
            sum = 0;
            for (int n = 0; n < 3 * 3200; n++) begin
                @(negedge div_clk);
                sum += 16 + p;
            end
            mean = real'(sum) / (3 * 3200);
            expected = 27.0 + real'(TOP - 800 * STEP) / 16777216.0;
            check(mean > expected - 0.001 && mean < expected + 0.001, "divctl_spread_mean",
                  $sformatf("mean ratio %0.5f, expected %0.5f", mean, expected));
        end

        verdict("tb_profile");
        $finish;
    end

endmodule
