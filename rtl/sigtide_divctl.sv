// Divider control in the div_clk domain, driving the MMD modulus p = ratio - 16.
module sigtide_divctl (
    input  logic        div_clk,
    input  logic        rst_n,         // asynchronous assert, released on div_clk
    input  logic        cfg_req,       // four-phase, from the ref_clk side
    output logic        cfg_ack,
    input  logic [4:0]  cfg_integer,   // cfg_* held from cfg_req rise to cfg_ack rise
    input  logic [23:0] cfg_fraction,
    input  logic        cfg_mod_en,
    input  logic        cfg_spread_en = 1'b0,   // the profile replaces cfg_fraction
    input  logic [12:0] cfg_spread_step = '0,
    output logic [3:0]  p
);

    localparam logic [4:0] RESET_INTEGER = 5'd28;

    logic              rst_meta_n, rst_sync_n;
    logic              req_meta, req_sync;
    logic [4:0]        integer_part;
    logic [23:0]       fraction;
    logic              mod_en;
    logic              spread_en, spread_run;
    logic [12:0]       spread_step;
    logic [23:0]       profile_fraction;
    logic signed [3:0] carry_sum;
    logic signed [6:0] ratio;

    // RESET SYNCHRONISER
    // Assertion needs no clock, so a stopped div_clk still leaves this
    // domain at ratio 28 with the modulator off.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // CONFIGURATION HANDSHAKE
    always_ff @(posedge div_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            req_meta     <= 1'b0;
            req_sync     <= 1'b0;
            cfg_ack      <= 1'b0;
            integer_part <= RESET_INTEGER;
            fraction     <= '0;
            mod_en       <= 1'b0;
            spread_en    <= 1'b0;
            spread_run   <= 1'b0;
            spread_step  <= '0;
        end else begin
            spread_run <= spread_en && mod_en;
            req_meta <= cfg_req;
            req_sync <= req_meta;
            cfg_ack  <= req_sync;
            if (req_sync && !cfg_ack) begin
                integer_part <= cfg_integer;
                fraction     <= cfg_fraction;
                mod_en       <= cfg_mod_en;
                spread_en    <= cfg_spread_en;
                spread_step  <= cfg_spread_step;
            end
        end
    end

    // SPREAD PROFILE
    // The profile starts a cycle after the step is taken, so that it starts
    // from the centre of the new step, which is the fraction in use.
    sigtide_profile profile (
        .div_clk  (div_clk),
        .rst_n    (rst_sync_n),
        .enable   (spread_run),
        .step     (spread_step),
        .fraction (profile_fraction)
    );

    // MODULATOR
    sigtide_mash #(.WIDTH(24)) mash (
        .clk       (div_clk),
        .rst_n     (rst_sync_n),
        .enable    (mod_en),
        .fraction  (spread_run ? profile_fraction : fraction),
        .carry_sum (carry_sum)
    );

    // MODULUS REGISTER
    // The ratio is clamped to the MMD range 16..31 in case an integer part
    // near either end is configured with the modulator on.
    assign ratio = $signed({2'b00, integer_part}) + $signed({{3{carry_sum[3]}}, carry_sum});

    always_ff @(posedge div_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            p <= 4'(RESET_INTEGER - 5'd16);
        else if (ratio < 7'sd16)
            p <= 4'd0;
        else if (ratio > 7'sd31)
            p <= 4'd15;
        else
            p <= 4'(ratio - 7'sd16);
    end

endmodule
