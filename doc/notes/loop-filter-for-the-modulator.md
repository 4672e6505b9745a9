# Loop filter for the modulator

The filter and pump are sized for the MASH 1-1-1's kick on vctrl. Each reference cycle the modulator moves the divided edge by up to about two oscillator periods, and the pump puts that charge on C2, so the oscillator steps by about Kvco Icp T0 / C2 for each period of edge motion. The first filter (27 kohm, 18 pF, 0.8 pF of MIM, about 1.6 pF at vctrl, 135 uA) stepped 2.3 to 2.6 MHz a period, so spread tracking read over each reference cycle missed at 14.7 to 20.1% and the MASH term of random jitter was 1.8 to 2.5 ps.

| element | value | note |
|---|---|---|
| R | 22 kohm | five 4.4 kohm segments of res_high_po_1p41, l = 17.83 um |
| C1 | 150 pF | 25 units of cap_mim_m3_1, 54.77 um square |
| C2 | 3.2 pF of MIM | one 40 um square unit, about 4.0 pF at vctrl with the varactors, well and wiring |
| Icp | 83.8 uA x (40 + icp_trim) / 52 | 5 bits on t0 to t4, reset code 12, steps of 1.4 to 2.5%, 64.5 to 114 uA |

The zero is at 48 kHz and the pole at 1.85 MHz (tt, fitted at 0.80 V). C2 is set by the kick, R by the phase margin at the highest-gain point at ss_hot, where RC is 1.27 times nominal and the pole moves toward the unity gain, and C1 puts the zero far enough below the lowest unity gain that it costs little margin.

## Pump trim

The trim DAC is the half-scale copy of the output current that the first pump already had, now with 40 fixed units and five binary-weighted bits. A unit is one 6.25 um finger of pfet_01v8_lvt at 2 um, beside the reference mirror's 20 um fingers, so it carries 1.05 uA and the output 2.11 uA. The mirrors and output sources are unchanged, so the up/dn mismatch and headroom are those of the first pump, and the largest DAC current falls from 98 to 75 uA. Icp at code 12 is 4.8% over 110 uA at tt, where the first pump's code 6 was 0.2% over 135 uA, so the 6.25 um fingers carry more current per micron than the reference's 20 um ones. The benches measure it and the model takes it as its pump factor. The output sources later went from 40 to 31 fingers for the stronger varactor, with the DAC unchanged (see the note on pump current for the stronger varactor), so the figures below are those of the 110 uA pump.

From benches/pfd_cp_tb.sp at 1.71 V, schematic:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at code 12, 0.80 V | 115.3 uA | 95.6 uA | 138.2 uA |
| code 0 and code 31 against code 12 | 0.769, 1.366 | 0.769, 1.368 | 0.769, 1.366 |
| worst up/dn mismatch, 0.40 to 1.20 V | 1.21% | 2.23% | 1.43% |
| vctrl settling to within 10 mV of the lo, hi and mid taps | 7.75, 7.41, 0.80 us | over 8 us, over 8 us, 0.37 us | 5.0, 5.8, 0.9 us |
| vctrl error 2.5 us after the tap change, lo, hi, mid | 17.2, -22.8, 6.2 mV | 22.9, -23.6, 6.7 mV | 14.8, -22.2, 5.4 mV |

The ideal ratios are 40/52 = 0.769 and 71/52 = 1.365. The ss_hot mismatch was 2.35% with the first trim. At two crossings, ff_hot and hot with low R and C (1.71 V), Icp at code 12 is 122.5 and 124.0 uA and the worst mismatch 4.96 and 2.63%, at 0.40 V (5.14 and 2.82% with the first trim).

Calibration settles more slowly. The replica buffer's loop gain of about 10 leaves a tenth of each tap step on vctrl, and that residue now decays with R C1 (3.3 us) instead of about 0.5 us. The sequencer waits 256 reference cycles (2.56 us) and then counts for 8192, so about 20 mV at the start of the count averages to about 1 mV over it. The 0.5 us settling budget of the pump is missed, as it was before for the lo and hi taps. With the LDO, bias and varactors in place (benches/cal_tap_tb.sp at tt), vctrl is 16.0 and -15.5 mV off 3 us after the change to lo and hi (7.8 and -3.9 mV with the first filter), while the tap loading moves vreg by +25.1 and -19.3 mV as before.

## Operating points

The set follows from the band acceptance rule of the sequencer and the residual drift after calibration:
- The band's range is judged from the counts at 0.55 and 1.05 V, extended by 19/64 of their span on each side, and a band is accepted when both spread ends, each moved in by the drift margin (4 counts of the 2048-cycle window, 5.47 MHz), fit inside.
- After calibration the oscillator can still drift 3 MHz (the band placement budget), and a count can be wrong by one (1.37 MHz), so the loop can sit 1.10 MHz beyond the judged range on either side. The bench prints the fit's uncompensated drift from -40 to 125 C beside it (about -40 MHz at every corner). Until the temperature compensation brings that down, a loop calibrated at one end of the range leaves the compliance range at the other, which no operating point covers.
- A spread centre below the middle tap takes the lower half's slope for the trim, one above it the upper half's, and within a count of the middle either can happen. Under each half's trim the loop can sit anywhere from the far end of the reach to half the spread, the drift and a count beyond the middle tap.
- Within each half's reach the model bench takes the loop at both ends and at every measured slope in between (the slopes of neighbouring readings at 0.35, 0.45, 0.55, 0.75, 0.85, 1.05, 1.15 and 1.25 V, placed at 0.40, 0.50, 0.65, 0.80, 0.95, 1.10 and 1.20 V), and at both spread ends of the lock point itself. The pump current is the measured one scaled to the half's code, and the filter is the fit nearest in vctrl.

The oscillator's gain is highest near 0.80 V and falls to 0.55 to 0.70 of it at 0.40 and 1.20 V, and the linear extension of the tap counts overshoots the real band ends. So at every corner the reach goes from 0.40 to 1.20 V, and the loop gain (Icp Kvco against 110 uA x 80 MHz/V) spans 1.8 to 1 at tt. The architecture's gain ratio of 1.4 cannot be reached with this oscillator and this acceptance rule, whatever the filter. It could be reached by ending the reach where the local gain is still about 0.8 of the peak (about 0.50 and 1.10 V), for example with a smaller range extension or a larger drift margin, at the cost of band placement range.

## Attempts

Filters were first worked on model/loop.py's equations with the committed oscillator fits (the two-ellipse curve of the lock band, local slope over 20 mV), R at 1.0, 1.198 and 0.835 and C at 1.0, 1.12 and 0.885 times nominal for tt, ss_hot and ff_cold, 0.82 pF of oscillator share on C2, Icp times R held, and the operating points above. These were scratch runs, not in the tree. The fits give lower gains at the band ends than the bench measures (37 to 45 against 47 MHz/V at 1.20 V), so these figures are pessimistic at the low end.

| filter (R, C1, C2 of MIM) | bandwidth (MHz) | phase margin, lowest (deg) | kick, highest (MHz) | MASH term, highest (ps) |
|---|---|---|---|---|
| 18 kohm, 150 pF, 4.2 pF (the architecture's example) | 0.57 to 1.37 | 56.4 | 0.89 | 0.71 |
| 22 kohm, 150 pF, 3.2 pF (built) | 0.70 to 1.67 | 53.6 | 1.11 | 0.88 |
| 24 kohm, 150 pF, 2.8 pF | 0.76 to 1.82 | 52.4 | 1.23 | 0.98 |
| 27 kohm, 150 pF, 3.2 pF | 0.86 to 1.96 | 45.9 | 1.11 | 0.90 |
| 39 kohm, 150 pF, 0.8 pF | 1.25 to 2.91 | 50.3 | 2.65 | 2.11 |

Then the tt model bench's measured loops of the built filter (Kvco, Icp and fitted node at every operating point) were taken with R, C1 and the MIM part of C2 changed and scaled to the other corners as above:

| filter (R, C1, C2 of MIM) | bandwidth (MHz) | phase margin, lowest (deg) | kick, highest (MHz) | MASH term, highest (ps) |
|---|---|---|---|---|
| 22 kohm, 150 pF, 3.2 pF (built) | 0.92 to 1.72 | 53.1 | 1.14 | 0.91 |
| 28.6 kohm, 150 pF, 2.6 pF | 1.21 to 2.15 | 46.5 | 1.34 | 1.08 |
| 29.7 kohm, 150 pF, 1.8 pF | 1.24 to 2.30 | 50.4 | 1.75 | 1.39 |
| 30.8 kohm, 150 pF, 1.4 pF | 1.27 to 2.40 | 52.4 | 2.08 | 1.64 |

No filter meets the bandwidth floor and the kick and MASH budgets together over this set, because the gain spans 1.8 to 1. A filter with the bandwidth floor met has a kick of at least 1.75 MHz, close to the first filter's, and would bring back the spread tracking and random jitter misses. The built filter keeps the kick and MASH budgets and the margin, and misses the bandwidth floor only at the operating points at the band ends.

## Runs

Every run is `signoff sim signoff/sigtide.toml BENCH --corner C --out build/signoff/filter/BENCH_C` on the circuits of 1243dc7, the model fed by schematic block runs with the bank and varactor pair extracted. The real-number model's pump law in the spread and step runs was the new one above, while the sequencer's trim arithmetic in the logic was still that of the 4-bit pump. The spread run's pump therefore sat at codes 7, 4 and 7 (tt, ss_hot, ff_cold), which the new law turns into 0.90, 0.85 and 0.90 of the reset current instead of the about 1.0 that the 5-bit trim would set, so its spread tracking reads about a tenth low.

| row | limit | first filter, tt / ss_hot / ff_cold | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| bandwidth, lowest to highest (MHz) | 1.2 to 3.2 | 1.39-2.56 / 1.26-2.42 / 1.52-2.56 | **0.94**-1.68 | **0.92**-1.64 | **1.00**-1.71 | model |
| operating points under 1.2 MHz | | | 2 of 12 | 3 of 13 | 1 of 12 | model |
| phase margin, lowest (deg) | 50 | 56.0 / 55.3 / 54.4 | 58.1 | 52.4 | 62.2 | model |
| random jitter, worst point (ps) | 2 | 2.36 / 1.99 / 2.67 | 1.80 | 1.61 | 1.86 | model |
| MASH term at the highest-gain point (ps) | 1.0 (budget) | 1.8 to 2.5 | 0.70 | 0.56 | 0.90 | model |
| kick at the highest-gain point (MHz) | 1.2 (budget) | 2.3 to 2.6 | 0.87 | 0.69 | 1.13 | model |
| loop gain over the points, lowest to highest | | | 0.61-1.11 | 0.49-0.96 | 0.79-1.31 | model |
| ripple jitter, worst (ps) | 4 | 3.19 / 5.99 / 2.43 | **4.44** | **8.41** | 3.61 | model |
| spread depth (%) | 0.45 to 0.55 | 0.501 | 0.507 | 0.508 | 0.506 | model |
| spread tracking (%) | 10 | 18.0 / 14.7 / 20.1 | 5.36 | 4.38 | 7.17 | model |
| ref_spur (dBc) | -42 | -90.7 / -85.1 / -98.0 | -104.9 | -97.2 | -115.7 | spur |
| ref_spur_mismatch, worst of 10 (dBc) | -42 | -67.8 (tt) | -83.1 | | | spur |
| lock frequency error, last 1 us (ppm) | 100 | 29.0 / 23.7 / 28.4 | 7.0 | 0.57 | 14.0 | loop, settling run |
| lock phase offset, last 32 cycles (ps) | 100 | 1.3 / 20.8 / 15.1 | 14.9 | 30.0 | 0.29 | loop, settling run |
| lock vctrl drift, last two 0.5 us windows (mV) | 5 | 0.64 / 0.29 / 0.38 | 0.16 | 0.51 | 0.09 | loop, settling run |
| model agreement (%) | 20 | 11.4 / 15.4 / 13.3 | 4.2 | 7.8 | 6.7 | loop, settling run and model |
| loop preset (mV) | 30 | 3.1 / 2.1 / 3.2 | 1.5 | 0.8 | 1.7 | loop |
| power at lock (mW) | 50 (tt) | 15.9 / 13.5 / 18.4 | 15.8 | 13.5 | 18.3 | loop, run in lock |
| kick per period of divider lag, median and largest (MHz) | | | 0.99, 1.09 | 0.75, 0.94 | 1.29, 1.43 | loop, settling run |
| Kvco Icp T0 / C2 with the settling run's node (MHz) | | | 0.99 | 0.80 | 1.35 | loop |
| CPU minutes, model bench | | 7.9 / 7.5 / 8.6 | 8.3 | 7.1 | 8.2 | |
| CPU minutes, loop bench | | 11.8 / 10.7 / 13.0 | 12.1 | 9.8 | 12.7 | |

The ripple row is worse where the loop is narrower, as the architecture expected for the supply path as it stands (about 10 dB short at ss_hot from 0.5 to 2 MHz). Random jitter is now set at each corner by the lowest-bandwidth point, where the oscillator and LDO terms are least suppressed (tt 1.09 and 1.19 ps, ss_hot 0.94 and 1.06 ps, ff_cold 1.33 and 0.97 ps), and the MASH term is 0.29 to 0.57 ps there (0.40 ps at tt).

The settling run's kick per period of divider lag is the median over the 55 to 57 cycles of its last microsecond with at least half a period of lag. It matches Kvco Icp T0 / C2 taken with that run's pump current, its control node and the calibration slope at the locked level (0.99 against 0.99 MHz at tt, 0.75 against 0.80 at ss_hot, 1.29 against 1.35 at ff_cold). The settling run's node has no varactors, since its oscillator is behavioural, so its C2 is 3.0 to 3.8 pF against the 3.7 to 4.4 pF that the model bench fits with the oscillator on vctrl, and its kick is the higher one. At ff_cold it is 1.29 MHz against the 1.2 MHz budget, while the model bench's 1.13 MHz holds it.

The zero now sits at 36 to 65 kHz. The drift row's two windows at the end of the 2 us settling run move 0.09 to 0.51 mV, because each run starts within 1.7 mV of its settled level, so the slow tail that the low zero brings has little to settle.

## Open points

- The bandwidth row misses at the band-end operating points (0.40 V and 1.20 V), whose loop gain is 0.5 to 0.6 of the peak. The filter cannot close it together with the kick and MASH budgets. A narrower reach from the acceptance rule, or a flatter oscillator gain, would. With the reach ended at about 0.50 and 1.10 V, the points that these runs printed give 1.30 to 1.68 MHz at tt, 1.26 to 1.64 at ss_hot and 1.34 to 1.71 at ff_cold, and a gain ratio of 1.33, 1.40 and 1.27. A range extension of about 7/64 of the tap span instead of 19/64 would end it there, but it leaves about 24 MHz of half-range against the band placement budget's 26.4 MHz, so it is a change to that budget and not to the filter.
- The ripple row misses at tt and ss_hot with the narrower loop. The supply path must come down as the ripple budget says.
- The loop gain ratio is 1.65 to 1.95 at each corner, and Icp Kvco moves a further 1/R with the resistor corner, which Icp R holds for the crossover but not for the kick.
- The real-number model's pump law (model/sigtide_model_pfd_cp.sv) and the sequencer's trim arithmetic (rtl/) must take the law above, with icp_trim of 5 bits, so that the logic bench and the model bench's spread run trim as loop.trim_code does.
- A C2 drawn twice its length (the phase-margin fault) takes the lowest margin to 41.1 deg at ss_hot and 51.8 deg at ff_cold on the linear loop with the measured operating points, so the fault is caught at ss_hot and not at ff_cold. The model bench on a patched copy at ss_hot (`signoff sim signoff/sigtide.toml model --corner ss_hot`, schematic) printed 41.5 deg, with 11 of 13 points under 50 deg.
- Calibration settling at the pump output is slower (see above). The sequencer's 2.56 us wait and 82 us count keep the count error near 1 mV of vctrl, but the 0.5 us budget is missed.
- At ff_cold, mismatch sample 9 of the spur bench stops on its own settling check (the net-charge slope moves 9.59% between its two windows, against 5%) at a static offset of -302 ps. The first filter was not run at that sample, so it is not known whether the new trim DAC or filter changed it.
