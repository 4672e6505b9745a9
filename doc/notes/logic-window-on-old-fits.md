# Logic bench: the 4/64 window on the first oscillator's fits

The logic bench runs on the committed oscillator fits (model/fits), which are still those of the first oscillator: a band step of 25 to 38 MHz near 2.8 GHz and tap-half slopes of 76 to 89 MHz/V. The sequencer now widens the tap span by 4/64 a side and aims the trim at 105 MHz/V. We ran `signoff sim signoff/sigtide.toml logic --corner tt` on commit 2df248c with the new RTL and these fits. Of 20 cases, 4 missed.

## no_band (fixed)

- Cause: the case adds 0.6 pF to every band, which lowers the highest band to about 2.56 GHz at 0.80 V and its Kvco by about a quarter. Its tap span (about 88 counts in the model) fell under the new KVCO_LIMITS reset minimum of 113, so calibration ended in cause 4 (Kvco) before the band fit was judged, and the check for cause 3 failed.
- Fix: the case writes KVCO_LIMITS to 1 to 255 before enable, as the trim end cases do, so that only the fit is judged. It then passes, and so does lock_tt, on the same fits (`model/logic_bench.py --case no_band --case lock_tt --strict`).

## midway_tt, midway_ss_hot, midway_ff_cold (open until the fits are regenerated)

- Cause: these cases shift the bank so that the spread's centre falls midway between two bands, 15 to 19 MHz from each. On the first oscillator a band's accepted range reaches about 0.25 x 80 MHz/V + 2.4 MHz of extension - 4.4 MHz of drift margin, about 18 MHz beyond the middle tap, and the spread needs 7 MHz of it. Neither band holds the spread, so calibration ends in cause 3 at all three corners. The sequencer does what the acceptance rule asks.
- Expected with the new oscillator: a 21 MHz step puts the midway target 10.5 MHz from each band, and 105 MHz/V gives about 25 MHz of reach beyond the middle tap, so both bands can hold the spread. These cases depend on the band step of the fits and must be run again once the fits are regenerated.

## On the new fits

With the fits of the finer bank and the stronger varactor, the window at the taps themselves (RANGE_EXTENSION 0, note on the finer bank) and `signoff sim signoff/sigtide.toml logic --corner tt`, all 20 cases pass. Two cases were moved with the oscillator, since their set-up was worked on the first one:

- half_low and half_high aimed at 0.66 and 0.94 V of the nearest band. With a 21 MHz step those targets lie nearer the neighbouring band's 0.80 V frequency, so the lock point fell in the other half. They now aim at 0.73 and 0.87 V, within half a step of the 0.80 V tap.
- trim_low_end scaled the varactor's span by 1.8. At about 100 MHz/V that is 263 counts between the outer taps, beyond the 255 that KVCO_LIMITS can open to, so calibration stopped on the Kvco limit. A scale of 1.5 gives 220 counts and a trim rule of -3.6, so code 0 is still reached.
