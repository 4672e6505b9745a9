# Crossings

The sign-off corners put slow devices with low supply and heat, and fast devices with high supply and cold. The specification's ranges also allow the crossings below, and each block's shortest testbench is run once at them, outside CI, before the corners count as closed. The headers come from benches/corner_header.sh, and every run reads the kit's ngspice settings from the root .spiceinit (SPICE_USERINIT_DIR set to the project root). All figures are from the schematic with estimated wire loads.

| crossing | devices | R and C | vdd (V) | temp (C) | header |
|---|---|---|---|---|---|
| slow and cold | ss | high | 1.71 | -40 | ss_cold |
| fast and hot at low supply | ff | low | 1.71 | 125 | ff_hot |
| passives high, cold | tt | high | 1.8 | -40 | cold_high_rc |
| passives low, hot | tt | low | 1.8 | 125 | hot_low_rc |

The passive crossings keep the supply at its nominal value, so that only the resistor and capacitor corner moves against the transistors. `make headers` writes the first two, and the passive ones are written with `benches/corner_header.sh cold_high_rc > build/corners/cold_high_rc.spice` and the same for hot_low_rc. Each testbench is copied under build/ with only its corner include line changed.

## What was run

| block | testbench | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|---|
| divider path | benches/div_tb.sp | run | run | run | run |
| CML buffer | benches/cml_tb.sp | run | run | run | run |
| bias and LDO | benches/bias_ldo_tb.sp | run | run | run | run |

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

## Bias and LDO

The testbench was run unchanged but for its corner include line, from copies under build/. The LDO figures are at 7 mA unless stated.

| figure | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|
| vref (V) | 0.797 | 0.803 | 0.796 | 0.802 |
| multiplier current ib_ldo (uA) | 12.0 | 29.8 | 11.5 | 33.0 |
| ib_vco, ib_cml (uA) | 18.5 | 21.4 | 17.9 | 22.1 |
| vreg at 3 and 7 mA (V) | 1.444, 1.441 | 1.474, 1.467 | 1.443, 1.441 | 1.470, 1.465 |
| PSRR at 1 MHz, 3 and 7 mA (dB) | 29.8, 27.7 | 26.5, 22.7 | 32.8, 31.6 | 30.4, 28.8 |
| PSRR at 3 MHz (dB) | 20.3 | 16.5 | 23.8 | 23.7 |
| phase margin at 3 and 7 mA (deg) | 62.0, 66.4 | 55.4, 78.0 | 58.7, 58.8 | 45.4, 53.4 |
| dropout at 7 mA (mV) | 62 | 141 | 38 | 158 |
| 1.69 V supply with vref 5% high: vreg (V), headroom (mV), PSRR at 1 MHz (dB) | 1.513, 174, 20.5 | 1.532, 154, 15.5 | 1.512, 174, 21.0 | 1.528, 158, 16.8 |
| start-up settling of vreg (us) | 4.15 | 3.15 | 4.28 | 3.03 |
| CPU (s) | 38 | 30 | 38 | 27 |

Every case regulates and starts. These stay open, for the LDO's own notes:

- Rejection at 1 MHz is 22.7 to 31.6 dB at 7 mA against the architecture's 35 dB, and 16.5 to 23.8 dB at 3 MHz against 26 dB, worst at ff_hot. The same shortfall is listed at tt and ss_hot. At 50 MHz it is 7.9 to 14.8 dB against 6 dB.
- Dropout at 7 mA is 158 mV at hot_low_rc and 141 mV at ff_hot. The architecture's 150 mV is stated at ss_hot, where it holds, but the hot crossings with low resistors come to it or pass it.
- The phase margin at 3 mA falls to 45.4 deg at hot_low_rc.
- vreg is 1.474 V at 3 mA at ff_hot, 1.836 times vref. The taps rows (1.79 to 1.835, their own bench with the varactor bias connected) have not been run at the crossings.
- The multiplier's own current spans 11.5 to 33.0 uA, a factor of 2.9, which the vref/R currents (17.9 to 22.1 uA) do not follow, as intended.
