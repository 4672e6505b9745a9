# How the oscillator swing is held

The swing sets two things at once. The varactor window needs about 0.5 V of gate swing or more at every corner for the Kvco row, and the frequency moves with the swing, so whatever holds the swing becomes a frequency input. We tried three ways of holding it with the same core and varactor, in short oscillator runs at tt, ss_hot and ff_cold, and chose the voltage-limited tank.

## Common parts of the trials

- Core: nfet_01v8_lvt pair 40/0.15 um and pfet_01v8_lvt pair 120/0.35 um, the sizes chosen in the note on swing-to-frequency sensitivity.
- Varactor: 4.05 pF coupling MIM (45 x 45 um), 2.3 kohm gate resistor and nfet_01v8 100/0.5 um a side, so the gate sees 0.94 of the tank swing. The built varactor is 92 um wide, which brings Kvco from 84 to 80 MHz/V, and has 8.4 kohm gate resistors to hold its Q above 10 (see the note on the varactor Q).
- Window centre: vcal_mid raised to 0.85 V in the trial decks, which the built replica reproduces with a narrower device (see the design note).
- Everything else as in benches/vco_tb.sp: vreg from a 1 ohm source, the CML, divider and retimer inputs on the tank, 20 ns runs read from 15 to 20 ns, trap at 3.5 ps.
- Lock band: the band nearest 2.793 GHz at 0.80 V (8 at tt, 12 at ss_hot, 3 at ff_cold). Kvco and its deviation are taken over seven points from 0.40 to 1.20 V in that band.
- Swing-to-frequency: tail current moved by +-20% at vreg 1.45 V, frequency against single-ended swing at 0.80 V.
- Pushing: vreg 1.40 against 1.50 V. The path from avdd is that pushing times the LDO's rejection at 1 MHz with a 3 mA load (33.9, 29.6 and 35.6 dB at tt, ss_hot and ff_cold, from the LDO note). With a 7 mA load the rejection is 1.7 to 4.8 dB lower.

The decks were made by a script in build/osc-trials (not kept). Every figure below is from the schematic.

## Options

A. Voltage-limited tank. The tail asks for 4 mA from vref/R and the pair runs into vreg and the tail, so the swing is the tank's voltage limit and follows vreg.

B. Current-limited tank. The tail takes half the current (2 mA) from vref/R, with a low-voltage cascode (the input diode lifted by 25 kohm of res_high_po) and both gates filtered by 1 Mohm and 9.8 pF (16 kHz).

C. Amplitude loop. Its settled state was emulated by setting the tail current at each corner so the swing matches the ss_hot voltage limit (0.42 of 4 mA at tt, 0.33 at ff_cold, all of it at ss_hot). The loop itself was not built, so its own ripple and noise are not in the figures.

| figure | corner | A | B | C |
|---|---|---|---|---|
| single-ended swing | tt | 0.62 V | 0.49 V | 0.54 V |
| | ss_hot | 0.53 V | 0.38 V | 0.53 V |
| | ff_cold | 0.68 V | 0.57 V | 0.56 V |
| varactor gate swing | tt | 0.57 to 0.59 V | 0.45 to 0.48 V | 0.49 to 0.52 V |
| | ss_hot | 0.48 to 0.51 V | 0.35 to 0.38 V | 0.48 to 0.51 V |
| | ff_cold | 0.62 to 0.64 V | 0.51 to 0.54 V | 0.50 to 0.53 V |
| swing-to-frequency | tt | -160 MHz/V | -155 MHz/V | -182 MHz/V |
| | ss_hot | -131 MHz/V | -82 MHz/V | -131 MHz/V |
| | ff_cold | -174 MHz/V | -212 MHz/V | -212 MHz/V |
| pushing from vreg | tt | -130 MHz/V | -65 MHz/V | -110 MHz/V |
| | ss_hot | -119 MHz/V | -63 MHz/V | -119 MHz/V |
| | ff_cold | -136 MHz/V | -68 MHz/V | -108 MHz/V |
| from avdd through the LDO | tt | 2.6 MHz/V | 1.3 MHz/V | 2.2 MHz/V |
| | ss_hot | 3.9 MHz/V | 2.1 MHz/V | 3.9 MHz/V |
| | ff_cold | 2.3 MHz/V | 1.1 MHz/V | 1.8 MHz/V |
| the same with 40 dB of rejection | worst corner | 1.4 MHz/V | 0.68 MHz/V | 1.2 MHz/V |
| Kvco in the lock band | tt | 87.6 MHz/V | 99.1 MHz/V | 94.1 MHz/V |
| | ss_hot | 88.8 MHz/V | 99.4 MHz/V | 88.8 MHz/V |
| | ff_cold | 83.5 MHz/V | 94.5 MHz/V | 95.2 MHz/V |
| Kvco deviation, 0.40 to 1.20 V | tt | 19% | 42% | 34% |
| | ss_hot | 25% | 46% | 25% |
| | ff_cold | 15% | 38% | 41% |
| gate minus vctrl, peak | tt | 1.52 V | 1.43 V | 1.47 V |
| | ss_hot | 1.37 V | 1.28 V | 1.37 V |
| | ff_cold | 1.62 V | 1.54 V | 1.54 V |
| absolute gate peak | tt | 1.94 V | 1.86 V | 1.90 V |
| | ss_hot | 1.79 V | 1.70 V | 1.79 V |
| | ff_cold | 2.05 V | 1.97 V | 1.97 V |
| core current from vreg | tt | 3.00 mA | 2.11 mA | 2.47 mA |
| | ss_hot | 2.70 mA | 1.82 mA | 2.70 mA |
| | ff_cold | 3.31 mA | 2.40 mA | 2.38 mA |

The absolute gate peak is over 1.98 V only where the gate minus vctrl is 1.62 V at most, so no oxide sees more than 1.98 V.

## What the trials show

- Kvco flatness follows the gate swing and also the waveform. The clipped waveform of the voltage-limited tank gives 15 to 25% at 0.48 to 0.64 V of gate swing. The same gate swing from a current-limited tank gives 34 to 41% (C at tt and ff_cold), because a near-sinusoidal gate spends less of the cycle at its extremes.
- The swing-to-frequency sensitivity grows with the swing itself, from -82 MHz/V at 0.38 V (B at ss_hot) to about -210 MHz/V at 0.57 V in a current-limited tank at ff_cold. Holding a swing that flattens Kvco therefore costs 130 to 210 MHz/V with this pair.
- The cascode of B does not stay in saturation. The pair's sources sit at 0.11 to 0.17 V, so the tail and cascode share less than 0.2 V and the swing still follows vreg at 0.2 V/V. A saturated cascode needs about 0.4 V there, which leaves the tank less than 0.5 V of swing at vreg 1.45 V.
- No option reaches 0.7 MHz per volt of avdd through the LDO as it is. B comes closest and would need about 40 dB of rejection at ss_hot, but its Kvco deviation is 38 to 46%.

## Choice

We chose A, the voltage-limited tank, because it is the only option that keeps the Kvco deviation within 25% at all three corners, and it keeps every cell and port. The budget of 0.7 MHz per volt of avdd is not met. With the pushing of A, about 45 dB of rejection at 1 MHz at ss_hot would be needed, against 29.6 dB now. The fixes that would close it change more than the oscillator cells, and are listed as open items in the design note.
