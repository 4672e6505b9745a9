# LC oscillator

The oscillator is a complementary cross-coupled LC oscillator on vreg. It has a 2 nH differential coil, a 4-bit binary MIM bank, and large-swing nfet_01v8 inversion varactors in deep n-well. The varactor's p-well, source and drain are on vctrl and its deep n-well is on vreg, so its threshold has no body effect. Its gates take the tank swing through MIM coupling capacitors and are biased from vbias through res_high_po. vbias is vcal_mid plus the gate voltage of a diode-connected replica of the varactor device, so the tuning window stays centred near 0.80 V as the threshold moves with process and temperature.

## Cells

| cell | ports | contents |
|---|---|---|
| sigtide_coil | p n sub | 2 nH in series with 3.199 ohm (tc1 1.153e-3, tc2 -1.352e-6 from 27 C), 30 fF from each side to sub. Q is 12, 11 and 10 at -40, 27 and 125 C at 2.8 GHz |
| sigtide_vco_core | vreg avss ib p n | nfet_01v8_lvt pair 40/0.15 um, pfet_01v8_lvt pair 120/0.35 um, nfet_01v8 tail 800/0.5 um mirrored 200:1 from a 4/0.5 um diode on ib, with a 50 kohm gate resistor |
| sigtide_varactor | p n vctrl vbias vreg avss | 4.05 pF coupling MIM (45 um square) and an 8.4 kohm gate resistor a side, nfet_01v8 92/0.5 um varactor a side, kit ps2dn diode (avss to vreg) |
| sigtide_capbank | p n b0 b1 b2 b3 vreg avss | fixed MIM across the tank and four binary bits of series MIMs around an nfet_01v8 switch, driven from vreg |
| sigtide_vbias | avdd avss ib vcal_mid vbias | replica nfet_01v8 200/0.5 um fed 20 uA from a PMOS mirror, source buffer (pfet_01v8_lvt pair, NMOS sink, Miller compensation), 625 kohm and 20.6 pF output filter (12 kHz at tt) |
| sigtide_vco | avdd avss vreg vctrl vbias ib b0 b1 b2 b3 p n | coil, core, varactor and bank, with cw_* wire loads of 15 fF on p and n, 10 fF on vctrl and vbias, 5 fF on ib, and the estimated p-well junction cw_pwell of 174 fF from vctrl to vreg |

vcal_mid only drives a gate. The replica's source is held at vcal_mid by the buffer, which sinks the replica's 20 uA, so no current is drawn from the LDO tap.

Nodes a loop bench may probe inside sigtide_vco: `p`, `n`, `xvaractor.gp`, `xvaractor.gn` (varactor gates), `xcore.tail` and `xcore.gate` (tail and its mirror gate).

Every deck holding sigtide_varactor needs `.option abstol=1e-9`, because the kit's deep n-well diode otherwise stalls Newton.

## Operation

The tank is voltage-limited. Its swing is what the pair can drive between vreg and the tail, 0.58 to 0.67 V single-ended at tt, and the core draws 2.7 to 3.3 mA of the 4 mA the tail asks for. The choice of a voltage-limited tank over a current-limited one or an amplitude loop is explained in the note on how the oscillator swing is held.

The gate sees 0.94 of the tank swing through 4.05 pF. The varactor is 92 um wide so that Kvco stays near 80 MHz/V at 2.8 GHz with that coupling. The replica runs at 0.1 uA/um, which puts vbias about 30 mV above the varactor's small-signal threshold. That offset centres the large-signal window, whose slope otherwise peaked near 0.65 V.

The pair is as small as start-up in the lowest bands at ss_cold and ss_hot allows, because its gate-drain capacitance grows with the swing and moves the frequency (see the note on pushing and the note on the core at ss_cold).

The p-well to deep n-well junction of the varactors is carried in sigtide_vco as cw_pwell, a plain capacitor of 174 fF from vctrl to vreg. That is the kit's pw2dn capacitance (0.38 fF/um2 and 0.37 fF/um at zero bias) over about 490 um2 and 90 um of well edge, at 0.65 V of reverse bias. The kit diode itself still misbehaves on vctrl. With it back in sigtide_varactor, a 20 ns oscillator run at tt in band 8 read 36 uA flowing into vctrl against 0.12 uA without it (schematic). The capacitance moves with vctrl, which the fixed value ignores.

## Results

From benches/vco_tb.sp (schematic, with the kit's ngspice settings), trap at a 3.5 ps maximum step, frequencies read from eleven cycles of v(p) - v(n) between 15 and 20 ns. The gate bias settles with a time constant of about 35 ns, and vbias recovers from its start-up kick through its 12 kHz filter, so these frequencies read 0.7 to 1.0 MHz low at tt and 1.8 to 2.7 MHz low at ss_hot against runs read at 115 to 120 ns (see the note on the varactor Q). Kvco is within 0.7 MHz/V of the longer runs. vctrl is swept over 0.40 to 1.20 V in 7 points in band 0, the lock band and its neighbours, and band 15. Kvco is the mean slope over that range and its deviation is the largest departure of a segment slope from it. Swing-to-frequency is read in the lock band at 0.80 V with the tail's reference current moved by +-20% at vreg 1.45 V. Pushing is vreg 1.40 against 1.50 V in the same place. Each corner was run with the include line of the bench changed to that corner's header.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band (nearest 2.793 GHz at 0.80 V) | 7 | 11 | 3 |
| vctrl for 2.793 GHz in that band | 0.84 V | 0.75 V | 0.78 V |
| Kvco in that band | 79.8 MHz/V | 81.1 MHz/V | 77.6 MHz/V |
| Kvco deviation in that band | 17% | 25% | 16% |
| Kvco deviation in its neighbours | 17%, 17% | 26%, 23% | 16%, 17% |
| Kvco deviation in band 0 and band 15 | 20%, 18% | 39%, 20% | 17%, 17% |
| band step at the lock band (0.80 V) | 31.4 MHz | 35.3 MHz | 27.9 MHz |
| overlap with the lower and upper neighbours | 32.4, 32.6 MHz | 28.9, 30.5 MHz | 34.6, 33.9 MHz |
| range, band 0 at 0.40 V to band 15 at 1.20 V | 2.566 to 3.117 GHz | 2.448 to 2.987 GHz | 2.687 to 3.244 GHz |
| single-ended swing | 0.58 to 0.67 V | 0.38 to 0.58 V | 0.68 to 0.73 V |
| smallest varactor gate swing | 0.53 V | 0.35 V | 0.62 V |
| gate minus vctrl, largest | 1.60 V | 1.46 V | 1.68 V |
| absolute gate peak, largest | 2.03 V | 1.89 V | 2.12 V |
| core current from vreg, largest | 3.16 mA | 2.73 mA | 3.32 mA |
| vbias | 1.341 V | 1.275 V | 1.385 V |
| swing-to-frequency | -148 MHz/V | -118 MHz/V | -159 MHz/V |
| pushing from vreg | -140 MHz/V | -125 MHz/V | -150 MHz/V |
| CPU time of the bench | 1.7 min | 1.7 min | 1.7 min |

The smallest swing and gate swing at ss_hot are in band 0. In the lock band at ss_hot the swing is 0.52 to 0.53 V. Every band from 2.75 to 2.85 GHz is covered at each corner, with the lock band's neighbours overlapping it by 28.9 MHz or more.

Each path from avdd to frequency at its worst frequency between 100 kHz and 1 MHz, per volt of avdd, estimated from these figures and the LDO's rejection with a 3 mA load (33.9, 29.6 and 35.6 dB at tt, ss_hot and ff_cold, from the note on the LDO):

| path | tt | ss_hot | ff_cold |
|---|---|---|---|
| core, through the LDO at 1 MHz (pushing times rejection) | 2.8 MHz/V | 4.1 MHz/V | 2.5 MHz/V |
| p-well junction, through the LDO at 1 MHz (174 fF against C2, times Kvco) | 0.09 MHz/V | 0.14 MHz/V | 0.07 MHz/V |
| vbias, at 100 kHz (6 mV/V at DC, 12 kHz filter, times Kvco) | 0.06 MHz/V | 0.06 MHz/V | 0.06 MHz/V |

The swing's own source is vreg, so it is the first row. The bank's path is measured on its own bench. The budget of 0.7 MHz/V is not met.

## Open items

- Swing-to-frequency is -118 to -159 MHz/V against 100, and pushing from vreg -125 to -150 MHz/V. The path from avdd through the LDO is 2.5 to 4.1 MHz/V against 0.7. With this pushing the LDO would need about 45 dB of rejection at 1 MHz at ss_hot.
- Band 0 at ss_hot has 0.38 V of swing and a Kvco deviation of 39%, above the specification's 30%. The lock band there is at 25%. The bands between 1 and 9 at ss_hot are not swept by the bench.
- The absolute gate peak reaches 2.12 V at ff_cold in band 15 at 1.20 V. No oxide sees more than 1.68 V there.
- The crossings were run once with the same bench, not as sign-off rows (below).

## Crossings

The same bench at the crossings of the specification's ranges (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V, schematic):

| figure | ss_cold | ff_hot |
|---|---|---|
| lock band, vctrl for 2.793 GHz | 10, 0.73 V | 4, 0.77 V |
| Kvco and its deviation in the lock band | 83.5 MHz/V, 20% | 76.4 MHz/V, 21% |
| largest Kvco deviation of the swept bands | 21% (band 0) | 23% (band 0) |
| overlap with the lower and upper neighbours | 30.9, 31.2 MHz | 32.4, 34.5 MHz |
| range | 2.472 to 3.034 GHz | 2.664 to 3.199 GHz |
| single-ended swing | 0.56 to 0.67 V | 0.55 to 0.64 V |
| gate minus vctrl, largest, and absolute gate peak | 1.67 V, 2.10 V | 1.47 V, 1.91 V |
| swing-to-frequency | -214 MHz/V | -70 MHz/V |
| pushing from vreg | -172 MHz/V | -103 MHz/V |
