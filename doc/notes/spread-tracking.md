# Spread tracking limited by the modulator's noise

model/spread.py reads the instantaneous frequency as the oscillator phase advance over each reference cycle. The phase at a reference edge is the count of oscillator cycles started plus the elapsed part of the present cycle at that cycle's frequency, which is exact for the model's oscillator. The ideal triangle is a least-squares fit of top, depth, start and period over two whole triangles.

The depth comes out at 0.501% at tt, as the profile sets it. The largest error against the fitted triangle is 29 to 46% of the depth at the three corner fits, against 10% in the specification. Nearly all of it is the MASH 1-1-1 quantization noise that the loop passes within each reference cycle (about 1.7 MHz rms, 4.5 MHz peak at tt). Averaged over 32 reference cycles the error is 1.5 to 1.9% of the depth, so the loop itself follows the triangle closely.

The row is read per reference cycle, as the measurement defines it, so it is missed. A lower loop bandwidth would cut the noise but is held up by the bandwidth row, so no fix is made here.

## Attempts

Each attempt is a copy of a corner's fit file in tests/cases/spread_attempts/NAME/ with the pump factor and the filter changed, run by model/spread.py, and seven loop files of the tt operating points run by model/loop.py. The operating points are those of a tt model bench run on the filter as built (Icp 121.8 to 122.2 uA at trim 4, Kvco 48.3 to 88.6 MHz/V, fitted R, C1 and C2), with the change applied to R, C1 and the MIM part of C2.

The committed fits carried only the MIM part of C2 (0.8 pF at tt) when these attempts were run; they now carry the control node that the model bench fits (1.67, 1.77 and 1.57 pF at tt, ss_hot and ff_cold). The model bench hands the spread run the C2 it fits at the control node, which is 0.87 pF larger at 0.80 V at tt because the varactors, the p-well junction and the pump sit there. The copies add those 0.87 pF at every corner. The ff_cold node was not fitted here, so that figure is assumed for it.

```
build/venv/bin/python model/spread.py tests/cases/spread_attempts/NAME/CORNER.txt --out build/track/run_NAME_CORNER
for f in tests/cases/spread_attempts/NAME/loop_*.txt; do build/venv/bin/python model/loop.py $f; done
```

| attempt | change (Icp, R, C1, C2 of MIM) | tracking tt (%) | tracking ff_cold (%) | low-pass tt, ff_cold (%) | depth tt (%) | bandwidth tt (MHz) | phase margin tt (deg) |
|---|---|---|---|---|---|---|---|
| committed fit | as built, C2 without the node | 31.9 | 46 | | 0.501 | | |
| baseline | as built, 135 uA, 27 kohm, 18 pF, 0.8 pF | 15.0 | 20.0 | 1.17, 1.11 | 0.501 | 1.355 to 2.384 | 54.6 |
| narrow | Icp x 0.88, filter as built | 13.2 | 17.5 | 1.27, 1.22 | 0.501 | 1.208 to 2.118 | 55.3 |
| c2x2 | 27 kohm, 47 pF, 1.6 pF | 10.9 | 13.8 | 1.09, 1.12 | 0.503 | 1.295 to 2.276 | 54.5 |
| icp_half | Icp x 0.5, 51 kohm, 62 pF, 0.8 pF | 8.1 | 9.9 | 1.06, 0.96 | 0.505 | 1.216 to 2.080 | 51.9 |
| c2x4 | 25.2 kohm, 150 pF, 3.2 pF | 6.4 | 8.4 | 0.88, 0.95 | 0.506 | 1.204 to 1.967 | 50.2 |

The low-pass column is the error after a second-order Butterworth low-pass at 60 times the modulation rate (1.875 MHz), which model/spread.py now prints beside the row's figure as information. It stays near 1% in every attempt, so the loop follows the triangle itself. The committed-fit figures are the row's present figures (tt run here, ff_cold from the earlier corner runs). The lowest bandwidth is at 1.20 V and the highest at 0.80 V in every attempt, and the lowest margin at the spread's bottom end.

- narrow: the pump current was lowered until the 1.20 V point reached 1.2 MHz. The error falls with the loop gain alone, by 12%.
- c2x2: C2 doubled moves the pole down, so C1 was raised to 47 pF to move the zero down by the same ratio and keep the margin. R and the unity gain are unchanged.
- icp_half: half the pump current with R nearly doubled keeps the loop gain, and C1 at 62 pF puts the zero at 50 kHz to hold the margin with the pole at 1.9 MHz.
- c2x4: C2 of 3.2 pF with C1 of 150 pF. R was lowered to 25.2 kohm so that both the lowest bandwidth and the margin sit just inside their limits.

At ff_cold the loop figures were estimated with model/loop.py from the ff_cold Kvco at 0.40, 0.80 and 1.20 V (63.8, 82.7 and 47.5 MHz/V), trim 6 as the spread run chose it, the fit's R and C scaling and 0.55 to 1.2 pF of node capacitance. They give 1.53 to 2.55 MHz and 52.5 deg for the filter as built, close to the model bench's 1.51 to 2.49 MHz and 53.8 deg, and 1.32 to 2.33 MHz and 53.1 deg for icp_half, 1.33 to 2.22 MHz and 52.7 deg for c2x4. Those values were run as a scratch script and are not in the tree. ss_hot, where the lowest bandwidth of the filter as built is about 4% under tt's, was not computed for the loop.

## Analysis

A modulator step moves the divided edge by up to about two oscillator periods (0.7 ns). The pump charge Icp times that time lands on C2, because R C2 (about 40 ns) is far longer than the pulse. The oscillator then moves by Kvco Icp Tvco / C2 for each period of phase error, and that step relaxes into C1 over several reference cycles. Over the runs above, the worst per-cycle error is 0.93 to 1.05 times Kvco Icp Tvco / C2, with C2 counted with the node. At tt (86.8 MHz/V at the spread, 121.8 uA, 1.67 pF) that is 2.3 MHz, against the 1.4 MHz that 10% of the 14 MHz depth allows.

With the unity gain held, Icp Kvco R is fixed, so the kick goes as 1 / (R C2), that is as the pole frequency times (C1 + C2) / C1. The error can only fall by moving the pole down, and the phase margin limits that. Kvco spans 1.85 to 1 over the lock band, so the unity gain does too, and the pole must stay above about 1.2 times the highest unity gain for 50 deg. A zero far below the lowest unity gain (large C1) buys the rest of the margin.

A grid over the pump scale (0.25 to 8), R (3 to 120 kohm), C1 (4 to 400 pF) and C2 (0 to 12.8 pF of MIM), with model/loop.py's equations at the seven tt points (a scratch script, not in the tree), found no design with every bandwidth from 1.2 to 3.2 MHz and every margin of at least 50 deg whose kick is under 0.41 of the filter as built. Every design near that bound has C1 of 60 pF or more. So a second-order passive filter can cut the per-cycle error to about 0.4 times, which is 6 to 8% at tt and ff_cold when C2 carries the node's 0.87 pF, and 13 to 19% when it does not.

## Result and open points

icp_half and c2x4 meet all three rows in these runs: depth 0.505 to 0.506%, tracking 8.1 and 6.4% at tt, 9.9 and 8.4% at ff_cold and 6.3 and 5.6% at ss_hot (copies ss_hot.txt, same command), bandwidth 1.216 to 2.080 and 1.204 to 1.967 MHz and phase margin 51.9 and 50.2 deg at tt. They would need these circuit changes:
- icp_half: the pump's unit current halved (Icp 67.5 uA x (0.70 + 0.05 x icp_trim)), R 51 kohm of res_high_po and C1 62 pF, with C2 kept at 0.8 pF;
- c2x4: R 25.2 kohm, C1 150 pF and C2 3.2 pF, about 8 and 4 times the MIM area of today's C1 and C2, with the pump as built.

Both rest on points that are not checked yet:
- The 0.87 pF of node capacitance is fitted up to 5 MHz, while the kick is a sub-nanosecond pulse. The varactors' gate path bends the node near 10 MHz, so the capacitance that the pulse sees needs a transistor run of the pump into the filter and oscillator node.
- The ff_cold loop figures are estimates, and ss_hot was not computed for the loop. icp_half sits at 9.9% at ff_cold and c2x4 at 50.2 deg at tt, with no margin for either.
- Neither filter was run through the ripple, spur, random-jitter or lock rows. The narrower top of the bandwidth range cuts the loop's suppression of supply ripple near 1 MHz, where ripple_jitter is already missed. The zero near 50 kHz lengthens the loop's slow settling tail.
