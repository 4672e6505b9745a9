// Divided-cycle counter for the count windows, and lock and loss-of-lock detection.
module sigtide_lock_detect (
    input  logic        ref_clk,
    input  logic        ref_rst_n,   // ref_clk domain, released on ref_clk
    input  logic        div_clk,
    input  logic        rst_n,       // asynchronous, released on div_clk here
    input  logic        enable,      // loop closed
    input  logic        lol_clear,
    output logic [11:0] div_count,   // divided cycles modulo 4096, ref_clk domain
    output logic        lock,
    output logic        lol,
    output logic        lost         // one ref_clk cycle at the loss of lock
);

    localparam int          WINDOWS      = 16;
    localparam logic [4:0]  WINDOW_LAST  = 5'd31;   // windows of 32 reference cycles
    localparam logic [11:0] LOCKED_COUNT = 12'd32;

    logic        div_rst_n;
    logic [11:0] div_binary, div_next, div_gray;
    logic [11:0] gray_meta, gray_sync;
    logic [11:0] sampled_binary;
    logic [4:0]  window_timer;
    logic [11:0] window_start, window_count;
    logic [3:0]  good_windows;

    // DIV_CLK RESET
    sigtide_sync div_reset (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (div_rst_n)
    );

    // GRAY COUNTER ON DIV_CLK
    // The Gray code is itself a register, so at most one bit is in flight
    // whenever ref_clk samples it.
    assign div_next = div_binary + 12'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end
    end

    // SAMPLING ON THE FALLING REF_CLK EDGE
    // In lock the divided edges sit near the rising reference edge, so the
    // counter is sampled half a reference cycle away from them. The second
    // stage takes the rising edge, which leaves the Gray conversion a whole
    // cycle and gives div_count the same cycle as a falling second stage.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_meta <= '0;
        else
            gray_meta <= div_gray;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;
    end

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary = gray;
        for (int shift = 1; shift < 12; shift = shift * 2)
            binary = binary ^ (binary >> shift);
        return binary;
    endfunction

    assign sampled_binary = gray_to_binary(gray_sync);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            div_count <= '0;
        else
            div_count <= sampled_binary;
    end

    // LOCK WINDOWS
    assign window_count = div_count - window_start;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_timer <= WINDOW_LAST;
            window_start <= '0;
            good_windows <= '0;
            lock         <= 1'b0;
            lol          <= 1'b0;
            lost         <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (lol_clear)
                lol <= 1'b0;

            if (!enable) begin
                window_timer <= WINDOW_LAST;
                window_start <= div_count;
                good_windows <= '0;
                lock         <= 1'b0;
            end else if (window_timer != 5'd0) begin
                window_timer <= window_timer - 5'd1;
            end else begin
                window_timer <= WINDOW_LAST;
                window_start <= div_count;
                if (window_count == LOCKED_COUNT) begin
                    if (good_windows == 4'(WINDOWS - 1))
                        lock <= 1'b1;
                    else
                        good_windows <= good_windows + 4'd1;
                end else begin
                    good_windows <= '0;
                    if (lock) begin
                        lock <= 1'b0;
                        lol  <= 1'b1;
                        lost <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
