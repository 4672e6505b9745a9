// APB register block on ref_clk, without wait states.
module sigtide_registers (
    input  logic        clk,              // ref_clk
    input  logic        rst_n,            // ref_clk domain
    input  logic        psel, penable, pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic        enable,
    output logic        auto_cal,
    output logic        spread_en,
    output logic [23:0] fraction,
    output logic [12:0] spread_step,
    output logic [15:0] bias_wait,
    output logic [15:0] settle_wait,
    output logic [15:0] lock_wait,
    output logic [5:0]  drift_margin,
    output logic [7:0]  kvco_min,
    output logic [7:0]  kvco_max,
    output logic [31:0] vtc_table,
    output logic        lol_clear,

    input  logic        lock,
    input  logic        lol,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [3:0]  cause,
    input  logic [4:0]  state,
    input  logic [3:0]  band,
    input  logic [4:0]  icp_trim,
    input  logic [1:0]  vtc_trim,
    input  logic [13:0] count_low,
    input  logic [13:0] count_mid,
    input  logic [13:0] count_high
);

    import sigtide_calibration_pkg::*;

    // ADDRESSES
    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] STATUS       = 6'h04;
    localparam logic [5:0] FRACTION     = 6'h08;
    localparam logic [5:0] SPREAD_STEP  = 6'h0C;
    localparam logic [5:0] BIAS_WAIT    = 6'h10;
    localparam logic [5:0] SETTLE_WAIT  = 6'h14;
    localparam logic [5:0] LOCK_WAIT    = 6'h18;
    localparam logic [5:0] DRIFT_MARGIN = 6'h1C;
    localparam logic [5:0] KVCO_LIMITS  = 6'h20;
    localparam logic [5:0] TAP_COUNTS   = 6'h24;
    localparam logic [5:0] MID_COUNT    = 6'h28;
    localparam logic [5:0] VTC_TABLE    = 6'h2C;

    // RESET VALUES
    localparam logic [23:0] FRACTION_RESET     = 24'd15602811;  // ratio 27.93
    localparam logic [12:0] SPREAD_STEP_RESET  = 13'd1468;      // 0.14 in ratio over 1600 steps
    localparam logic [15:0] BIAS_WAIT_RESET    = 16'd8192;      // five 10 kHz filter time constants
    localparam logic [15:0] SETTLE_WAIT_RESET  = 16'd256;
    localparam logic [15:0] LOCK_WAIT_RESET    = 16'd16384;
    localparam logic [31:0] VTC_TABLE_RESET    = 32'hAAAA_9555; // code 1 in bands 0 to 6, 2 in 7 to 15

    // The Kvco limits are the spans that the trim can still correct, the
    // nominal count times 52/71 (code 31) rounded up and times 52/40 (code 0)
    // rounded down.
    localparam logic [7:0]  KVCO_MIN_RESET = 8'((52 * NOMINAL_COUNTS_NUMERATOR + 71 * NOMINAL_COUNTS_DENOMINATOR - 1)
                                                / (71 * NOMINAL_COUNTS_DENOMINATOR));
    localparam logic [7:0]  KVCO_MAX_RESET = 8'(52 * NOMINAL_COUNTS_NUMERATOR / (40 * NOMINAL_COUNTS_DENOMINATOR));

    // Drift after calibration (3 MHz) plus the band search's count error
    // (1.4 MHz) is 12.9 counts of the 8192-cycle Kvco window, rounded up.
    localparam logic [5:0]  DRIFT_MARGIN_RESET = 6'd13;

    logic setup, write_access;

    assign setup        = psel && !penable;
    assign write_access = psel && penable && pwrite && pready;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            auto_cal     <= 1'b1;
            spread_en    <= 1'b0;
            fraction     <= FRACTION_RESET;
            spread_step  <= SPREAD_STEP_RESET;
            bias_wait    <= BIAS_WAIT_RESET;
            settle_wait  <= SETTLE_WAIT_RESET;
            lock_wait    <= LOCK_WAIT_RESET;
            drift_margin <= DRIFT_MARGIN_RESET;
            kvco_min     <= KVCO_MIN_RESET;
            kvco_max     <= KVCO_MAX_RESET;
            vtc_table    <= VTC_TABLE_RESET;
            lol_clear    <= 1'b0;
        end else begin
            lol_clear <= 1'b0;
            if (write_access) begin
                case (paddr)
                    CTRL:         {spread_en, auto_cal, enable} <= pwdata[2:0];
                    STATUS:       lol_clear <= pwdata[1];
                    FRACTION:     fraction <= pwdata[23:0];
                    SPREAD_STEP:  spread_step <= pwdata[12:0];
                    BIAS_WAIT:    bias_wait <= pwdata[15:0];
                    SETTLE_WAIT:  settle_wait <= pwdata[15:0];
                    LOCK_WAIT:    lock_wait <= pwdata[15:0];
                    DRIFT_MARGIN: drift_margin <= pwdata[5:0];
                    KVCO_LIMITS:  {kvco_max, kvco_min} <= pwdata[15:0];
                    VTC_TABLE:    vtc_table <= pwdata;
                    default: ;
                endcase
            end
        end
    end

    // READS
    // Data and pready are registered in the setup phase, so the access phase
    // completes at once and no output follows an input combinationally.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata <= '0;
            pready <= 1'b0;
        end else begin
            pready <= setup;
            if (setup && !pwrite) begin
                case (paddr)
                    CTRL:         prdata <= {29'd0, spread_en, auto_cal, enable};
                    STATUS:       prdata <= {5'd0, vtc_trim, icp_trim, band, 3'd0, state, cause,
                                             cal_fail, cal_done, lol, lock};
                    FRACTION:     prdata <= {8'd0, fraction};
                    SPREAD_STEP:  prdata <= {19'd0, spread_step};
                    BIAS_WAIT:    prdata <= {16'd0, bias_wait};
                    SETTLE_WAIT:  prdata <= {16'd0, settle_wait};
                    LOCK_WAIT:    prdata <= {16'd0, lock_wait};
                    DRIFT_MARGIN: prdata <= {26'd0, drift_margin};
                    KVCO_LIMITS:  prdata <= {16'd0, kvco_max, kvco_min};
                    TAP_COUNTS:   prdata <= {4'd0, count_high, count_low};
                    MID_COUNT:    prdata <= {18'd0, count_mid};
                    VTC_TABLE:    prdata <= vtc_table;
                    default:      prdata <= '0;
                endcase
            end
        end
    end

endmodule
