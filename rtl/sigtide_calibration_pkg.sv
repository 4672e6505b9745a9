// Calibration constants shared by the sequencer and the register block.
package sigtide_calibration_pkg;

    // NOMINAL OSCILLATOR GAIN
    // A Kvco window counts 8192 reference cycles at ratio 28, so K MHz/V over the 0.5 V between
    // the outer taps is K x 0.5 x 8192 / 2800 counts. The nominal is kept as that fraction so that
    // every limit taken from it is an exact integer quotient. 105 MHz/V is 153.6 counts.
    localparam int KVCO_NOMINAL_MHZ_PER_V     = 105;
    localparam int NOMINAL_COUNTS_NUMERATOR   = KVCO_NOMINAL_MHZ_PER_V * 4096;
    localparam int NOMINAL_COUNTS_DENOMINATOR = 2800;

    // BAND ACCEPTANCE
    // The drawn oscillator's gain at the outer taps is already 0.74 to 0.80 of its peak at ss_hot, so
    // the range ends at the taps. The nearest band holds the spread without an extension.
    localparam logic [5:0] RANGE_EXTENSION = 6'd0;  // 64ths of the tap span, added on each side

endpackage
