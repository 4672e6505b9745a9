// Tri-state phase-frequency detector and charge pump with calibration hold.
`timescale 1ps / 1fs

module sigtide_model_pfd_cp (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       pfd_en,
    input  logic       cp_en,
    input  logic       cal_en,
    input  logic [4:0] icp_trim,
    output logic       up,
    output logic       dn,
    output real        current_a    // into vctrl
);

    import sigtide_model_pkg::*;

    // Icp = 83.8 uA x (40 + icp_trim) / 52, so the reset code 12 gives 83.8 uA.
    localparam real ICP_NOMINAL_A = 83.8e-6;
    localparam real TRIM_OFFSET   = 40.0;
    localparam real TRIM_DIVISOR  = 52.0;

    real reset_delay_ps, current_factor, mismatch;

    initial begin
        load();
        reset_delay_ps = get("pfd_reset_delay_s") * 1e12;
        current_factor = get("cp_current_factor");
        mismatch       = get("cp_mismatch");
        up = 1'b0;
        dn = 1'b0;
        current_a = 0.0;
    end

    // DETECTOR
    always @(posedge ref_clk)
        if (pfd_en === 1'b1)
            up = 1'b1;

    always @(posedge div_clk)
        if (pfd_en === 1'b1)
            dn = 1'b1;

    always @(negedge pfd_en) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // Both flip-flops are cleared together a reset delay after the later edge.
    always @(posedge (up && dn)) begin
        #(reset_delay_ps);
        up = 1'b0;
        dn = 1'b0;
    end

    // PUMP
    // mismatch is the up current over the down current, less one, shared equally between them.
    real icp_a;

    always @(up, dn, cp_en, cal_en, icp_trim) begin
        icp_a = ICP_NOMINAL_A * (TRIM_OFFSET + icp_trim) / TRIM_DIVISOR * current_factor;
        if (cp_en === 1'b1 && cal_en === 1'b0)
            current_a = icp_a * ((up ? 1.0 + mismatch / 2.0 : 0.0) - (dn ? 1.0 - mismatch / 2.0 : 0.0));
        else
            current_a = 0.0;
    end

endmodule
