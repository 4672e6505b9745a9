# Linear loop model and its bench

The model bench (`model/characterize.py model`) measures the loop's parameters on the transistor blocks at the corner it runs at, and model/loop.py turns them into the loop's bandwidth, phase margin and supply-ripple jitter. Under signoff every deck reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and outside it the headers in build/corners.

## Loop equations

The filter is R in series with C1, both in parallel with C2, so the zero is 1/(2 pi R C1) and the pole (C1 + C2)/(2 pi R C1 C2). The open-loop gain is

    G(s) = Icp Kvco Z(s) / (N s)

with Icp in A, Kvco in Hz/V and N = 27.93. Bandwidth is the highest frequency at which |G/(1 + G)| falls through 1/sqrt(2), and phase margin is 180 deg plus the phase of G where |G| falls through 1. Both are found on a log grid from 1 kHz to 10 GHz and refined by bisection. The nominal loop (135 uA, 80 MHz/V, 18 kohm, 28 pF, 3.1 pF) gives 1.00 MHz unity gain, 54.96 deg and 1.62 MHz, as the architecture's table has it.

For supply ripple the oscillator's open-loop deviation S(f) per volt of avdd becomes a phase of S A / f radians, cut by the error transfer 1/(1 + G). At the output that is

    J(f) = 2 S(f) A |1/(1 + G)| / (2 pi f f0)

peak to peak, with A = 20 mV and f0 = 2.793 GHz.

## Trim rule

The sequencer counts the oscillator at the 0.55 V and 1.05 V taps and divides the difference by 0.5 V. It knows Icp only as 135 uA, so the trim factor is 80 MHz/V over the counted Kvco, rounded to the nearest 0.05 step and held inside 0.70 to 1.45 (codes 0 to 15). loop.trim_code holds this rule, and the model bench applies it to the Kvco it measures.

## Measurements

| parameter | how it is measured |
|---|---|
| lock band | oscillator.find_band, the band whose frequency at 0.80 V is nearest 2.793 GHz |
| Kvco | oscillator.band_points of the lock band at 0.35 to 1.25 V, with the start-up creep taken off by its held run. The local slope at 0.40, 0.80 and 1.20 V is taken between the readings 50 mV either side, over the vctrl that they reached. The calibration Kvco uses the frequencies at 0.55 and 1.05 V, interpolated between readings |
| Icp | sigtide_pfd and sigtide_cp with sigtide_bias, sigtide_ldo and sigtide_vbias, the filter on the output, and the output held at 0.40, 0.80 and 1.20 V through 10 ohm. The divided clock alternates 1 ns behind and ahead of the reference, and Icp is the difference of the charges of the last two cycles over 2 ns (see the note on the pump current) |
| R, C1, C2 | .ac of sigtide_loop_filter at 0.40, 0.80 and 1.20 V, fitted by linear least squares on the admittance. The fit must match the simulated impedance within 1% from 10 kHz to 100 MHz |
| supply transfer | supply.transfer, the open-loop avdd-to-frequency transfer over every path, at 24 log-spaced frequencies from 100 kHz to 50 MHz |

## Operating points

Bandwidth and phase margin are printed under bandwidth_mhz and phase_margin_deg for five loops, and each value is held to the rows:
- 0p40, 0p80 and 1p20 use the local Kvco, Icp and filter at that vctrl;
- edge_0p40 and edge_1p20 use 0.7 times the calibration Kvco, a band edge whose local gain sits 30% under the average, with the pump and filter at that vctrl.

The ripple jitter is the worst over frequency and over four loops: the three measured points and the budget's reading, 0.8 times 135 uA times 80 MHz/V with the filter at 0.80 V. The worst frequency and the figure at each frequency are printed as well. The CML buffer's delay per volt of avdd moves the output outside the loop, and its share (ripple_cml_pp_ps) and the sum with it (ripple_with_cml_pp_ps) are printed beside the row, not in it.

## Acceptance and gain ratio

The operating points now follow the sequencer's acceptance rule, and the bench prints each step of it:
- accept_tap_*_mhz and accept_half_count_*: the lock band at the three taps, and each half's count difference over the 8192-cycle window;
- accept_extension_mhz, accept_window_*_mhz: the tap span widened by RANGE_EXTENSION 64ths of itself a side (now 0), rounded down to whole counts as the sequencer does;
- accept_edge_*_mhz: the window less DRIFT_MARGIN (13 counts), where both spread ends must fall;
- accept_reach_*_mhz and lock_point_*_v: the edges widened again by the 3 MHz of residual drift and a compare count, the range where the locked loop can sit;
- reach_low_* and reach_high_*: the part of that range each half's trim code can hold, in MHz and V.

gain_ratio is the largest over the smallest Icp Kvco of all operating points, multiplied by three carried factors that the points themselves do not hold, each printed beside it: gain_carried_trim_step (half a step at the coarser of the two halves' codes, 0.5/(40 + code)), gain_carried_count (one count over the smaller half's count difference) and gain_carried_vref (1.03, vref's spread at 3 sigma, since Icp is vref across a resistor and the trim sees only Kvco). gain_ratio_points is the ratio before the factors.

## Results

Figures from `signoff sim signoff/sigtide.toml model` at each corner, with the oscillator, bank and supply bench as merged at that time. Every figure is from the model fed by schematic block runs with estimated wire loads.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock band, calibration Kvco | | 6, 86.9 MHz/V | 10, 89.9 MHz/V | 1, 59.0 MHz/V |
| icp_trim, Icp at 0.80 V | | 4, 121.9 uA | 4, 103.2 uA | 13, 215.4 uA |
| R, C1, C2 | | 17.99 kohm, 28.01 pF, 3.104 pF | 21.50 kohm, 31.39 pF, 3.478 pF | 15.06 kohm, 24.80 pF, 2.749 pF |
| local Kvco at 0.40, 0.80, 1.20 V | | 56.3, 90.9, 51.6 MHz/V | 50.3, 96.4, 51.9 MHz/V | 84.7, 64.8, -38.0 MHz/V |
| bandwidth at 0.40, 0.80, 1.20 V | 1.2 to 3.2 MHz | 1.08, 1.66, 1.00 MHz | 0.95, 1.71, 0.98 MHz | 2.30, 1.79 MHz, none at 1.20 V |
| bandwidth at the band edges, gain 30% under the average | 1.2 to 3.2 MHz | 1.16, 1.16 MHz | 1.16, 1.17 MHz | 1.22 MHz at 0.40 V |
| phase margin, lowest of the loops | 50 deg | 52.3 deg | 53.5 deg | 51.0 deg, none at 1.20 V |
| ripple jitter, worst frequency | 4 ps | 8.56 ps at 0.51 MHz | 10.84 ps at 0.51 MHz | no figure |
| CML buffer share, beside the row | | 0.06 ps | 0.08 ps | no figure |
| CPU time of the bench | | 7.1 min | 6.6 min | stopped at the Kvco check |

At ff_cold the bench stops with a failure, because the lock band's frequency falls above 1.07 V (2.7951 GHz at 1.065 V, 2.7941 GHz at 1.167 V, 2.7903 GHz at 1.267 V), so the loop has no negative feedback at 1.20 V. The ff_cold figures at 0.40 and 0.80 V in the table come from the bench's own functions run on those readings with the pump at code 13 and are not printed by the bench.

The bandwidth row is missed at tt and ss_hot. Kvco peaks at the band centre and falls to 52 to 62% of the calibration average at 0.40 and 1.20 V, so the loop gain at the band edges is lower than the 30% that the plan allowed. Even a band edge with exactly 30% less gain gives 1.16 MHz with the nominal filter. The phase margin row is met everywhere.

The ripple row is missed because the oscillator's open-loop transfer from avdd is 1.9 MHz/V (tt) and 2.4 MHz/V (ss_hot) at 0.5 MHz, against the 0.7 MHz/V of the budget. At tt the band centre alone gives 5.2 ps and the budget's gain (0.8 times the nominal product) 6.5 ps.
