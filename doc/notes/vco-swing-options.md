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

## Choice (attempt 1)

We chose A, the voltage-limited tank, because it is the only option that keeps the Kvco deviation within 25% at all three corners, and it keeps every cell and port. The budget of 0.7 MHz per volt of avdd is not met. With the pushing of A, about 45 dB of rejection at 1 MHz at ss_hot would be needed, against 29.6 dB now. The fixes that would close it change more than the oscillator cells, and are listed as open items in the design note.

## Attempt 2: a junction on the tank against vreg

The tank's frequency falls as vreg rises, because the swing grows and the pair's capacitance with it. A p+ to n-well junction with its well on vreg and its p+ on p or n sees less reverse bias as the tank rises and more as vreg rises, so its capacitance falls with vreg and pushes the other way. We tried the kit's sky130_fd_pr__diode_pd2nw_05v5 from each side of the tank to vreg in sigtide_vco_core, with the bank's fixed capacitor xcfix made smaller to hold the band. The runs were short oscillator runs of the bench's lock band at vctrl 0.80 V (vreg 1.40 and 1.50 V, then the tail current at 0.8 and 1.2 of nominal), read like the bench (schematic).

At 0.65 V of reverse bias the diode is 1.59 pF for 2700 um2 and 208 um of edge, and falls by about 27% per volt of bias there (AC run at tt). The tank peak stays 0.10 V below vreg at tt and 0.04 V below it at ff_cold with vreg at 1.50 V, so the junction stays reverse-biased over the cycle, but near zero bias at its peak. Because the peak follows vreg and the trough stays on the tail, only the part of the cycle near the trough moves with vreg, and the junction's effective sensitivity is about 0.13 of its capacitance per volt of vreg.

| junction a side, xcfix | corner, band | frequency at vreg 1.40 V | pushing from vreg | swing-to-frequency |
|---|---|---|---|---|
| none, 20.3 um (built) | tt, 7 | 2.796 GHz | -140 MHz/V | -148 MHz/V |
| 1000 um2, 17.5 um | tt, 7 | 2.727 GHz | -106 MHz/V | -132 MHz/V |
| 2000 um2, 14 um | tt, 7 | 2.672 GHz | -71 MHz/V | -63 MHz/V |
| 2400 um2, 5 um | tt, 7 | 2.863 GHz | -87 MHz/V | run did not finish |
| 2700 um2, 5 um | tt, 7 | 2.783 GHz | -52 MHz/V | run did not finish |
| 2700 um2, 5 um | ff_cold, 3 | 2.795 GHz | -101 MHz/V | run did not finish |
| 2700 um2, 5 um | ss_hot, 11 | 2.791 GHz | run did not finish | run did not finish |

What was seen:

- The junction also lowers the swing-to-frequency sensitivity, because its capacitance near the trough falls as the swing grows, against the pair's rise.
- 2700 um2 a side uses up the whole fixed capacitor and still leaves -52 MHz/V at tt and -101 MHz/V at ff_cold. Reaching +-20 MHz/V would take roughly twice that junction, more capacitance than the tank has to spare without shrinking the bank or the varactor, and so its tuning range.
- The kit diode stalls the transient. Four of the eleven runs above (vreg 1.50 V at ss_hot, and the tail moved at tt and ff_cold) ran past their 10 min limit, against 7 s for the same run without the diode. This is the same kit diode structure that made false current on vctrl (see the note on the varactor's well diode). The figures that did finish cannot be checked over the bench's 55 runs a corner.
- The same junction as the drain area of a pfet_01v8 4/0.15 um held off (gate, source and well on vreg, ad 2700 um2) gave 0.91 pF in an AC run at 0.65 V of reverse bias, 57% of the diode. At 2.8 GHz the same device reads 0.23 pF with a Q of 0.4, because the model puts the drain's series resistance in front of that whole area on a 4 um device. In the oscillator run with xcfix at 5 um the tank came up at 3.76 GHz with 0.03 V of swing after 20 ns. A usable drain junction would have to be spread over thousands of um of gate width, whose gate capacitance on vreg then dominates, so this route was not taken further.
- The diode model carries no well resistance, so the cost in Q is not in these figures. A drawn junction needs its well taps close to the p+ to keep its Q above the tank's.

Attempt 2 is not kept, and the design stays with the voltage-limited tank chosen above.

## Attempt 3: faster pass-gate drive in the LDO

The rejection at 1 MHz is close to the loop gain there, which is the first stage's gm over the 2.4 pF compensation capacitor times the gain of the mirror and the pass device into the 200 pF output. A smaller compensation capacitor raises it, and the phase margin then rests on the pole at the pass gate, which is the gm of the diode xpd against the 1600 um pass device. We moved that pole up by doubling the second stage and the diode together (xn5 60/0.5 um, xpd 120/0.35 um), which keeps the mirror ratio and adds about as much current again to the second stage. The zero was kept in place by scaling the series resistor with the capacitor. The runs were the bench's rejection and loop-gain sections alone (schematic).

| variant | corner | PSRR 1 MHz, 3 mA | PSRR 1 MHz, 7 mA | phase margin, 3 mA | phase margin, 7 mA |
|---|---|---|---|---|---|
| built (2.4 pF) | ss_hot | 29.1 dB | 24.4 dB | 58.3 deg | 72.4 deg |
| doubled second stage, 2.4 pF | ff_cold | 35.5 dB | 34.9 dB | 49.7 deg | 48.4 deg |
| doubled second stage, 1.8 pF | ss_hot | 30.3 dB | 25.8 dB | 54.2 deg | 63.2 deg |
| | ff_cold | 36.4 dB | 35.8 dB | 43.5 deg | 38.9 deg |
| doubled second stage, 1.2 pF | ss_hot | 32.0 dB | 27.8 dB | 42.4 deg | 47.0 deg |
| | ff_cold | 37.3 dB | 36.8 dB | 31.6 deg | 23.9 deg |

Halving the compensation capacitor gains only 3 dB at ss_hot and costs 25 deg of margin at ff_cold. The rejection at ss_hot is low because the pass device runs close to triode at 1.71 V, where its gm per mA is small, and the pole at its gate moves little with the second stage's current. With 1.8 pF the gain at ss_hot is 1.2 to 1.4 dB and the margin at ff_cold already falls below 45 deg, so no variant tried gains more than about 1 dB at ss_hot with 45 deg at every corner and load. A source follower between the second stage and the gate makes the loop three-stage and needs its own compensation. It was not built. Attempt 3 is not kept, and the LDO is as before.

## Low bands at ss_hot

Every band was swept at ss_hot with the bench on the design with the 800 um tail (schematic). The swing and the Kvco deviation follow the band, because the tank is current-limited there and its parallel resistance falls with the frequency and with the loss of the closed bank switches.

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| swing at 0.40 V (V) | 0.38 | 0.39 | 0.41 | 0.42 | 0.43 | 0.44 | 0.46 | 0.47 | 0.49 | 0.50 | 0.51 | 0.52 | 0.53 | 0.55 | 0.56 | 0.57 |
| Kvco deviation | 39% | 38% | 37% | 36% | 34% | 33% | 31% | 30% | 28% | 27% | 26% | 25% | 23% | 22% | 21% | 20% |

With the 800 um tail, bands 0 to 7 at ss_hot were above the specification's 30%. The lock band at ss_hot is 11, and the bands that reach 2.75 to 2.85 GHz there are 9 to 13.

We tried more current and less switch loss in band 0 at ss_hot, with the same bench limited to band 0 (schematic):

| change | swing at 0.40 V | Kvco deviation | band step at the lock band |
|---|---|---|---|
| none (tail 800 um) | 0.38 V | 39% | 35.3 MHz |
| bank switches 1.5 times wider | 0.41 V | 36% | 33.4 MHz |
| tail 1200 um | 0.42 V | 33% | 35.3 MHz |
| tail 1200 um and switches 1.5 times wider | 0.44 V | 30% | 33.4 MHz |
| tail 1600 um | 0.44 V | 30% | 35.3 MHz |
| tail 2000 um | 0.45 V | 28% | 35.3 MHz |

Wider switches add their off capacitance to every band and shorten the band step, while the tail only adds current where the tank is current-limited. At tt and ff_cold the tank stays voltage-limited, and the 2000 um tail adds 0.3 mA and 0.01 to 0.03 V of swing there. We kept the 2000 um tail. With it, every band at ss_hot is swept below.

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| swing at 0.40 V (V) | 0.45 | 0.46 | 0.47 | 0.48 | 0.49 | 0.50 | 0.51 | 0.52 | 0.53 | 0.54 | 0.55 | 0.56 | 0.58 | 0.59 | 0.60 | 0.61 |
| Kvco deviation | 28% | 27% | 26% | 25% | 24% | 23% | 21% | 20% | 20% | 20% | 21% | 20% | 21% | 21% | 21% | 21% |

Bands 0 to 2 at ss_hot are still above the 25% aimed at, and every band is within the specification's 30%. With the wider tail the open bank switches at ff_cold saw at most 1.70 V from gate to terminal in band 15 at 1.20 V (1.81 V with vreg at 1.52 V), and the closed ones 1.47 V in band 0 at 0.40 V (20 ns runs, schematic).

