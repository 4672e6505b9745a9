# The finer bank and the stronger varactor

The first drawn oscillator stepped 25 to 38 MHz between bands near 2.8 GHz, and its gain fell to 0.61 to 0.85 of its peak at the ends of 0.40 to 1.20 V. Half a step, two counts, half the spread and the drift needed the whole of that range, so the loop could sit where the gain was lowest, and the loop gain spanned 1.65 to 1.95 over the operating points. The filter that met the kick and MASH budgets then left the bandwidth at 0.88 to 0.95 MHz at the band-end points.

We changed the oscillator's proportions instead of the filter:

- Bank unit capacitors 0.7 of the first, with switch widths scaled alike (11.2 um a weight in 2.8 um fingers).
- The main varactor 1.25 times as strong (115 um a side in 50 fingers of 2.3 um, taps on both sides), with its coupling MIMs 1.25 times the area and its gate resistors l = 7 um.
- The fixed MIM re-centred on extracted runs, from 17.65 to 19.0 um square.
- The gate bias replica at 0.14 uA/um in the varactor's own 2.3 um fingers.
- The acceptance window at the tap counts themselves, and the trim's nominal Kvco 105 MHz/V with 83.8 uA at code 12.

## How far the curves moved

Oscillator bench, bank and both pairs extracted, the other blocks schematic. Old: the committed curves of c3918a1. New: `signoff sim signoff/sigtide.toml vco --corner C --out build/signoff/fit_vco_C` on the circuits of 7e98399. The slope figures are for the band nearest 2.793 GHz at 0.80 V, between neighbouring points, and the ends are the 0.40 to 0.53 V and 1.07 to 1.20 V segments against the peak.

| corner | range, old (GHz) | range, new (GHz) | step near 2.8 GHz, old / new (MHz) | peak Kvco, old / new (MHz/V) | ends of peak, old / new | lock band, old / new |
|---|---|---|---|---|---|---|
| tt | 2.582 to 3.127 | 2.602 to 2.994 | 29.9-33.9 / 20.0-24.1 | 88.5 / 105.3 | 0.80, 0.65 / 0.79, 0.70 | 7 / 8 |
| ss_hot | 2.499 to 3.058 | 2.523 to 2.924 | 32.1-37.7 / 23.0-25.7 | 90.7 / 107.7 | 0.74, 0.61 / 0.73, 0.66 | 9 / 11 |
| ff_cold | 2.673 to 3.198 | 2.689 to 3.068 | 25.0-28.8 / 16.6-23.1 | 84.3 / 101.7 | 0.85, 0.71 / 0.82, 0.75 | 4 / 4 |

The coverage margin is now 61 MHz below 2.75 GHz at ff_cold and 74 MHz above 2.85 GHz at ss_hot, against 77 and 208 MHz before. The step fell by the bank's 0.7, and the peak gain rose by about 1.2 rather than 1.25, because the tank's fixed part grew with the larger varactor's mean capacitance.

## Fixed capacitor

The first extracted run, with the fixed MIM at 19.5 um (an estimate from the schematic), covered 2.491 to 2.876 GHz at ss_hot and 2.659 to 3.025 GHz at ff_cold, which left 26 MHz at the top and 91 MHz at the bottom. The range ends move 0.74 (ff_cold, bottom) to 0.96 MHz (ss_hot, top) per fF across the tank, so 38 fF less was taken, and 19.0 um gave 61 and 74 MHz.

## Kvco flatness at ss_hot

The same first run missed `kvco_flatness` at ss_hot (33.2% in band 0, against 30), met at 29.1% before. The replica then ran at 0.31 uA/um, which had put the slope's peak at 0.80 V at tt. At ss_hot the window sits higher, and band 0's slope from 0.40 to 0.53 V was 0.67 of its band mean. With the replica at 0.14 uA/um the figures are 21.1, 23.9 and 17.2% at tt, ss_hot and ff_cold.

## Slope codes

The stronger varactor changed the drift that vtc must take out. On the first extracted run at codes 1 and 2 the drift from -40 to 125 C was -4.1 to -7.8 MHz, and with codes 2 and 3 it was +1.0 to +4.2 MHz at tt and ss_hot and +2.3 to +2.5 MHz at ff_cold. One code step moves it about 3.5 MHz. The table is now code 1 in bands 0 to 6 and code 2 in bands 7 to 15, and the drift of every band that reaches 2.75 to 2.85 GHz at 0.80 V is +0.64 to +1.04 MHz at tt, -0.17 to -1.10 MHz at ss_hot and -1.12 to -1.58 MHz at ff_cold.

## Acceptance window

The window was first the tap counts plus 4/64 of their span, as planned. On the measured curves the model bench (signoff run on the circuits of 7e98399) put the lock points at 0.52 to 1.09 V, where the gain at ss_hot is 0.74 of its peak above 1.05 V, and gain_ratio was 1.361, 1.425 and 1.287 at tt, ss_hot and ff_cold against 1.35, with the trim step, a count and vref's 3 sigma carried (5.4% together). At 1/64 ss_hot still read 1.358 (`signoff sim signoff/sigtide.toml model --corner ss_hot`). With the window at the taps themselves the same runs give 1.291, 1.339 and 1.241, with the bandwidth at 1.44, 1.35 and 1.47 MHz at the lowest point and the phase margin at least 56.3, 51.4 and 61.2 deg.

The nearest band still holds the spread without an extension. At ss_hot the largest step near the target is 25.7 MHz and the taps lie 25.2 and 25.9 MHz from the 0.80 V tap, so half a step, half the 14 MHz spread and the 4.44 MHz drift margin (the drift and a compare count) need 24.3 MHz on each side. The logic bench's midway cases, whose target lies between two bands, lock in either band at every corner.

## Simulation time

The pairs' 180 extracted fingers made every oscillator run about 30% slower. The benches now simulate parallel fingers with the same terminals, model and size as one instance with m set to their count (`merge_parallel_fingers` in model/characterize.py). On band 2 at tt the two netlists gave the same frequency within 0.02 MHz at four read times and took 66.3 and 35.4 CPU seconds. The drift and band runs above were made before the merge.
