// avdd with a sinusoidal ripple, and the LDO's vreg that carries it through the LDO's rejection.
`timescale 1ps / 1fs

module sigtide_model_supply (
    input  logic ldo_en,
    output real  avdd,
    output real  vreg
);

    import sigtide_model_pkg::*;

    localparam real PI = 3.14159265358979323846;
    localparam real MAX_STEP_PS = 1000.0;
    localparam int  STEPS_A_PERIOD = 32;

    real avdd_nominal_v, vreg_nominal_v, rejection;
    real ripple_amplitude_v, ripple_frequency_hz;   // may be changed during a run
    bit  ready = 1'b0;

    initial begin
        load();
        avdd_nominal_v      = get("avdd_v");
        vreg_nominal_v      = get("ldo_vreg_v");
        rejection           = 10.0 ** (-get("ldo_rejection_db") / 20.0);
        ripple_amplitude_v  = get("ripple_amplitude_v");
        ripple_frequency_hz = get("ripple_frequency_hz");
        ready = 1'b1;
    end

    task automatic update();
        avdd = avdd_nominal_v + ripple_amplitude_v * $sin(2.0 * PI * ripple_frequency_hz * $realtime * 1e-12);
        vreg = ldo_en === 1'b1 ? vreg_nominal_v + (avdd - avdd_nominal_v) * rejection : 0.0;
    endtask

    always @(ldo_en)
        update();

    // The ripple is sampled 32 times a period, and at least every nanosecond.
    always begin
        wait (ready);
        update();
        if (ripple_amplitude_v == 0.0 || ripple_frequency_hz <= 0.0)
            @(ripple_amplitude_v or ripple_frequency_hz);
        else if (1e12 / ripple_frequency_hz / STEPS_A_PERIOD < MAX_STEP_PS)
            #(1e12 / ripple_frequency_hz / STEPS_A_PERIOD);
        else
            #(MAX_STEP_PS);
    end

endmodule
