# Pushing and the swing-to-frequency sensitivity (open)

The tank is voltage-limited, so its swing follows vreg at about 0.65 V/V, and the frequency falls as the swing grows. Pushing from vreg is mostly that sensitivity times that slope, plus about -25 MHz/V from the common mode. The first core, with a pfet_01v8_lvt pair of 160/0.35 um and an nfet_01v8_lvt pair of 120/0.15 um, moved -350 MHz per volt of swing and pushed at -155 to -209 MHz/V. The architecture asks for at most 100 MHz per volt of swing, and for at most 0.7 MHz per volt of avdd through the LDO.

## What sets the sensitivity

The sensitivity is measured by moving the tail current by +-20% at vreg 1.45 V and reading the frequency against the single-ended swing, in the band nearest 2.793 GHz at 0.80 V. The runs below are short oscillator runs on the schematic (20 ns, read from 15 to 20 ns).

- The pair's junctions and the tail's drain junction do not set it. With their areas set to zero the sensitivity at tt stayed at -351 to -357 MHz/V.
- The varactors and the bank do not set it either. With either replaced by a fixed MIM it stayed between -313 and -396 MHz/V.
- It follows the pair's size and the swing. At tt, nfet_01v8_lvt 20/0.15 um with pfet_01v8 120/0.15 um gave -86 MHz/V at 0.57 V of swing, 30/160 um gave -150 MHz/V at 0.64 V, and 40/200 um gave -200 MHz/V at 0.67 V. The pair spends a larger part of each cycle in triode as the swing grows, and its gate-drain capacitance, which sits across the tank, grows with it.
- It is lowest when the tank is far below its voltage limit. A current-limited tank at 0.38 V of swing (ss_hot) gave -82 MHz/V, and -11 MHz/V with the smallest pair.

## Sizes chosen

The pair cannot shrink below nfet_01v8_lvt 40/0.15 um with pfet_01v8_lvt 120/0.35 um, because smaller pairs do not start in the lowest bands at ss_cold and ss_hot (see the note on the core at ss_cold). With those sizes the oscillator bench gives the sensitivity and pushing in the table of the design note, about half of the first core's sensitivity and two thirds of its pushing. Both are still above their budgets.

## Open

- The sensitivity is -118 to -159 MHz/V against 100 at tt, ss_hot and ff_cold and -214 MHz/V at ss_cold, and the pushing from vreg is -125 to -172 MHz/V. Through the LDO's 29.6 dB at ss_hot that is about 4 MHz per volt of avdd against 0.7.
- The choices that were tried are compared in the note on how the oscillator swing is held. None meets 0.7 MHz/V with the LDO as it is.
