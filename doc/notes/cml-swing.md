# CML output swing over the corners

The CML buffer's tails are mirrored from ib_cml, which is vref across res_high_po, and its loads are res_high_po too, so the swing follows vref and the ratio of two resistors of the same kind. benches/cml_tb.sp drives the buffer from a 0.6 V peak tank sine at 2.85 GHz through 100 Ohm, with the real bias cell and 100 fF on each output. The figures below are from the schematic, run outside signoff with the kit's ngspice settings.

| corner | swing, one side, peak to peak (mV) | avdd current (mA) | ib_cml (uA) | input capacitance (fF) | delay (ps) |
|---|---|---|---|---|---|
| tt | 404 | 3.91 | 19.9 | 9.3 | 30 |
| ss_hot | 407 | 3.37 | 17.1 | 9.6 | 38 |
| ff_cold | 398 | 4.51 | 23.1 | 9.1 | 23 |
| ss_cold | 430 | 3.67 | 18.5 | 9.8 | 33 |
| ff_hot | 364 | 4.12 | 21.5 | 9.0 | 27 |
| tt, high R and C, -40 C | 420 | 3.56 | 17.9 | 9.6 | 32 |
| tt, low R and C, 125 C | 380 | 4.31 | 22.2 | 8.9 | 28 |

The swing spans 364 to 430 mV against the 400 mV of the architecture. The low end is ff_hot (ff, low R and C, 1.71 V, 125 C), 9% under, and tt with low R and C at 125 C gives 380 mV, so the loss comes with heat and low resistors. Its cause has not been traced, and the buffer was not changed. The tank sine and its source resistance are the same at every corner, so these figures do not include the tank amplitude's own spread.
