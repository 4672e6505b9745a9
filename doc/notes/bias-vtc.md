# Temperature-compensation voltage

vtc drives the p-well, source and drain of sigtide_tcomp, the small varactor pair that offsets the tank's capacitance drift over temperature. It is made in sigtide_bias from two bandgap voltages and one resistor string, and it rises with temperature at a slope the sequencer trims in four steps.

## Design

The bandgap's emitter node bga (the base-emitter voltage of xq1, about -1.8 mV/K) is copied onto vtcb by a PMOS-input amplifier and an NMOS sink, so nothing is drawn from the core. A second amplifier holds vtn at vlev, a tap of the 40 kohm vref-to-current resistor (xrvi split into xrvia and xrvib, same total), so vlev is 0.61 V set by vref and one resistor ratio. Two resistors leave vtn:

- xrc (120 kohm) to vtcb carries (vlev - vbe)/xrc, which rises about 15 nA/K.
- xrz (841 kohm) to avss carries vlev/xrz, which cancels the first near 27 C.

The net current flows from the amplifier's output down a res_high_po string to vtn, so the voltage at tap k of the string is

vtc = vlev + r_k (vlev/xrz + (vlev - vbe)/xrc)

and every tap is at vlev where the net current is zero. The level is xrvib/(xrvia + xrvib) of vref and the slope is r_k/xrc times the emitter's temperature slope. Both are resistor ratios, so the sheet resistance and its temperature coefficient cancel. Changing the nominal slope means changing the string, and changing the level means changing the xrvi tap.

| code (vtc_trim1, vtc_trim0) | tap resistance r_k | slope at tt |
|---|---|---|
| 0 (0, 0) | 256 kohm | 0.85 of code 1 |
| 1 (0, 1) | 301 kohm | 4.58 mV/K |
| 2 (1, 0) | 346 kohm | 1.15 of code 1 |
| 3 (1, 1) | 391 kohm | 1.30 of code 1 |

The trim selects the tap through a two-level tree of transmission gates, so the switches carry no DC current and their resistance does not enter the slope. The selected tap feeds 1.68 Mohm of res_high_po into 12.8 pF of MIM, which puts the output pole at 7.2 kHz at tt and 9.4 kHz with low resistors and capacitors. The filter is also what vtc presents to the tank. The pair's gate-channel capacitance (0.1 to 0.2 pF a side) brings only the tank's even harmonics onto vtc, and 12.8 pF holds them to about 1/60 of their amplitude at the gates.

| port | direction | use |
|---|---|---|
| vtc | output | p-well, source and drain of sigtide_tcomp |
| vtc_trim0, vtc_trim1 | input | slope code from the sequencer, CMOS levels on avdd |

The level is 0.61 V rather than 0.70 V at 27 C. With code 3 at 1.30 times 4.5 mV/K, a 0.70 V level would reach 1.27 V at 125 C, above the 1.25 V ceiling, and the 0.61 V level centres code 3 between the limits.

vtc draws 11 to 12 uA from avdd (from the quiescent current of benches/bias_ldo_tb.sp). With en low every tail is off and vtc discharges to avss through the string.

## Results

Schematic, `signoff sim signoff/sigtide.toml vtc` (benches/vtc_tb.sp), with the trim driven through 1 kohm and 300 fF on vtc for the pair. The temperature sweeps are at the corner's process, resistors and supply. The supply transfer and the noise are at the corner's temperature.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code 0, vtc at -40 / 27 / 125 C (V) | 0.350 / 0.605 / 0.992 | 0.348 / 0.600 / 0.982 | 0.352 / 0.612 / 1.008 |
| code 1, vtc at -40 / 27 / 125 C (V) | 0.305 / 0.604 / 1.060 | 0.303 / 0.598 / 1.048 | 0.307 / 0.612 / 1.078 |
| code 2, vtc at -40 / 27 / 125 C (V) | 0.259 / 0.603 / 1.127 | 0.257 / 0.597 / 1.114 | 0.262 / 0.612 / 1.147 |
| code 3, vtc at -40 / 27 / 125 C (V) | 0.214 / 0.603 / 1.194 | 0.211 / 0.595 / 1.180 | 0.218 / 0.612 / 1.216 |
| slope, codes 0 to 3 (mV/K) | 3.89, 4.58, 5.26, 5.94 | 3.84, 4.52, 5.19, 5.87 | 3.98, 4.67, 5.36, 6.05 |
| spread of the 27 C level over the codes (mV) | 2.3 | 4.7 | 0.7 |
| supply transfer at DC, worst code (mV/V) | 1.81 | 17.4 | 1.90 |
| at 100 kHz / 1 MHz / 5 MHz (mV/V) | 0.49 / 0.11 / 0.07 | 0.60 / 0.14 / 0.07 | 0.38 / 0.23 / 0.09 |
| output filter pole, row vtc_filter (kHz) | 7.19 | 5.51 | 9.42 |
| noise at 100 kHz / 1 MHz, code 3 (nV/rtHz) | 135 / 1.7 | 103 / 1.4 | 169 / 2.2 |
| CPU of the bench (s) | 11 | 12 | 11 |

Outside signoff (on ede0b03, whose filter resistor does not enter these DC figures), the same cell was swept from -40 to 125 C at codes 0 and 3 over tt, ss, ff, sf and fs, each with typical, high and low resistors and capacitors, at avdd 1.71 and 1.89 V (30 runs, schematic). The code 0 slope stays within 3.83 to 3.98 mV/K and the code 3 slope within 5.85 to 6.05 mV/K, -1.6% to +2.4% around tt. vtc stays within 0.205 V (fs, high resistors, 1.89 V, code 3, -40 C) and 1.216 V (ff, low resistors, 1.89 V, code 3, 125 C).

A 0.5 uA step of current into the slope amplifier's summing node, and another into the emitter buffer, settle without ringing at tt, ss_hot and ff_cold (transient, schematic).

In benches/bias_ldo_tb.sp (outside signoff, schematic, code 1) vtc is within 1% of its final value 130 us after en at tt, 171 us at ss_hot and 107 us at ff_cold. When calibration starts, 166 us after en, it is 1.3 mV short at tt and 11.9 mV short at ss_hot, which is 0.5 MHz at 45 MHz/V. The filter cannot be faster and still stay below 10 kHz at ff_cold, since its RC moves by 1.66 times between ff_cold and ss_hot. Every figure that bench printed before stays within 0.5% at tt and at ss_hot and within 0.7% at ff_cold (the LDO's rejection at 100 kHz, 0.3 dB lower), except the quiescent current, which rises by 11 to 12 uA (2.2 to 2.4% at 3 mA of load). benches/cml_tb.sp and benches/cal_tap_tb.sp at tt (outside signoff) print the same figures as before within 0.01%, and bench taps at tt meets both its rows (vreg over vref 1.816, vcal_hi over vref 1.315).

## Mismatch

With the kit's mismatch switched on (20 seeds at tt, outside signoff, codes 0 and 3), vref itself spreads from 0.64 to 1.00 V (standard deviation 0.107 V), and vtc follows it. At 27 C and code 3, vtc moves 3.4 V for each volt of vref, from 0.10 to 1.33 V. At code 3 it leaves the 0.15 to 1.25 V range in 17 of the 20 samples, 9 of them low when cold and 8 high when hot, and the slope amplifier's output clips in the worst ones. Once the part that follows vref is taken out, the rest of the level (both amplifiers, the emitter, the resistors) has a standard deviation of 26 mV. A run of `signoff sim signoff/sigtide.toml vtc --samples 4` at tt shows the same spread.

The level follows vref because the zero crossing of the slope current compares the emitter voltage with a fraction of vref. A 1% error of vref moves the zero crossing by about 4 K and vtc at 27 C by about 27 mV at code 3. The slope itself is set by the emitter's temperature slope and holds better (3.6 to 4.3 mV/K at code 0 in the samples that do not clip).

In two of the samples, enlarging the bandgap's amplifier pair (xba1, xba2) 16 times in area did not move vref. Enlarging the core mirror (xbpa, xbpb, xbpc) 16 times brought one sample from 1.03 to 0.83 V but not the other (0.684 to 0.688 V). The 60 kohm resistors above the emitters turn a current mismatch of the core mirror into an offset at the amplifier's input, but there is more than one contributor.

## Supply transfer

At DC, vtc's supply transfer is set by the bandgap. vtc amplifies vlev by 1 + r_k/xrc + r_k/xrz (3.4 to 4.7) and vbe by r_k/xrc (2.1 to 3.3). At ss and 125 C the unfiltered reference moves 4.5 mV per volt of avdd at 1.71 V, 3.1 mV/V at 1.80 V and -0.1 mV/V at 1.89 V, while bga moves 0.3 mV/V. This gives 12.7 to 17.4 mV/V on vtc at ss_hot. At tt and ff_cold vtc stays under 1.9 mV/V. At 45 MHz/V the ss_hot figure is 0.8 MHz per volt of avdd at DC, where the loop holds the frequency. From 100 kHz up the filter takes over, and the transfer is under 0.7 mV/V (0.03 MHz/V) at every corner.

## Noise

Below the filter pole the noise is the amplifiers' flicker noise, about 30 uV/rtHz at 100 Hz on the selected tap. The filter takes it to the figures in the table. At 45 MHz/V and a loop bandwidth of 1.2 MHz, a second-order high-pass estimate of the loop's suppression gives under 0.02 ps of jitter from vtc (tt, code 3), small against the 0.4 ps line for the oscillator core, varactors and vtc.

## First attempt

The first vtc was current-mode. A copy of the core current (vbg) fed a replica of xq1 held at bga by an amplifier, so an NMOS sank the CTAT part vbe/R1, and the core current less 1.75 times that (1.75 Ip - 0.75 Itot) went into the top of a tapped string. At tt it gave only 2.51 mV/K at code 0 against 3.83, because the copies into the string top sat at drain voltages that follow vtc over temperature (0.43 to 1.06 V), and the NMOS ratio moved from 1.70 to 1.80 and the PMOS ratio from 1.03 to 0.99 over the sweep. Its supply transfer was -25 mV/V at 27 C and -51 mV/V at -40 C. The core current itself moves +0.65%/V and its copies move between -0.2 and +0.7%/V depending on their drain voltage, and the CTAT subtraction multiplied these.

The fix was to build vtc from voltages. The emitter voltage and the vref tap have no current copy between them and the string, and the string current is set by resistor ratios against an amplifier output.

## Open

- The DC supply transfer at ss_hot (17.4 mV/V) misses the 3 mV/V aim. It follows vref's own transfer at low supply and high temperature.
- Under the kit's mismatch, vtc's level follows vref's spread and leaves the 0.15 to 1.25 V range at code 3 in 17 of 20 samples. The bandgap's mismatch must be brought down first.
- The slope is tied to the emitter's -1.8 mV/K, which moves with the transistor's saturation current. Over the corners above it held within 2.4%.
