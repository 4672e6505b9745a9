// Triangle profile of the fraction for the down-spread, one step a divided cycle.
module sigtide_profile #(
    parameter int RAMP_STEPS = 1600
) (
    input  logic        div_clk,
    input  logic        rst_n,      // div_clk domain, asynchronous assert
    input  logic        enable,
    input  logic [12:0] step,       // fraction LSBs a divided cycle
    output logic [23:0] fraction
);

    localparam logic [23:0] TOP        = 24'hFFFFFF;
    localparam logic [10:0] HALF_STEPS = 11'(RAMP_STEPS / 2);
    localparam logic [10:0] LAST_STEP  = 11'(RAMP_STEPS - 1);

    logic [10:0] steps;       // steps taken on the present ramp
    logic        rising;
    logic [23:0] centre, next_fraction;

    // CENTRE OF THE TRIANGLE
    sigtide_spread_centre spread_centre (
        .step(step), .centre(centre), .bottom()
    );

    // NEXT STEP
    // Down is the sum with the inverted step and a carry in.
    sigtide_adder #(.WIDTH(24)) ramp (
        .a(fraction), .b(rising ? {11'd0, step} : ~{11'd0, step}), .carry_in(!rising),
        .sum(next_fraction), .carry_out()
    );

    // RAMPS
    // A stopped profile waits at the centre on the falling ramp, so enabling
    // it continues from the fraction that the fixed setting already used.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction <= TOP;
            steps    <= HALF_STEPS;
            rising   <= 1'b0;
        end else if (!enable) begin
            fraction <= centre;
            steps    <= HALF_STEPS;
            rising   <= 1'b0;
        end else begin
            fraction <= next_fraction;
            if (steps == LAST_STEP) begin
                steps  <= '0;
                rising <= !rising;
            end else begin
                steps <= steps + 11'd1;
            end
        end
    end

endmodule
