# LDO loop, stability against rejection

The LDO is loaded by the oscillator core, whose tail makes it a current sink, so the output gets no help from a load resistance. Open loop, vreg follows avdd almost one to one, and the rejection below 10 MHz is close to the loop gain itself. The pass gate is driven as a mirror (a diode-connected PMOS fed by the second stage), so the gate follows avdd without the loop.

The loop has a low pole at the first-stage output, the output pole (200 pF MIM), a zero from the 7 kohm resistor in series with the 2.4 pF compensation capacitor, and the mirror pole at the pass gate. The gain at 1 MHz is set by the first stage's gm over the compensation capacitor. The phase margin is set by how far the mirror pole sits above the unity-gain frequency. Both improve with more second-stage current, which we held at about 50 uA for each mA of load.

We traded rejection for phase margin in the last step: going from 2.0 to 2.4 pF raised the margin at ff_cold and 7 mA from 42.5 to 45.3 deg and cost about 1 dB of rejection at 1 MHz.

Results from benches/bias_ldo_tb.sp at each corner (schematic, with the kit's ngspice settings):

| corner, load | PSRR 1 MHz | PSRR 3 MHz | PSRR 50 MHz | unity gain | phase margin |
|---|---|---|---|---|---|
| tt, 3 mA | 33.7 dB | 26.5 dB | 19.8 dB | 22.4 MHz | 51.8 deg |
| tt, 7 mA | 32.1 dB | 24.6 dB | 13.6 dB | 32.3 MHz | 54.7 deg |
| ss_hot, 3 mA | 29.1 dB | 21.0 dB | 19.5 dB | 17.0 MHz | 58.3 deg |
| ss_hot, 7 mA | 24.4 dB | 16.3 dB | 11.3 dB | 21.6 MHz | 72.4 deg |
| ff_cold, 3 mA | 35.8 dB | 29.7 dB | 18.2 dB | 29.0 MHz | 48.0 deg |
| ff_cold, 7 mA | 35.2 dB | 28.9 dB | 13.9 dB | 43.2 MHz | 47.5 deg |

The dropout at 7 mA is 64, 115 and 35 mV at tt, ss_hot and ff_cold, and the ladder's taps at 3 mA are 0.548 to 0.551, 0.798 to 0.801 and 1.047 to 1.051 V.

The rejection at 1 MHz is 1 to 3 dB short of 35 dB at tt and up to 11 dB short at ss_hot, where the pass device is close to triode at 1.71 V. The rejection at 3 MHz also falls short at ss_hot.

## Faster pass-gate drive

Doubling the second stage and the gate diode together (xn5 60/0.5 um, xpd 120/0.35 um) moves the pole at the pass gate up and lets the compensation capacitor shrink. Runs of the bench's rejection and loop-gain sections (schematic):

| variant | ss_hot 1 MHz, 3 / 7 mA | ff_cold phase margin, 3 / 7 mA |
|---|---|---|
| built, 2.4 pF | 29.1 / 24.4 dB | 48.0 / 47.5 deg |
| doubled, 2.4 pF | not run | 49.7 / 48.4 deg |
| doubled, 1.8 pF | 30.3 / 25.8 dB | 43.5 / 38.9 deg |
| doubled, 1.2 pF | 32.0 / 27.8 dB | 31.6 / 23.9 deg |

About 1 dB is all that can be had at ss_hot while ff_cold keeps 45 deg, for twice the second stage's current, so the change was not kept. The gate pole moves up with the diode's gm, but the loop gain at 1 MHz at ss_hot is held down by the pass device's low gm near triode, not by the compensation alone. A source follower between the second stage and the gate would leave the second stage's output at high impedance and make the loop three-stage, which needs its own compensation and was not built. About 40 dB at ss_hot with a 7 mA load is still open.

Pass devices are two pfet_01v8_lvt of 800 um each, because the kit has no lvt PMOS bin wider than 1010 um.
