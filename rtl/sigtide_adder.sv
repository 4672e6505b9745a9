// Kogge-Stone adder for the wide additions that must fit one clock period.
module sigtide_adder #(
    parameter int WIDTH = 24
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum,
    output logic             carry_out
);

    localparam int LEVELS = $clog2(WIDTH);

    logic [WIDTH-1:0] half_sum;
    logic [WIDTH:0]   carry;

    assign half_sum = a ^ b;

    // PREFIX TREE
    // Each level is kept as nets. Logic synthesis otherwise rewrites the tree
    // into the smaller ripple chain, which misses the slow corner. The carry
    // in is folded into bit 0, so each group generate is the carry out of
    // its top bit.
    for (genvar level = 0; level <= LEVELS; level++) begin : tree
        (* keep *) logic [WIDTH-1:0] group_generate;
        (* keep *) logic [WIDTH-1:0] group_propagate;

        if (level == 0) begin : bits
            assign group_generate  = {a[WIDTH-1:1] & b[WIDTH-1:1],
                                      (a[0] & b[0]) | (half_sum[0] & carry_in)};
            assign group_propagate = half_sum;
        end else begin : merge
            localparam int DISTANCE = 1 << (level - 1);
            localparam logic [WIDTH-1:0] BELOW = (WIDTH'(1) << DISTANCE) - WIDTH'(1);

            assign group_generate  = tree[level - 1].group_generate
                                   | (tree[level - 1].group_propagate
                                      & (tree[level - 1].group_generate << DISTANCE));
            assign group_propagate = tree[level - 1].group_propagate
                                   & ((tree[level - 1].group_propagate << DISTANCE) | BELOW);
        end
    end

    // SUM
    assign carry     = {tree[LEVELS].group_generate, carry_in};
    assign sum       = half_sum ^ carry[WIDTH-1:0];
    assign carry_out = carry[WIDTH];

endmodule
