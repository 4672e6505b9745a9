// Divider ratio for a changing word, p launched 2 ns after each divided edge.
`timescale 1ps / 1fs

module model_mmd_tb;

    logic       clk = 1'b0, div_clk;
    logic [3:0] p = 4'd12;
    int         modulus, edges = 0, cycle = 0;
    int         launched[$];

    sigtide_model_mmd mmd (
        .clk     (clk),
        .p       (p),
        .div_clk (div_clk),
        .modulus (modulus)
    );

    always #178.5 clk = !clk;

    always @(posedge clk)
        edges++;

    // Every word once in each 16 cycles, both ends next to each other
    localparam logic [63:0] WORDS = 64'h0F83_C7A1_E59B_2D46;

    function automatic logic [3:0] word(input int index);
        return WORDS[60 - 4 * (index % 16) +: 4];
    endfunction

    always @(posedge div_clk) begin
        if (cycle > 0)
            $display("CYCLE %0d %0d %0d", cycle, launched[0] + 16, edges);
        if (cycle > 0)
            void'(launched.pop_front());
        edges = 0;
        launched.push_back(word(cycle));
        cycle++;
        #2000 p = word(cycle - 1);
        if (cycle == 41) begin
            $display("DONE");
            $finish;
        end
    end

endmodule
