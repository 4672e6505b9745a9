// Reference-clock and divided-clock logic of the PLL.
module sigtide_logic (
    input  logic        ref_clk,      // 100 MHz
    input  logic        rst_n,        // asynchronous assert, released on ref_clk inside
    input  logic        div_clk,      // divided clock, at most 117 MHz
    input  logic        psel, penable, pwrite,
    input  logic [5:0]  paddr,        // byte address, 32-bit registers at multiples of 4
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        lock,         // ref_clk domain
    output logic        lol,          // sticky loss of lock, ref_clk domain
    output logic [3:0]  band,         // capacitor bank code; a higher code is a higher frequency
    output logic [3:0]  p,            // MMD modulus = 16 + p, div_clk domain
    output logic [4:0]  icp_trim,     // Icp = 83.8 uA x (40 + icp_trim) / 52
    output logic [1:0]  vtc_trim,     // slope of vtc, from the calibrated band's entry of VTC_TABLE
    output logic        cal_en,       // pump off, vctrl driven to the tap that cal_sel picks
    output logic [1:0]  cal_sel,      // 0: 0.55 V, 1: 0.80 V, 2: 1.05 V
    output logic        pfd_en, cp_en, ldo_en, vco_en
);

    logic        ref_rst_n;
    logic        enable, auto_cal, spread_en;
    logic [23:0] fraction;
    logic [12:0] spread_step;
    logic [15:0] bias_wait, settle_wait, lock_wait;
    logic [5:0]  drift_margin;
    logic [7:0]  kvco_min, kvco_max;
    logic [31:0] vtc_table;
    logic        lol_clear;
    logic [11:0] div_count;
    logic        lock_enable, lost;
    logic        cfg_req, cfg_ack, cfg_ack_sync;
    logic [4:0]  cfg_integer;
    logic [23:0] cfg_fraction;
    logic        cfg_mod_en, cfg_spread_en;
    logic [12:0] cfg_spread_step;
    logic        cal_done, cal_fail;
    logic [3:0]  cause;
    logic [4:0]  state_code;
    logic [13:0] count_low, count_mid, count_high;

    // REF_CLK RESET
    sigtide_sync ref_reset (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (ref_rst_n)
    );

    // REGISTERS
    sigtide_registers registers (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .enable       (enable),
        .auto_cal     (auto_cal),
        .spread_en    (spread_en),
        .fraction     (fraction),
        .spread_step  (spread_step),
        .bias_wait    (bias_wait),
        .settle_wait  (settle_wait),
        .lock_wait    (lock_wait),
        .drift_margin (drift_margin),
        .kvco_min     (kvco_min),
        .kvco_max     (kvco_max),
        .vtc_table    (vtc_table),
        .lol_clear    (lol_clear),
        .lock         (lock),
        .lol          (lol),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .cause        (cause),
        .state        (state_code),
        .band         (band),
        .icp_trim     (icp_trim),
        .vtc_trim     (vtc_trim),
        .count_low    (count_low),
        .count_mid    (count_mid),
        .count_high   (count_high)
    );

    // SEQUENCER
    sigtide_sequencer sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .auto_cal        (auto_cal),
        .spread_en       (spread_en),
        .fraction        (fraction),
        .spread_step     (spread_step),
        .bias_wait       (bias_wait),
        .settle_wait     (settle_wait),
        .lock_wait       (lock_wait),
        .drift_margin    (drift_margin),
        .kvco_min        (kvco_min),
        .kvco_max        (kvco_max),
        .vtc_table       (vtc_table),
        .div_count       (div_count),
        .lock            (lock),
        .lost            (lost),
        .lock_enable     (lock_enable),
        .cfg_req         (cfg_req),
        .cfg_ack         (cfg_ack_sync),
        .cfg_integer     (cfg_integer),
        .cfg_fraction    (cfg_fraction),
        .cfg_mod_en      (cfg_mod_en),
        .cfg_spread_en   (cfg_spread_en),
        .cfg_spread_step (cfg_spread_step),
        .band            (band),
        .icp_trim        (icp_trim),
        .vtc_trim        (vtc_trim),
        .cal_en          (cal_en),
        .cal_sel         (cal_sel),
        .pfd_en          (pfd_en),
        .cp_en           (cp_en),
        .ldo_en          (ldo_en),
        .vco_en          (vco_en),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .cause           (cause),
        .state_code      (state_code),
        .count_low       (count_low),
        .count_mid       (count_mid),
        .count_high      (count_high)
    );

    // ACKNOWLEDGE INTO REF_CLK
    sigtide_sync ack_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (cfg_ack),
        .q     (cfg_ack_sync)
    );

    // DIVIDER CONTROL ON DIV_CLK
    sigtide_divctl divctl (
        .div_clk         (div_clk),
        .rst_n           (rst_n),
        .cfg_req         (cfg_req),
        .cfg_ack         (cfg_ack),
        .cfg_integer     (cfg_integer),
        .cfg_fraction    (cfg_fraction),
        .cfg_mod_en      (cfg_mod_en),
        .cfg_spread_en   (cfg_spread_en),
        .cfg_spread_step (cfg_spread_step),
        .p               (p)
    );

    // LOCK DETECTION
    sigtide_lock_detect lock_detect (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .enable    (lock_enable),
        .lol_clear (lol_clear),
        .div_count (div_count),
        .lock      (lock),
        .lol       (lol),
        .lost      (lost)
    );

endmodule
