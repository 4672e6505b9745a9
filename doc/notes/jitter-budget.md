# Random jitter budget

model/budget.py estimates the random jitter of the locked loop, rms from 10 kHz to 50 MHz with the modulator at a fixed 27.93. ngspice has no periodic noise analysis and its devices are silent in transient, so every term is built from .noise of a block at a fixed bias and from sensitivities that short transients measure. The figures are estimates on the schematic, never the jitter of a noiseless run. The model bench runs the budget at the end of its own run, on the loops it has just measured, and prints each term at the worst of its five operating points and the sum of squares as rj_ps.

Every source is turned into an excess time density at the output, in s^2/Hz, and integrated over the band. Noise that enters at the detector goes through the closed-loop low-pass, and noise that enters at the oscillator through the error transfer, both from model/loop.py.

## Terms

| term | source | how it reaches the output |
|---|---|---|
| oscillator | .noise of sigtide_vco_core with its bias, the tank nodes held at 8 points of one cycle, and of the coil, varactors and bank at the carrier | impulse sensitivity from 30 charge kicks of 20 fC in one oscillator run, then the error transfer |
| ldo | .noise of vreg from sigtide_ldo with its bias and a noiseless 3.5 mA load | pushing from a vreg step at the end of the same oscillator run, then the error transfer |
| pump | .noise of the sigtide_cp output current with both sources on, into a held vctrl at the lock point | cycle mean over the reset pulse, over Icp times the reference frequency, then the low-pass |
| folding | the 24-bit MASH 1-1-1 sequence through a pump whose Up and Dn differ by the mismatch | the charge that is left once the loop's offset and the linear part are taken out, then the low-pass |
| mash | the usual density of a MASH 1-1-1, (1 - z^-1)^2 on the divided edge, white 1/12 cycle squared | the low-pass |
| reference | .noise of the first stage of the reference buffer in sigtide_pfd at its threshold, over its slope in a short transient | 17 such stages an edge, white at 100 MHz, then the low-pass |

The kicked run is the oscillator bench's deck in the lock band at the control level where the model bench's readings reach 2.793 GHz. A line is fitted to the edges between kicks, after the 6 cycles in which the amplitude recovers, and the kick's lasting delay is the jump between the two lines. The frozen bias points come from the cycle before the first kick.

## What is estimated rather than simulated

- The noise of the core is taken through the rms of the effective sensitivity at every offset. For white noise this is exact. For flicker it is an upper bound, because the up-conversion depends on the mean of the effective sensitivity, which the frozen .noise cannot sign.
- The coil, varactors and bank are held at the tank's mean level, so their noise does not follow the cycle.
- The pump conducts for the reset pulse only. We take 0.7 ns, the longest pulse at lock in the note on the reset delay, at every corner, and use the duty cycle for flicker as well as for white noise, which again bounds it from above.
- The mismatch used for folding is the larger of the static Up/Dn mismatch of the .noise deck and the pump's 2% budget. The pump bench has measured up to 2.35% at ss_hot, so the folding term can be about 20% low there.
- The folding takes the divided-edge error as the detector's input, without the loop's error transfer, which passes almost all of the shaped noise.
- The reference path is one measured stage scaled to the 17 stages that time the detector's two inputs. A stage held at its threshold has its full gain, so this is also an upper bound.
- The pushing is static and is read at one control level. The vreg path into vctrl through the well junction is left out, because the run holds vctrl through 200 ohm.
- The bias noise on vbias and on the pump's calibration taps is left out.

The MASH term is checked in tests/test_budget.py against the real sequence. A Python model of rtl/sigtide_mash.sv, checked against the RTL in Icarus on its first 400 outputs, gives 2^18 outputs at 0.93. Their divided-edge error through the same loop integrates to within 1% of the analytic term with the architecture's loop, and the test allows 15%.

## Results

Schematic with estimated wire loads, `signoff sim signoff/sigtide.toml model` at each corner (run folders build/signoff/dev_budget_tt, dev_budget_ss_hot and dev_budget_ff_cold). The terms are at the worst operating point, which is the vctrl 1.20 V loop with the lowest bandwidth at every corner run, because the regulator term, which the loop cuts only below its bandwidth, dominates.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mash, ps | 1.16 | 0.87 | 1.49 |
| folding, ps | 0.41 | 0.39 | 0.43 |
| pump, ps | 0.72 | 0.75 | 0.68 |
| oscillator, ps | 0.50 | 0.44 | 0.60 |
| ldo, ps | 3.57 | 4.02 | 4.16 |
| reference, ps | 0.11 | 0.19 | 0.08 |
| rj_ps, sum of squares (limit 2.0) | **3.87** | **4.23** | **4.53** |
| bandwidth at the worst point, MHz | 1.43 | 1.38 | 1.50 |
| mash at the widest loop (vctrl 0.80 V, 2.5 MHz), ps | 1.91 | 1.60 | 2.28 |
| oscillator phase noise at 1 MHz, dBc/Hz | -111.6 | -113.6 | -108.8 |
| regulator through pushing at 1 MHz, dBc/Hz | -93.7 | -94.1 | -90.9 |
| pushing, MHz/V | -118 | -121 | -151 |
| CPU of the budget's own runs, minutes | 1.42 | 1.37 | 1.44 |

## The row is missed

The regulator term alone misses the row. vreg carries about 230 nV/rtHz at 1 MHz at ss_hot, and the oscillator moves 118 to 151 MHz for each volt of vreg in the lock band, against the 30 MHz/V of the architecture's budget. A side run of the same regulator deck at ss_hot with the LDO's vref input on a quiet source gave 53 nV/rtHz at 1 MHz, so about three quarters of the noise power is the bias block's vref, multiplied by the regulator's gain of 1.8. Two changes would bring the term down, and neither is made here:

- a low-pass on vref at the LDO's input (res_high_po and MIM, below 10 kHz), which takes out the larger share;
- a smaller pushing from vreg, which the oscillator's swing work already aims at (note on how the oscillator swing is held).

With both, the regulator term scales to about 0.2 ps. The modulator then sets the worst point instead. The loop was widened to 1.5 times the first gain for the band-end gain sag (note on the loop bandwidth), so at the band centre it runs at 2.5 MHz, above the 1.97 MHz that the architecture's budget allowed, and the modulator gives 2.28 ps there at ff_cold on its own. The row needs the centre bandwidth back under about 2 MHz as well, for instance by trimming the pump for the gain at the lock point rather than at the taps' average.

## Attempts

A low-pass on vref at the LDO's input pair (1.7 Mohm of res_high_po and 9.8 pF of MIM, about 9.5 kHz at tt) with a start-up bypass was tried in commit c860673 and reverted in the next. It took the regulator term out of the way at tt and ss_hot, but at ff_cold the bypass's slow ramp node stopped the oscillator decks from finding their operating point (note on the LDO reference filter). The LDO is as it was before.

The figures below are from `signoff sim signoff/sigtide.toml model` on the commit before the attempt (run folders dev_ldo_base_model_tt, dev_ldo_base_model_ss_hot and dev_ldo_base_model_ff_cold, run in a copy of the tree at that commit) and on commit c860673 (dev_ldo_model_tt and dev_ldo_model_ss_hot). The ff_cold run with the filter was stopped in its Kvco decks and gave no figures. Terms are at the worst operating point, which moved to the widest loop (vctrl 0.80 V) with the filter.

| figure | tt before | tt filter | ss_hot before | ss_hot filter | ff_cold before |
|---|---|---|---|---|---|
| mash, ps | 1.09 | 1.81 | 0.87 | 1.60 | 1.56 |
| folding, ps | 0.40 | 0.50 | 0.39 | 0.51 | 0.44 |
| pump, ps | 0.74 | 0.90 | 0.75 | 0.96 | 0.67 |
| oscillator, ps | 0.53 | 0.30 | 0.44 | 0.24 | 0.58 |
| ldo, ps | 3.76 | 0.41 | 4.02 | 0.46 | 3.97 |
| reference, ps | 0.11 | 0.14 | 0.19 | 0.25 | 0.08 |
| rj_ps (limit 2.0) | **4.04** | **2.15** | **4.23** | **2.02** | **4.38** |
| bandwidth at the worst point, MHz | 1.36 | 2.39 | 1.38 | 2.53 | 1.56 |
| regulator through pushing at 1 MHz, dBc/Hz | -93.7 | -107.7 | -94.1 | -106.7 | -90.9 |
| ripple_jitter, ps (limit 4) | **5.75** | 3.20 | **6.91** | **5.99** | **4.93** |

Bandwidth and phase margin did not move (tt 1.36 to 2.39 MHz and 54.6 deg, ss_hot 1.39 to 2.53 MHz and 54.1 deg, both runs). The vreg noise at 1 MHz at ss_hot fell from 230 to 54 nV/rtHz, and from 1490 to 137 nV/rtHz at 100 kHz (the regulator deck of the budget run by hand with the vbias load). With the filter the modulator sets the row, as predicted above, and the row is missed by 0.15 ps at tt and 0.02 ps at ss_hot. The filter also removes the supply ripple that vref carries, so supply_worst at ss_hot fell from 2.78 to 2.21 MHz/V (dev_ldo_base_supply_ss_hot, dev_ldo_supply_ss_hot).
