// MASH 1-1-1 delta-sigma modulator for the fractional divider.
module sigtide_mash #(
    parameter int WIDTH = 24
) (
    input  logic                    clk,       // div_clk
    input  logic                    rst_n,     // asynchronous assert
    input  logic                    enable,
    input  logic [WIDTH-1:0]        fraction,
    output logic signed [3:0]       carry_sum  // -3..+4
);

    logic [WIDTH-1:0]  residue1, residue2, residue3;
    logic              carry1, carry2, carry3;
    logic [1:0]        history1, history2, history3;  // [0] one cycle old, [1] two
    logic [WIDTH:0]    sum1, sum2, sum3;
    logic signed [3:0] combined;

    // ACCUMULATORS
    // Each stage adds the registered residue of the stage before, so the
    // longest path is one WIDTH-bit adder. The cancellation network below
    // delays the carries to match the extra register in each stage. The
    // adders are prefix trees, because synthesis maps a plain + as a ripple
    // chain that takes about two div_clk periods at the slow corner.
    sigtide_adder #(.WIDTH(WIDTH)) stage1 (
        .a(residue1), .b(fraction), .carry_in(1'b0), .sum(sum1[WIDTH-1:0]), .carry_out(sum1[WIDTH])
    );
    sigtide_adder #(.WIDTH(WIDTH)) stage2 (
        .a(residue2), .b(residue1), .carry_in(1'b0), .sum(sum2[WIDTH-1:0]), .carry_out(sum2[WIDTH])
    );
    sigtide_adder #(.WIDTH(WIDTH)) stage3 (
        .a(residue3), .b(residue2), .carry_in(1'b0), .sum(sum3[WIDTH-1:0]), .carry_out(sum3[WIDTH])
    );

    // NOISE CANCELLATION
    // carry1 z^-2 + carry2 z^-1 (1 - z^-1) + carry3 (1 - z^-1)^2
    assign combined = $signed({3'b000, history1[1]})
                    + $signed({3'b000, history2[0]})
                    - $signed({3'b000, history2[1]})
                    + $signed({3'b000, carry3})
                    - $signed({2'b00, history3[0], 1'b0})
                    + $signed({3'b000, history3[1]});

    // STATE
    // A disabled modulator is held cleared, so enabling it starts from zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, residue1} <= '0;
            {carry2, residue2} <= '0;
            {carry3, residue3} <= '0;
            history1  <= '0;
            history2  <= '0;
            history3  <= '0;
            carry_sum <= '0;
        end else if (!enable) begin
            {carry1, residue1} <= '0;
            {carry2, residue2} <= '0;
            {carry3, residue3} <= '0;
            history1  <= '0;
            history2  <= '0;
            history3  <= '0;
            carry_sum <= '0;
        end else begin
            {carry1, residue1} <= sum1;
            {carry2, residue2} <= sum2;
            {carry3, residue3} <= sum3;
            history1  <= {history1[0], carry1};
            history2  <= {history2[0], carry2};
            history3  <= {history3[0], carry3};
            carry_sum <= combined;
        end
    end

endmodule
