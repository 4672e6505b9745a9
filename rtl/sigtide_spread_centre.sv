// Centre and bottom of the down-spread triangle for a given step.
module sigtide_spread_centre (
    input  logic [12:0] step,      // fraction LSBs a divided cycle
    output logic [23:0] centre,    // 800 steps below the top
    output logic [23:0] bottom     // 1600 steps below the top
);

    logic [23:0] step_times3, step_times800;

    // 800 STEPS
    // (2 + 1) x 256 + 32 steps. The top is all ones and 1600 steps stay below
    // 2^24, so both subtractions from the top are inversions.
    sigtide_adder #(.WIDTH(24)) times3 (
        .a({10'd0, step, 1'b0}), .b({11'd0, step}), .carry_in(1'b0),
        .sum(step_times3), .carry_out()
    );
    sigtide_adder #(.WIDTH(24)) times800 (
        .a({step_times3[15:0], 8'd0}), .b({6'd0, step, 5'd0}), .carry_in(1'b0),
        .sum(step_times800), .carry_out()
    );

    assign centre = ~step_times800;
    assign bottom = ~{step_times800[22:0], 1'b0};

endmodule
