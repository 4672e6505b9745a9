# Oscillator bench

The vco bench (`model/oscillator.py vco`) measures the oscillator as it sits in the PLL and signs off the rows range_low, range_high, band_overlap and kvco_flatness, with three rows of the project's own for oxide stress and band placement. Every figure it prints comes from the schematic with estimated wire loads, unless a run of the extracted bank or varactor is named.

## Deck

The deck holds the blocks of sigtide_pll that the tank sees, with the same wire loads:

| part | in the deck |
|---|---|
| supply | avdd from {vdd} through 50 mohm |
| bias and regulator | sigtide_bias, sigtide_ldo and sigtide_vbias, ldo_en high through 1 kohm, vref and vcal_mid as in sigtide_pll; ib_cp ends in a diode like the pump's input |
| oscillator | sigtide_vco (coil, core, varactors, bank), band bits through 1 kohm with 100 ps edges |
| control voltage | a stepped source through 200 ohm onto sigtide_loop_filter |
| next stages | sigtide_cml with 100 fF a side, sigtide_div_buffer into the MMD's first cell (p0 low, as at ratio 28) with the second cell's clock gates (11 fF) as its load, sigtide_div_retime on vreg |

The MMD's three later cells were dropped from the deck once the drawn cells made it slower. In band 8 at tt they moved the tank by 8 kHz (0.003 ppm) and its amplitude by 0.1 mV in a 60 ns run, and they took 38% of its CPU time.

Each run starts from an operating point with the tank 10 mV apart, and runs trap with a 7 ps maximum step, about 50 steps a cycle at 2.8 GHz.

## Schedule

One transient is run for each band. vctrl starts at 0.40 V and is stepped up through the seven points to 1.20 V. The first point is read 40 ns after the start, which lets the LDO recover from the oscillator's start-up current, and every later point is read after a wait set from the measured settling of the varactor gate bias. A read window is 2.5 ns, about seven cycles, and the frequency is taken from the rising zero crossings of v(tank_p) - v(tank_n).

Three effects set the schedule:

- The varactor gate sits on the tank through its coupling capacitor and on vbias through its gate resistor, so after a vctrl step the gate-to-channel bias settles with the time constant of that resistor and capacitor. A reference run in band 8 steps vctrl from 0.80 to 0.93 V and follows the cycle mean of the gates less vctrl in four-cycle groups. An exponential fit from 3 ns after the step on gives its time constant (vco.gate_tau_ns) and the time at which it comes within 5% of its change (vco.settle_ns), which the fit extrapolates when the run is shorter. The wait is that time rounded up to 0.5 ns, kept between 12 and 14 ns for CPU time, and vco.gate_lag_pct gives the share of the step still left in the middle of a read window.
- The gate bias filter of sigtide_vbias (625 kohm and 20.6 pF, 13 us) keeps the charge that each step moves through the gate resistors, so vbias climbs about 4 mV a step through a band. A reading therefore gives vctrl as the static control voltage with the same mean gate-to-channel bias and vbias at rest: vbias at the operating point less the gates' cycle mean plus vctrl. This also takes out what is left of the gate's settling. The source is set ahead of each point by what the previous band needed, so the readings land within a few mV of 0.40 to 1.20 V (vco.vctrl_low_v, vco.vctrl_high_v). A band's frequencies at 0.40 and 1.20 V are taken along its end segments, which may fall up to 20 mV short of either end.
- The core's tail mirror gate (44.6 kohm) recovers from the start-up over a few hundred ns, and the frequency creeps up meanwhile, about 0.02 MHz/ns at tt in band 8. The reference run holds band 8 at 0.80 V for as long as a band run lasts and reads it in back-to-back windows. A quadratic fit of that frequency against time gives the creep since the first read, which is taken off every reading of every band (vco.creep_mhz is the creep at the last read).

## Side runs

- Swing: at the end of the reference run, 100 kohm from vcal_mid to ground lifts vreg by about 35 mV, which leaves vbias alone. The swing-to-frequency sensitivity is the frequency change over the change of the single-ended tank amplitude, in band 8 at 0.93 V, with the creep taken off at its rate at that time.
- Drift: after the band runs, every band whose frequency at 0.80 V lies in 2.75 to 2.85 GHz gets two runs at -40 and 125 C (a `.temp` line after the corner header, which ngspice takes over the header's own; the bench checks the temperature in the log) at 0.80 V, at the corner's process and supply. vtc comes from the bias, whose slope code is the band's from model/fits/vtc_trim.txt, as in every other run. Each band and temperature has a run of its own with the same 40 ns start, because after a band change within a run the bank settles differently cold and hot.

## Figures

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | frequency of band 0 at 0.40 V and of band 15 at 1.20 V |
| overlap_mhz | smallest overlap of adjacent bands that both reach into 2.75 to 2.85 GHz, or whose gap falls inside it |
| overlap_bN_bM_mhz | overlap of each adjacent pair: top of the lower band less the bottom of the upper |
| kvco_dev_pct | largest departure of a segment slope from its band's mean slope over 0.40 to 1.20 V, worst band |
| kvco_bN_mhz_per_v, kvco_dev_bN_pct | mean gain and deviation of each band |
| varactor_oxide_v, varactor_gate_peak_v | largest gate minus vctrl over the cycle, and largest absolute gate voltage, every band from the first read on |
| switchN_stress_v, switch_stress_v | largest voltage from the gate of xbank.xswN to its left, right or body terminal |
| tank_amp_min_v, tank_amp_max_v | single-ended tank amplitude, half the peak-to-peak of each side |
| cml_swing_min_v, cml_swing_max_v | single-ended peak-to-peak at the CML outputs |
| swing_to_freq_mhz_per_v | frequency change per volt of single-ended tank amplitude, vreg moved |
| drift_bN_mhz, drift_bands | frequency at 125 C less that at -40 C at 0.80 V, each band in 2.75 to 2.85 GHz at 0.80 V, and the count of such bands |
| drift_mhz | the largest of those in size, with its sign (also the header of curves.txt for the model's fit) |
| vtc_cold_v, vtc_hot_v | lowest vtc at -40 C and highest at 125 C over the drift runs |
| tcomp_oxide_v | largest gate minus vtc of the compensation pair over the cycle in the drift runs |
| band_margin_bN_mhz, band_margin_mhz | band range less the larger step to a neighbour at 0.80 V, the 14 MHz spread and twice the band's drift plus 1.4 MHz of count error; a band without a drift run takes the largest drift |
| lock_band, lock_vctrl_v | band whose 0.80 V frequency is nearest 2.793 GHz, and the vctrl of 2.793 GHz in it |
| settle_ns, gate_tau_ns, wait_ns, gate_lag_pct | settling of the gate bias to 5% of a step and its time constant, wait used after each step, and the share of the step left at the reads |
| creep_mhz | creep taken off the last read of a band |
| cpu_minutes | CPU of the bench and its ngspice runs |

Other benches import `oscillator_deck`, `band_points` (the vctrl and frequency of one band at given rising vctrl values, with its own held run for the creep) and `find_band` (the band holding a target nearest 0.80 V, from single reads at 0.80 V).

## Results

From `signoff sim signoff/sigtide.toml vco --corner C` on the schematic with estimated wire loads, after the oscillator and bank redesigns were merged. The CPU time is over 6 minutes a corner, because the divider path is about 70% of each step's cost and every band needs its own start, and the bench's time-out is 90 minutes.

| figure | unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low, band 0 at 0.40 V | GHz | 2.5837 | 2.4680 | 2.7029 |
| range_high, band 15 at 1.20 V | GHz | 3.1483 | 3.0220 | 3.2717 |
| band_overlap, pairs in 2.75 to 2.85 GHz | MHz | 31.9 | 28.4 | 34.2 |
| kvco_flatness, worst band | % | 21.7 | 32.1 | 19.7 |
| vco_varactor_oxide, gate minus vctrl | V | 1.542 | 1.395 | 1.625 |
| varactor gate, absolute peak | V | 2.007 | 1.858 | 2.093 |
| vco_switch_oxide, worst switch | V | 1.623 | 1.547 | 1.661 |
| vco_band_margin, worst band | MHz | -68.5 | -73.1 | -65.8 |
| drift, band 8 at 0.80 V, 125 less -40 C | MHz | -40.2 | -40.2 | -41.2 |
| band holding 2.793 GHz nearest 0.80 V |  | 6 | 10 | 2 |
| vctrl of 2.793 GHz in that band | V | 0.937 | 0.812 | 0.881 |
| Kvco, band 0 | MHz/V | 68.4 | 62.6 | 73.9 |
| Kvco, band 15 | MHz/V | 103.7 | 93.0 | 113.8 |
| overlap, bands 0 and 1 | MHz | 29.5 | 24.8 | 34.2 |
| tank amplitude, single-ended, least | V | 0.574 | 0.383 | 0.670 |
| tank amplitude, single-ended, most | V | 0.669 | 0.576 | 0.720 |
| CML single-ended peak to peak, least | V | 0.384 | 0.383 | 0.379 |
| swing to frequency, vreg moved, band 8 at 0.93 V | MHz/V | -251 | -190 | -312 |
| gate bias settling to 5% of a step | ns | 3.6 | 3.9 | 3.6 |
| gate bias time constant | ns | 11.4 | 9.7 | 14.5 |
| wait after each step | ns | 12.0 | 12.0 | 12.0 |
| creep taken off the last read | MHz | 0.97 | 2.00 | 0.50 |
| CPU of the bench | min | 16.6 | 14.9 | 18.9 |

The band_margin row is missed at every corner and kvco_flatness at ss_hot in band 0 (see the note on band margin). The absolute gate peak passes 1.98 V at tt and ff_cold, while the oxide sees the gate less vctrl, at most 1.63 V.
