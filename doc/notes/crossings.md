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
| oscillator | benches/vco_tb.sp | run | run | run | run |
| PFD, pump and filter | benches/pfd_cp_tb.sp | run | run | run | run |

Not run at the crossings: the closed loop, the calibration tap and taps testbenches, and the bank and varactor testbenches, whose switch stress at ss_cold and ff_hot is in the note on the bank's switch stress.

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

## Oscillator

The oscillator with its bank, varactors, LDO stand-in and vbias, over all 16 bands and seven vctrl points in the bands around the lock band.

| figure | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|
| range over 16 bands (GHz) | 2.472 to 3.034 | 2.664 to 3.199 | 2.456 to 3.009 | 2.680 to 3.220 |
| lock band, vctrl for 2.793 GHz (V) | 10, 0.733 | 4, 0.769 | 10, 0.975 | 3, 0.888 |
| Kvco deviation, worst of the lock band and its neighbours (%) | 20.0 | 21.9 | 18.4 | 22.6 |
| overlap of the lock band with its neighbours (MHz) | 30.9, 31.2 | 32.4, 34.5 | 28.0, 28.3 | 34.9, 34.0 |
| tank amplitude (V) | 0.56 to 0.67 | 0.55 to 0.64 | 0.60 to 0.69 | 0.53 to 0.64 |
| least varactor gate swing (V) | 0.52 | 0.50 | 0.56 | 0.48 |
| largest gate to vctrl, oxide (V) | 1.668 | 1.475 | 1.679 | 1.479 |
| largest absolute gate voltage (V) | 2.103 | 1.907 | 2.113 | 1.913 |
| pushing from vreg (MHz/V) | -172 | -103 | -157 | -113 |
| swing to frequency (MHz/V) | -214 | -70 | -190 | -100 |
| CPU (s) | 88 | 89 | 86 | 92 |

The range covers 2.75 to 2.85 GHz with overlapping bands, Kvco stays within 30% and the oxide within 1.98 V at every crossing. These stay open:

- Pushing from vreg is -103 to -172 MHz/V against the 30 MHz/V of the architecture, as at the sign-off corners.
- The swing-to-frequency sensitivity is -214 MHz/V at ss_cold and -190 MHz/V at cold_high_rc against 100 MHz/V, so the cold cases are where it must be cut.
- The absolute gate voltage reaches 2.11 V when cold. The oxide rule is read on gate minus vctrl, which holds, and the absolute figure is printed beside it.

## PFD, pump and filter

| figure | ss_cold | ff_hot | cold_high_rc | hot_low_rc |
|---|---|---|---|---|
| Icp at trim 6 (uA) | 125.5 | 147.7 | 122.8 | 149.2 |
| trim ratio at codes 0 and 15 | 0.700, 1.450 | 0.699, 1.457 | 0.700, 1.450 | 0.699, 1.455 |
| Up/Dn mismatch at 0.4, 0.8, 1.2 V (%) | 0.95, 0.89, 1.69 | 5.14, 2.72, 2.57 | 0.77, 0.44, 1.27 | 2.82, 1.40, 1.50 |
| offset at 0.8 V (ps) | 18.4 | 14.4 | 15.8 | 1.6 |
| up and dn pulse at zero phase (ps) | 817, 824 | 470, 468 | 633, 634 | 567, 567 |
| calibration settling lo, mid, hi (ns) | 1342, 444, 2813 | not reached, 521, 906 | 1279, 324, 1913 | not reached, 452, 1029 |
| calibration error lo, mid, hi at the read time (mV) | 18, 9, -87 | 34, 10, -19 | 17, 7, -38 | 26, 9, -21 |
| CPU (s) | 340 | 372 | 408 | 396 |

The pump's sign and trim range hold everywhere. These broke and are open:

- Up/Dn mismatch is 5.14% at 0.4 V at ff_hot and 2.82% at hot_low_rc against the 2% of the architecture, which the random jitter budget assumes. It is under 2% at ss_cold and cold_high_rc (1.27% worst).
- In calibration mode the filter never falls to the 0.56 V crossing of the low tap at ff_hot and hot_low_rc (0.584 and 0.576 V at the read time), so the testbench prints no low-tap settling time there.
- The high tap settles in 2.8 us at ss_cold and is still 87 mV short at the read time, against the 0.5 us of the architecture.
