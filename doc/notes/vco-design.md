# LC oscillator

The oscillator is a complementary cross-coupled LC oscillator on vreg. It has a 2 nH differential coil, a 4-bit binary MIM bank, and large-swing nfet_01v8 inversion varactors in deep n-well. The varactor's p-well, source and drain are on vctrl and its deep n-well is on vreg, so its threshold has no body effect. Its gates take the tank swing through MIM coupling capacitors and are biased from vbias through res_high_po. vbias is vcal_mid plus the gate voltage of a diode-connected replica of the varactor device, so the tuning window stays centred near 0.80 V as the threshold moves with process and temperature.

## Cells

| cell | ports | contents |
|---|---|---|
| sigtide_coil | p n sub | 2 nH in series with 3.199 ohm (tc1 1.153e-3, tc2 -1.352e-6 from 27 C), 30 fF from each side to sub. Q is 12, 11 and 10 at -40, 27 and 125 C at 2.8 GHz |
| sigtide_vco_core | vreg avss ib p n | nfet_01v8_lvt pair 40/0.15 um, pfet_01v8_lvt pair 120/0.35 um, nfet_01v8 tail 2000/0.5 um mirrored from a 4/0.5 um diode on ib, with a 50 kohm gate resistor |
| sigtide_varactor | p n vctrl vbias vreg avss | 5.1 pF coupling MIM (50.33 um square) and a 7.9 kohm gate resistor a side, nfet_01v8 115/0.5 um varactor a side in 50 fingers tapped on both sides, in deep n-well with both well junctions left to the parent (note on the drawn varactor pair) |
| sigtide_capbank | p n b0 b1 b2 b3 vreg avss | fixed MIM across the tank and four binary bits of series MIMs around an nfet_01v8 switch, driven from vreg |
| sigtide_vbias | avdd avss ib vcal_mid vbias | replica nfet_01v8 64.4/0.5 um in 28 fingers of the varactor's 2.3 um, fed 20 uA from a PMOS mirror, source buffer (pfet_01v8_lvt pair, NMOS sink, Miller compensation), 625 kohm and 20.6 pF output filter (12 kHz at tt) |
| sigtide_vco | avdd avss vreg vctrl vbias ib b0 b1 b2 b3 p n | coil, core, varactor and bank, with cw_* wire loads of 15 fF on p and n, 10 fF on vctrl and vbias, 5 fF on ib, and the estimated p-well junction cw_pwell of 174 fF from vctrl to vreg |

vcal_mid only drives a gate. The replica's source is held at vcal_mid by the buffer, which sinks the replica's 20 uA, so no current is drawn from the LDO tap.

Nodes a loop bench may probe inside sigtide_vco: `p`, `n`, `xvaractor.gp`, `xvaractor.gn` (varactor gates), `xcore.tail` and `xcore.gate` (tail and its mirror gate).

Every deck holding sigtide_varactor needs `.option abstol=1e-9`, because the kit's deep n-well diode otherwise stalls Newton.

## Operation

The tank is voltage-limited. Its swing is what the pair can drive between vreg and the tail, 0.61 to 0.70 V single-ended at tt. The tail sits near 0.1 V in triode, so its width sets the core current (2.9 mA at ss_cold to 4.2 mA at ff_hot), not the mirror ratio. The choice of a voltage-limited tank over a current-limited one or an amplitude loop is explained in the note on how the oscillator swing is held.

The gate sees 0.94 of the tank swing through 5.1 pF. The varactor is 115 um wide, so Kvco peaks near 105 MHz/V at 2.8 GHz with that coupling and the bank's 21 MHz step sits well inside its span (note on the finer bank). The replica runs at 0.31 uA/um in the varactor's own finger width, which puts the large-signal window's slope peak at the 0.80 V tap (note on the oscillator window's centre); at the first drawing's 0.1 uA/um it peaked near 0.72 V.

In the lowest bands at ss_hot the tank is current-limited instead, because its parallel resistance falls with the frequency and the loss of the closed bank switches. The tail was widened from 800 to 2000 um for those bands, which raised the swing in band 0 at ss_hot from 0.38 to 0.45 V and brought its Kvco deviation from 39% to 28%. Widening the bank switches by half gave only 0.41 V.

The pair is as small as start-up in the lowest bands at ss_cold and ss_hot allows, because its gate-drain capacitance grows with the swing and moves the frequency (see the note on pushing and the note on the core at ss_cold).

The p-well to deep n-well junction of the varactors is carried in sigtide_vco as cw_pwell, a plain capacitor of 174 fF from vctrl to vreg. That is the kit's pw2dn capacitance (0.38 fF/um2 and 0.37 fF/um at zero bias) over about 490 um2 and 90 um of well edge, at 0.65 V of reverse bias. The kit diode itself still misbehaves on vctrl. With it back in sigtide_varactor, a 20 ns oscillator run at tt in band 8 read 36 uA flowing into vctrl against 0.12 uA without it (schematic). The capacitance moves with vctrl, which the fixed value ignores.

## Results

From benches/vco_tb.sp (schematic, with the kit's ngspice settings), trap at a 3.5 ps maximum step, frequencies read from eleven cycles of v(p) - v(n) between 15 and 20 ns. The gate bias settles with a time constant of about 35 ns, and vbias recovers from its start-up kick through its 12 kHz filter, so these frequencies read 0.7 to 1.0 MHz low at tt and 1.8 to 2.7 MHz low at ss_hot against runs read at 115 to 120 ns (see the note on the varactor Q). Kvco is within 0.7 MHz/V of the longer runs. vctrl is swept over 0.40 to 1.20 V in 7 points in band 0, the lock band and its neighbours, and band 15. Kvco is the mean slope over that range and its deviation is the largest departure of a segment slope from it. Swing-to-frequency is read in the lock band at 0.80 V with the tail's reference current moved by +-20% at vreg 1.45 V. Pushing is vreg 1.40 against 1.50 V in the same place. Each corner was run with the include line of the bench changed to that corner's header.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band (nearest 2.793 GHz at 0.80 V) | 7 | 11 | 3 |
| vctrl for 2.793 GHz in that band | 0.90 V | 0.80 V | 0.83 V |
| Kvco in that band | 76.9 MHz/V | 78.1 MHz/V | 75.3 MHz/V |
| Kvco deviation in that band | 20% | 20% | 17% |
| Kvco deviation in its neighbours | 20%, 20% | 21%, 21% | 17%, 17% |
| Kvco deviation in band 0 and band 15 | 20%, 20% | 28%, 21% | 17%, 17% |
| band step at the lock band (0.80 V) | 31.4 MHz | 35.3 MHz | 27.8 MHz |
| overlap with the lower and upper neighbours | 30.1, 30.2 MHz | 26.5, 27.9 MHz | 32.8, 32.0 MHz |
| range, band 0 at 0.40 V to band 15 at 1.20 V | 2.562 to 3.111 GHz | 2.444 to 2.981 GHz | 2.684 to 3.238 GHz |
| single-ended swing | 0.61 to 0.70 V | 0.45 to 0.61 V | 0.70 to 0.74 V |
| smallest varactor gate swing | 0.57 V | 0.42 V | 0.64 V |
| gate minus vctrl, largest | 1.60 V | 1.48 V | 1.69 V |
| absolute gate peak, largest | 2.04 V | 1.91 V | 2.13 V |
| core current from vreg, largest | 3.45 mA | 3.15 mA | 3.56 mA |
| vbias | 1.341 V | 1.275 V | 1.385 V |
| swing-to-frequency | -142 MHz/V | -107 MHz/V | -190 MHz/V |
| pushing from vreg | -137 MHz/V | -120 MHz/V | -151 MHz/V |
| run time of the bench, three corners at once | 2.1 min | 2.1 min | 2.1 min |

The smallest swing and gate swing at ss_hot are in band 0. In the lock band at ss_hot the swing is 0.57 V. The swing-to-frequency figure at ff_cold rests on 4 mV of swing change, because the tank there is hard against its voltage limit, and is the least certain of the three. Every band from 2.75 to 2.85 GHz is covered at each corner, with the lock band's neighbours overlapping it by 28.9 MHz or more.

Each path from avdd to frequency at its worst frequency between 100 kHz and 1 MHz, per volt of avdd, estimated from these figures and the LDO's rejection at 1 MHz with a 3 mA load (33.7, 29.1 and 35.8 dB at tt, ss_hot and ff_cold, from the note on the LDO):

| path | tt | ss_hot | ff_cold |
|---|---|---|---|
| core, through the LDO at 1 MHz (pushing times rejection) | 2.8 MHz/V | 4.2 MHz/V | 2.5 MHz/V |
| p-well junction, through the LDO at 1 MHz (174 fF against C2, times Kvco) | 0.09 MHz/V | 0.15 MHz/V | 0.07 MHz/V |
| vbias, at 100 kHz (6 mV/V at DC, 12 kHz filter, times Kvco) | 0.06 MHz/V | 0.06 MHz/V | 0.06 MHz/V |

The swing's own source is vreg, so it is the first row. The bank's path is measured on its own bench. The budget of 0.7 MHz/V is not met.

## Open items

- Swing-to-frequency is -107 to -190 MHz/V against 100, and pushing from vreg -120 to -151 MHz/V. The path from avdd through the LDO is 2.5 to 4.2 MHz/V against 0.7. With this pushing the LDO would need about 45 dB of rejection at 1 MHz at ss_hot, where it has 29.1 dB.
- A p+ to n-well junction on the tank against vreg cancels part of the pushing (-52 MHz/V at tt and -101 MHz/V at ff_cold with all of xcfix replaced), but the kit diode stalls the transient and the cancellation needs more capacitance than the tank can spare. Faster drive of the LDO's pass gate gains about 1 dB at ss_hot within 45 deg of margin. Both are in the note on how the oscillator swing is held and were not kept.
- Every band at ss_hot is within the specification's 30% of Kvco deviation with the wider tail (20 to 28%), but bands 0 to 2 there are at 26 to 28% against the 25% aimed at.
- The absolute gate peak reaches 2.13 V at ff_cold in band 15 at 1.20 V. No oxide sees more than 1.69 V there.
- The crossings were run once with the same bench, not as sign-off rows (below).

## Crossings

The same bench at the crossings of the specification's ranges (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V, schematic):

| figure | ss_cold | ff_hot |
|---|---|---|
| lock band, vctrl for 2.793 GHz | 10, 0.79 V | 4, 0.80 V |
| Kvco and its deviation in the lock band | 80.8 MHz/V, 21% | 73.2 MHz/V, 21% |
| largest Kvco deviation of the swept bands | 23% (band 0) | 21% (band 4) |
| overlap with the lower and upper neighbours | 28.7, 29.0 MHz | 29.8, 31.9 MHz |
| range | 2.468 to 3.028 GHz | 2.662 to 3.194 GHz |
| single-ended swing | 0.60 to 0.69 V | 0.59 to 0.68 V |
| gate minus vctrl, largest, and absolute gate peak | 1.68 V, 2.11 V | 1.49 V, 1.92 V |
| core current from vreg, largest | 2.91 mA | 4.17 mA |
| swing-to-frequency | -219 MHz/V | -56 MHz/V |
| pushing from vreg | -171 MHz/V | -98 MHz/V |

Every band oscillates at ss_cold in the bench's scan at 0.80 V, and band 0 has 0.60 V of swing at 0.40 V.
