// Self-checking testbench for the lock detector and its divided-cycle counter.
`timescale 1ns/1fs
module tb_lock_detect;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ref_rst_n;
    logic        enable = 1'b0;
    logic        lol_clear = 1'b0;
    logic [11:0] div_count;
    logic        lock, lol, lost;

    real div_period = 10.0;   // ns
    real div_offset = 0.3;    // divided edge after the rising reference edge, ns
    bit  div_locked = 1'b1;   // edges follow ref_clk; otherwise free at div_period
    bit  div_running = 1'b1;
    bit  skip_edge = 1'b0;

    int lost_pulses = 0;

    `include "bench_checks.svh"

    sigtide_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

    sigtide_lock_detect dut (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .lol_clear (lol_clear),
        .div_count (div_count),
        .lock      (lock),
        .lol       (lol),
        .lost      (lost)
    );

    always #5 ref_clk = ~ref_clk;
    always @(posedge ref_clk) if (lost) lost_pulses++;

    // BEHAVIOURAL DIVIDED CLOCK
    initial forever begin
        if (!div_running) begin
            #1;
        end else if (div_locked) begin
            @(posedge ref_clk);
            #(div_offset);
            if (skip_edge) begin
                skip_edge = 1'b0;
            end else begin
                div_clk = 1'b1;
                div_clk <= #(4.0) 1'b0;
            end
        end else begin
            #(div_period / 2) div_clk = 1'b1;
            #(div_period / 2) div_clk = 1'b0;
        end
    end

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task automatic count_over(input int cycles, output int counted);
        logic [11:0] start;
        @(posedge ref_clk);
        start = div_count;
        wait_cycles(cycles);
        counted = 12'(div_count - start);
    endtask

    int counted, cycles_to_lock;

    initial begin
        // COUNTER WITH div_clk AT THE REFERENCE RATE
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(8);
        count_over(2048, counted);
        check(counted == 2048, "count_at_reference_rate", $sformatf("%0d counts in 2048", counted));

        // FREE-RUNNING COUNTS, BOTH SIDES OF THE REFERENCE, WRAPPING AT 4096
        div_locked = 1'b0;
        div_period = 10.0 * 28.0 / 27.0;
        wait_cycles(8);
        count_over(2048, counted);
        check(counted >= 1974 && counted <= 1976, "count_slow", $sformatf("%0d counts", counted));
        div_period = 10.0 * 24.0 / 28.0;
        wait_cycles(8);
        count_over(2048, counted);
        check(counted >= 2388 && counted <= 2390, "count_fast", $sformatf("%0d counts", counted));

        // LOCK AFTER 16 GOOD WINDOWS
        div_locked = 1'b1;
        wait_cycles(8);
        enable = 1'b1;
        cycles_to_lock = 0;
        while (!lock && cycles_to_lock < 2000) begin
            @(posedge ref_clk);
            cycles_to_lock++;
        end
        check(lock && cycles_to_lock >= 16 * 32 && cycles_to_lock <= 17 * 32 + 4, "lock_after_16_windows",
              $sformatf("lock after %0d cycles", cycles_to_lock));
        check(!lol, "no_lol_on_lock", "lol set on the way to lock");

        // EDGES JUST AFTER AND JUST BEFORE THE RISING EDGE
        div_offset = 0.05;
        wait_cycles(40 * 32);
        check(lock && !lol, "lock_holds_edge_after_rising", $sformatf("lock %b lol %b", lock, lol));
        enable = 1'b0;
        div_offset = 9.95;
        wait_cycles(8);
        enable = 1'b1;
        wait_cycles(40 * 32);
        check(lock && !lol, "lock_holds_edge_before_rising", $sformatf("lock %b lol %b", lock, lol));

        // ONE MISSING EDGE
        skip_edge = 1'b1;
        wait_cycles(80);
        check(!lock && lol, "lol_on_missing_edge", $sformatf("lock %b lol %b", lock, lol));
        check(lost_pulses == 1, "lost_pulse", $sformatf("%0d pulses", lost_pulses));

        // LOL STAYS UNTIL CLEARED, LOCK RETURNS
        wait_cycles(20 * 32);
        check(lock && lol, "lol_sticky", $sformatf("lock %b lol %b", lock, lol));
        @(negedge ref_clk) lol_clear = 1'b1;
        @(negedge ref_clk) lol_clear = 1'b0;
        check(!lol, "lol_cleared", "lol still set");

        // ONE EXTRA CYCLE IN 256 NEVER LOCKS
        enable = 1'b0;
        div_locked = 1'b0;
        div_period = 10.0 * 256.0 / 257.0;
        wait_cycles(4);
        enable = 1'b1;
        wait_cycles(4000);
        check(!lock, "no_lock_one_count_off", "locked with one count in 256 off");

        // NO LOCK AND NO LOL WITH THE LOOP OPEN
        enable = 1'b0;
        div_locked = 1'b1;
        wait_cycles(40 * 32);
        check(!lock && !lol, "idle_when_disabled", $sformatf("lock %b lol %b", lock, lol));

        // STOPPED div_clk
        enable = 1'b1;
        div_running = 1'b0;
        wait_cycles(40 * 32);
        check(!lock, "no_lock_clock_stopped", "locked with div_clk stopped");
        count_over(256, counted);
        check(counted == 0, "zero_count_clock_stopped", $sformatf("%0d counts", counted));

        verdict("tb_lock_detect");
        $finish;
    end

endmodule
