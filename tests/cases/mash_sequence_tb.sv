// Prints the first outputs of the 24-bit MASH 1-1-1 at a fraction of 0.93 from reset.
`timescale 1ns/1ps
module mash_sequence_tb;

    localparam int WIDTH   = 24;
    localparam int OUTPUTS = 400;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic [WIDTH-1:0]    fraction = 24'd15602811;   // round(0.93 * 2^24)
    logic signed [3:0]   carry_sum;

    sigtide_mash #(.WIDTH(WIDTH)) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (1'b1),
        .fraction  (fraction),
        .carry_sum (carry_sum)
    );

    always #5 clk = ~clk;

    initial begin
        #12 rst_n = 1'b1;
        for (int n = 0; n < OUTPUTS; n++) begin
            @(posedge clk);
            #1 $display("OUT %0d", carry_sum);
        end
        $finish;
    end

endmodule
