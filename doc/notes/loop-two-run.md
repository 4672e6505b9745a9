# Loop bench in two runs

The loop bench (`model/characterize.py loop`) closes the loop by the two-run method of the specification. A single transistor run that meets the lock rows does not fit in 15 CPU minutes a corner (see the note Loop simulation time). Every run is on the schematic with the wire loads of sigtide_pll, at the corner that signoff or `--corner` gives.

## Runs

| run | what is simulated | length | figures |
|---|---|---|---|
| calibration | whole transistor PLL, pump in calibration mode on one tap, divider control held in reset (ratio 28) | 25 ns for the search, read from 20 ns; 90 ns for the three points, read from 80 ns | preset_band, preset_vctrl_v, kvco_mhz_per_v |
| settling | transistor bias, LDO, vbias, PFD, pump and filter; oscillator and divider behavioural; divider control RTL | 2.0 us, loop closed at 120 ns | freq_error_ppm, phase_error_ps, vctrl_drift_mv, locked_vctrl_v, preset_error_mv |
| in lock | whole transistor PLL with the divider control RTL, started at locked_vctrl_v | 235 ns, loop closed at 120 ns | power_mw, lock_divided_edges, lock_judged_cycles, lock_lag_ps, lock_c1_step_mv, lock_freq_offset_ppm, lock_preset_error_mv |

Both loop runs close the loop the same way. The phase detector is enabled at 120 ns, the deck stops on the next divided edge, and the first reference edge is placed 0.3 ns after it, so the divider starts 0.3 ns ahead. The stop and the `alter` of the reference source replace the separate open-loop run of the first bench. ngspice logs the first stop of each transistor deck as "Too many iterations without convergence" followed by "tran simulation interrupted". A 30 ns deck at tt stopped at 20.2 ns and resumed differed from the same deck run straight through by at most 1.6 mV on clk_out_p and 0.12 mV on vctrl (schematic), so the stop does not disturb the run.

## Calibration

The band is chosen by the rule of the sequencer. A binary search from the top bit at the 0.80 V tap finds the highest band whose frequency is at or below 2.793 GHz (ratio 27.93), and the nearer of that band and the one above is taken. The chosen band is then measured again at all three taps, 0.55, 0.80 and 1.05 V. The preset vctrl is the root of a quadratic through those three points, and Kvco is the slope between the outer two. Each point takes its own run from the operating point, four or five for the search and three for the taps, so no run carries a band change, whose bank hold level settles in microseconds.

The search compares bands 30 MHz apart, so its runs read over 20 to 25 ns. The three points of the chosen band are read over 80 to 90 ns, about three time constants of the varactor gate bias (see the note Preset read before the oscillator settles). Divider control stays in reset through each calibration run, which holds the ratio at 28 with the modulator off. With p[3:0] tied to fixed levels instead, the operating point did not converge in band 4 at ff_cold (gmin and source stepping failed, and the transient operating point ran for over 5 CPU minutes).

## Settling run

The oscillator and the divider are one d_osc whose frequency is f(vctrl)/(16 + p). f(vctrl) is the piecewise-linear curve through the three calibration points, extended linearly past the outer two, and p comes from the divider control RTL in d_cosim, clocked by the divided clock as in the transistor deck. The divided clock reaches the transistor PFD at the vreg level of the calibration runs. The omitted blocks are replaced by their loads: the input devices of the oscillator and CML tail mirrors, and 470 ohm on vreg for the oscillator core's 3 mA.

The output frequency over the last microsecond is the time average of f(vctrl), which is exactly what d_osc integrates. The run fails unless 100 divided edges (plus or minus one) fall in that microsecond.

Not in the settling run: the varactor and well capacitance on vctrl, the oscillator's noise and supply pushing, the retimer's delay, and the slow drift of the transistor oscillator after the calibration read (see the note Preset read before the oscillator settles).

## Run in lock

The whole transistor PLL runs from locked_vctrl_v in the preset band. Over the first ten reference cycles after the phase detector is enabled it must show:
- exactly one divided edge in each reference cycle (lock_divided_edges = 10),
- 24 to 31 output cycles in each divided period, the range of the modulator,
- in every cycle whose divider lag is 100 ps or more either way, a step of vctrl with the sign of the lag, so that a lagging divider speeds the oscillator up and a leading one slows it down. At least four cycles must be judged (lock_judged_cycles).

The bench fails on any of the three. The step is the mean vctrl over 2.5 ns after the later of the two edges (plus 1 ns) less the mean over 2.5 ns before the earlier one, which removes the 14 mV of oscillator ripple on vctrl. The modulator moves the divided edge by a few hundred ps from cycle to cycle, so most cycles are judged. The mean lag over the ten cycles is printed, but it is not judged, because the modulator's phase over ten cycles outweighs the 0.3 ns start. The power row is read over the same ten cycles.

## Results

From `signoff sim signoff/sigtide.toml loop` at each corner, schematic, after the oscillator with 0.94 varactor coupling and the bank on vreg were merged. `make loop` at tt printed the same figures as signoff to the last digit, except cpu_minutes.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| freq_error_ppm | 100 | 36.6 | 26.7 | 32.2 | settling |
| phase_error_ps | 100 | 1.81 | 26.8 | 13.9 | settling |
| vctrl_drift_mv | 5 | 1.28 | 0.52 | 1.76 | settling |
| preset_error_mv | 30 | 2.17 | 0.68 | 1.64 | calibration and settling |
| power_mw | 50 (tt) | 15.19 | 12.84 | 17.69 | in lock |
| preset band, preset_vctrl_v | | 6, 0.942 V | 10, 0.820 V | 2, 0.882 V | calibration |
| kvco_mhz_per_v | | 87.3 | 91.1 | 83.3 | calibration |
| locked_vctrl_v | | 0.944 | 0.820 | 0.884 | settling |
| lock_divided_edges, lock_judged_cycles | 10, at least 4 | 10, 10 | 10, 10 | 10, 10 | in lock |
| lock_freq_offset_ppm | | 662 | 877 | -2038 | in lock |
| lock_preset_error_mv | | 21.2 | 26.9 | -68.3 | in lock |
| cpu_minutes | 15 | 13.47 | 10.66 | 13.26 | whole bench |

Every lock row is met at every corner. The run in lock shows how far the transistor oscillator has moved from its calibration read by 120 to 220 ns: 21 mV of vctrl at tt, 27 mV at ss_hot and -68 mV at ff_cold. Against a transistor loop, the preset would therefore miss the 30 mV of the preset row at ff_cold, and the row as printed does not show it.
