// Multi-modulus divider, 16 + p oscillator cycles a divided cycle.
`timescale 1ps / 1fs

module sigtide_model_mmd #(
    parameter int FIRST_EDGES = 28   // oscillator edges up to the first divided edge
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

    int count;    // oscillator edges since the last divided edge
    bit unknown_reported = 1'b0;

    initial begin
        count   = 29 - FIRST_EDGES;
        modulus = 28;
        div_clk = 1'b0;
    end

    always @(posedge clk) begin
        if (count == SAMPLE_EDGE) begin
            if (!$isunknown(p))
                modulus <= 16 + p;
            else if (!unknown_reported) begin
                $display("sigtide_model_mmd: %.3f us: p is unknown, modulus %0d kept", $realtime * 1e-6, modulus);
                unknown_reported = 1'b1;
            end
        end
        if (count >= 16 && count == modulus) begin
            count   <= 1;
            div_clk <= 1'b1;
        end else begin
            count <= count + 1;
        end
        if (count == LOW_EDGE)
            div_clk <= 1'b0;
    end

endmodule
