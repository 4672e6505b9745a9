# Crossings

The sign-off corners put slow devices with low supply and heat, and fast devices with high supply and cold. The specification's ranges also allow the crossings below, and each block's shortest testbench is run once at them, outside CI, before the corners count as closed. The headers come from benches/corner_header.sh, and every run reads the kit's ngspice settings from the root .spiceinit (SPICE_USERINIT_DIR set to the project root). All figures are from the schematic with estimated wire loads.

| crossing | devices | R and C | vdd (V) | temp (C) | header |
|---|---|---|---|---|---|
| slow and cold | ss | high | 1.71 | -40 | ss_cold |
| fast and hot at low supply | ff | low | 1.71 | 125 | ff_hot |
| passives high, cold | tt | high | 1.8 | -40 | cold_high_rc |
| passives low, hot | tt | low | 1.8 | 125 | hot_low_rc |

The passive crossings keep the supply at its nominal value, so that only the resistor and capacitor corner moves against the transistors.

## What was run

| block | testbench | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|---|
| divider path | benches/div_tb.sp | run | run | run | run |
| CML buffer | benches/cml_tb.sp | run | run | run | run |

## Divider path

| figure | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|
| static ratios 16, 24, 27, 28, 31 and the changing-ratio run | exact | exact | exact | exact |
| retimer setup (ps) | 250 | 243 | 290 | 256 |
| retimer hold (ps) | 196 | 164 | 146 | 165 |
| d clear of the previous clock edge (ps) | 110 | 119 | 72 | 106 |
| q delay (ps) | 174 | 115 | 145 | 133 |
| avdd, vreg current (mA) | 0.40, 0.21 | 0.47, 0.26 | 0.44, 0.22 | 0.49, 0.25 |

The flop needs 170 ps of setup and 45 ps of hold at ss_cold, its worst case. The same distances over -40 to 125 C and 1.71 to 1.89 V at tt, ss_hot and ff_cold are rows of signoff/sigtide.toml (retime_setup, retime_hold, retime_clear_before), so ss_cold and ff_hot stay covered by CI from then on.

What broke at ss_cold and was mended (the note "Divider path at ss_cold" has the details):

- The testbench found no operating point. It now starts from held clock inputs and set dynamic nodes.
- The first cell's end-of-cycle flop missed a clock edge, so the MMD output pulse was two cycles long. Its first-stage PMOS are now 2 um.
- The retimer's output fell to 0.75 V and stalled for a half cycle, because its precharge PMOS were too small. They are now 2 um.
- The retimer's setup was 194 ps against a need of about 195 ps. Its first stages were widened and its clock moved one stage later, which gives 250 ps against 170 ps.

## CML buffer

| figure | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|
| swing into 100 fF at 2.85 GHz, one side peak to peak (mV) | 430 | 364 | 420 | 380 |
| avdd current (mA) | 3.67 | 4.12 | 3.56 | 4.31 |

The buffer works at every crossing. The swing at ff_hot is 9% under the architecture's 400 mV and is still open (the note "CML output swing over the corners").
