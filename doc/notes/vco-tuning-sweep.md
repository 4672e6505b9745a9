# Long tuning sweeps read a falling gain (open)

The lock band was read at 19 points from 0.35 to 1.25 V in one run with `band_points` of model/oscillator.py (the oscillator in place, creep taken off), schematic with estimated wire loads. Local slopes between neighbouring points, in MHz/V:

| vctrl | 0.37 | 0.47 | 0.57 | 0.67 | 0.77 | 0.88 | 0.98 | 1.08 | 1.18 | 1.23 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, band 7 | 58 | 71 | 81 | 88 | 89 | 86 | 82 | 71 | 53 | 44 |
| ss_hot, band 10 | 53 | 67 | 79 | 88 | 91 | 89 | 81 | 70 | 52 | 41 |
| ff_cold, band 2 | 83 | 85 | 81 | 76 | 69 | 53 | 27 | 3 | -26 | -39 |

The oscillator bench, which steps seven points a band and places each reading at the static vctrl that gives the same measured gate-to-channel bias, reads 21%, 26% and 17.5% of Kvco deviation at tt, ss_hot and ff_cold on the same circuit, with no falling segment.

- Likely cause of the difference: every vctrl step moves charge through the varactors into vbias, whose 13 us filter holds it, so vbias climbs about 4 mV a step. Over 19 steps that is about 70 mV, which lowers the gate-to-channel bias of the late points as much as a vctrl rise of the same size and so bends the top of a long sweep down. The model bench reads its local slopes from the same kind of sweep, which is why it stops at ff_cold on a gain that does not rise at 1.20 V.
- Not settled: whether part of the sag at both ends is real. A sweep with one point a run, or with the same gate-bias placement as the oscillator bench, would decide it. Until then the model's band-edge gains are suspect, and so are its bandwidth figures at 0.40 and 1.20 V.
