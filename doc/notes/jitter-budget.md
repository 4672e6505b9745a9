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

1. Trim at the lock point. The sequencer and the model bench now trim the pump for the slope of the tap half that holds the spread centre, not the average between the outer taps (DR23). With the loops of that rule the sum moved from 3.87, 4.23 and 4.53 ps (first budget runs, average rule) to 4.04, 4.23 and 4.38 ps at tt, ss_hot and ff_cold, because the regulator term still set it.
2. Reference filter in the LDO. A low-pass on vref at the LDO's input pair (1.7 Mohm of res_high_po and 9.8 pF of MIM, about 9.5 kHz at tt) takes most of vref's noise off vreg (note on the LDO reference filter). A first version with a start-up bypass was taken out because the oscillator decks lost their operating point at ff_cold. The kept version has no bypass, and the sequencer enables the bias and the LDO at the start of its first bias wait instead.
3. Loop gain lowered. The model bench's seven loops at each corner (run folders m_tt, m_ss_hot and m_ff_cold) were scaled by 0.9, 0.8 and 0.7 in model/loop.py to see whether a lower trim target brings the modulator term down while the band-edge loops keep 1.2 MHz. At ff_cold the modulator term at the widest loop is 2.28, 2.02 and 1.76 ps, while the narrowest loop falls to 1.43, 1.29 and 1.16 MHz, and at tt 0.8 already gives 1.11 MHz. No common gain meets both, because the oscillator's gain still spans about 1.85 to 1 over the band and the trim sees only the three taps.

The figures below are from `signoff sim signoff/sigtide.toml model`, schematic, before the filter (run folders m_tt, m_ss_hot and m_ff_cold, on commit eadf6ff) and with it (f_model_tt, f_model_ss_hot and f_model_ff_cold, on the commit that added it). With the filter the worst point moves to the widest loop, at the band centre or the top of the spread.

| figure | tt before | tt filter | ss_hot before | ss_hot filter | ff_cold before | ff_cold filter |
|---|---|---|---|---|---|---|
| mash, ps | 1.09 | 1.81 | 0.87 | 1.60 | 1.56 | 2.55 |
| folding, ps | 0.40 | 0.50 | 0.39 | 0.51 | 0.44 | 0.51 |
| pump, ps | 0.74 | 0.90 | 0.75 | 0.96 | 0.67 | 0.77 |
| oscillator, ps | 0.53 | 0.30 | 0.44 | 0.24 | 0.58 | 0.36 |
| ldo, ps | 3.76 | 0.41 | 4.02 | 0.46 | 3.97 | 0.44 |
| reference, ps | 0.11 | 0.14 | 0.19 | 0.25 | 0.08 | 0.09 |
| rj_ps (limit 2.0) | **4.04** | **2.15** | **4.23** | **2.02** | **4.38** | **2.77** |
| bandwidth at the worst point, MHz | 1.36 | 2.39 | 1.38 | 2.53 | 1.56 | 2.41 |
| regulator through pushing at 1 MHz, dBc/Hz | -93.7 | -107.7 | -94.1 | -106.7 | -90.9 | -106.4 |
| ripple_jitter, ps (limit 4) | **5.75** | 3.17 | **6.91** | **5.96** | **4.93** | 2.36 |

The row is still missed, by 0.15 ps at tt, 0.02 ps at ss_hot and 0.77 ps at ff_cold, and the modulator sets it now. The loop was widened to 1.5 times the first gain for the band-end gain sag (note on the loop bandwidth), so it runs at 2.4 to 2.6 MHz at the band centre, where the modulator alone gives 2.55 ps at ff_cold. The row needs the centre bandwidth under about 2 MHz while the band ends keep 1.2 MHz, which needs a flatter oscillator gain or a trim that sees the gain at the lock point itself.
