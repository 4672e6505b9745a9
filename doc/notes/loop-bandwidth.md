# Loop bandwidth at the band ends (fixed)

- Failure: the model bench printed 1.01 MHz at tt and 0.94 MHz at ss_hot at vctrl 1.20 V against the 1.2 MHz floor, and nothing at ff_cold.
- Causes, three:
  - The oscillator's local gain at the band ends is 0.55 to 0.75 of the calibration average that sets the pump trim, while the first filter (18 kohm, 28 pF, 3.1 pF) was centred on the average gain: the loop gain over the compliance range spans about 1.9 to 1, and the first filter put its low end under 1.2 MHz.
  - The bench read its band-end gains from one long sweep of the lock band, in which vbias climbs with every step and bends the top down; at ff_cold that sweep showed a gain falling through zero above 1.07 V, so the bench stopped.
  - At ff_cold no operating point of the supply measurement's whole oscillator path was found with 1 Tohm shunts, and the transient's own start ran past the time-out.
- Fixes:
  - sigtide_loop_filter is now 27 kohm (six 4.5 kohm res_high_po segments), 18 pF and 0.8 pF of MIM. The loop gain is 1.5 times the first design's and the zero (0.24 to 0.43 MHz) and pole (3.0 to 4.9 MHz) are spread around the geometric centre of the gain range. Icp and the trim rule are unchanged.
  - The model bench now fits the control node's impedance with the oscillator (varactors, p-well junction estimate, wiring) and the tri-state pump on it, which adds 0.5 to 1.1 pF to the 0.8 pF MIM part of C2 (fitted C2 1.35 to 2.03 pF over the points and corners). The fit runs to 5 MHz, because the varactors' gate resistor and coupling capacitor bend the node by more than 1% near 10 MHz.
  - The model bench reads every level of the lock band in a run of its own on the same schedule, so start-up creep and the gate's start-up charge drop out of each slope. At ff_cold the gain at 1.20 V is 47.5 MHz/V, rising, and the fall of the long sweep is gone; at tt and ss_hot the sag to about 0.55 of the average at 1.20 V is real.
  - The supply decks and the control-node deck use 100 Gohm shunts (at most 18 pA a node); the ff_cold operating point then converges in about 3 s.
- Results, `signoff sim signoff/sigtide.toml model`, model fed by schematic block runs with estimated wire loads (ff_cold from the run before the fit stopped at 5 MHz, whose fit errors were under 1%):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| local Kvco at 0.40, 0.80, 1.20 V (MHz/V) | 63.3, 88.6, 48.3 | 56.7, 91.2, 47.1 | 63.8, 82.7, 47.5 |
| bandwidth, 5 loops (MHz) | 1.43 to 2.51 | 1.38 to 2.52 | 1.51 to 2.49 |
| phase margin, lowest (deg) | 55.6 | 54.1 | 53.8 |
| ripple jitter, worst (ps) | 5.48 | 6.91 | 5.11 |

- Side effects seen at tt: the reference spur moved from -100.4 to -91.4 dBc (smaller C2), and the loop bench's settling run drifts 0.27 mV instead of 1.26 mV over its last two windows.
- Not re-analysed: the modulator's shaped noise above the higher pole, which the noise budget (not built) must carry; the architecture's loop table (1.0 MHz unity gain, 1.63 MHz, 55 deg) still gives the first filter's figures.
