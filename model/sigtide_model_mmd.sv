// Multi-modulus divider, 16 + p oscillator cycles a divided cycle.
`timescale 1ps / 1fs

module sigtide_model_mmd #(
    parameter int FIRST_EDGES = 28   // oscillator edges up to the first divided edge, 1 to 28
) (
    input  logic       clk,       // oscillator
    input  logic [3:0] p,         // driven after each divided edge
    output logic       div_clk,
    output int         modulus    // of the divided cycle in progress
);

    // The modulus of a cycle is taken at its 15th oscillator edge, about 5.4 ns in at 2.8 GHz, which
    // is where the four-cell chain has read its bits. Divider control has 4 ns after div_clk to drive
    // p, so the word launched by a divided edge sets the length of the cycle that edge starts.
    localparam int SAMPLE_EDGE = 15;
    localparam int LOW_EDGE    = 12;

    bit unknown_reported = 1'b0;

    // EDGES
    // Edges are numbered from 1 after each divided edge. The divider waits out the edges between
    // its three events instead of testing a count on every edge, which costs vvp several times as
    // much.
    initial begin
        int next_edge, length;
        if (FIRST_EDGES < 1 || FIRST_EDGES > 28)
            $fatal(1, "sigtide_model_mmd: FIRST_EDGES %0d is outside 1 to 28", FIRST_EDGES);
        modulus   = 28;
        div_clk   = 1'b0;
        next_edge = 29 - FIRST_EDGES;
        forever begin
            if (next_edge <= LOW_EDGE) begin
                repeat (LOW_EDGE + 1 - next_edge) @(posedge clk);
                div_clk <= 1'b0;
                next_edge = LOW_EDGE + 1;
            end
            length = modulus;
            if (next_edge <= SAMPLE_EDGE) begin
                repeat (SAMPLE_EDGE + 1 - next_edge) @(posedge clk);
                if (!$isunknown(p)) begin
                    length = 16 + p;
                    modulus <= length;
                end else if (!unknown_reported) begin
                    $display("sigtide_model_mmd: %.3f us: p is unknown, modulus %0d kept", $realtime * 1e-6, modulus);
                    unknown_reported = 1'b1;
                end
                next_edge = SAMPLE_EDGE + 1;
            end
            repeat (length + 1 - next_edge) @(posedge clk);
            div_clk <= 1'b1;
            next_edge = 1;
        end
    end

endmodule
