# Bank layout

sigtide_capbank is drawn by layout/sigtide_capbank.py on the primitives of layout/sky130.py. The fixed capacitor and the four bits sit in columns between a met4 bus for p along the top and one for n along the bottom. Each bit has its switch on the middle line, its two MIMs just above and below it with their top plates reaching out to the buses in met4, and its two bias resistors beside them. Eight met3 tracks along the middle line carry the switch gates and hold levels to the eight drivers on the right. The sixteen 80 um divider resistors and the two 44.6 um filter capacitors follow. The cell was 15,789 um2 with the schematic's first fixed capacitor, was 15,659 um2 once that capacitor was cut to 18.9 um a side (note on the oscillator with the drawn bank and varactors), and is 15,543 um2 since it was cut to 17.65 um to give up the compensation pair's mean capacitance (Compensation pair sizing note). `signoff run signoff/sigtide_capbank.toml` passes with the 17.65 um capacitor.

## Plate orientation

The schematic had each right MIM with its top plate on the switch node and its bottom plate on n, so p met a top plate and n a bottom plate. The bottom plate is the met3 that sees the substrate. Both MIMs of a pair now face the tank with their top plate, which puts the bottom plate's substrate capacitance on the switch node, where a closed switch grounds it, and loads p and n alike. The schematic testbench gives the same figures to the last digit before and after the change, since the kit's MIM model has no substrate terminal.

## Driver sources through the substrate

The first extraction failed LVS because the drivers' nfet sources reached avss only through their substrate tap. The driver ground rail now runs in met1 under the divider to a via stack on the filter capacitors' bottom plates, which carry the avss label.

## Resistor length

With the contacts starting right at the ends of the polyres marker, as the kit's own heads have them, Magic reports the marker's length as l. The bodies are drawn at the schematic's 19 and 80 um and extract at exactly those lengths.

## Steps

The first placement aligned every MIM's outer edge at the bus. The small bits then joined their switches through long met3 straps, and their switch nodes carried 5.2, 6.6, 8.5 and 12.4 fF to avss from bit 0 to bit 3. Since the off capacitance of a bit grows with that figure, the lowest step fell to 29.19 fF at ff_cold. With the MIMs moved next to their switches the figures are 3.4, 4.4, 6.4 and 10.5 fF, and the lowest step is 29.83 fF. What remains above a binary series is mostly the bias resistors and their contacts, which are the same for every bit.

Magic also reports met4 over met3 inside a capm area as wiring capacitance, about 0.09 fF/um2 in parallel with each MIM. This is 36.7 fF across p and n at the fixed capacitor and about 184 fF on each filter capacitor. The extracted netlist keeps it, so the figures below include it.

## Implant on the grid

The kit's periphery rules ask for 0.125 um of psdm or nsdm around every diffusion and tap (psd.5a, psd.5b, nsd.5a and nsd.5b). layout/sky130.py grows a tap's implant from the tap as drawn on the 5 nm grid, and a transistor's from its diffusion and gate bar as drawn. A box given between grid points, such as the ground tap beside the divider, whose lower edge is asked at -43.6975 um, would otherwise round one way for the tap and the other for its implant and leave 0.12 um. The kit's KLayout deck has no such rule and Magic's rules did not report it, so `Canvas.write` refuses a layout in which a diffusion or tap lacks its implant, is covered only in part, or sits inside it by less than 0.125 um (tests/test_implant.py, with the off-grid tap planted by tests/cases/tap_implant_off_grid.patch).

## Results

`signoff run signoff/sigtide_capbank.toml` with the first 20.3 um fixed capacitor, differential at 2.8 GHz, extracted layout against the schematic:

| corner | step, extracted | step, schematic | Q worst, extracted | Q worst, schematic | code 0, extracted | code 15, extracted |
|---|---|---|---|---|---|---|
| tt | 34.84 to 38.15 fF | 36.52 to 37.73 fF | 52.9 | 54.8 | 1524 fF | 987 fF |
| ss_hot | 40.24 to 41.08 fF | 40.03 to 42.05 fF | 33.6 | 34.8 | 1706 fF | 1097 fF |
| ff_cold | 29.83 to 35.55 fF | 31.39 to 35.14 fF | 88.7 | 87.7 | 1351 fF | 882 fF |

The layout adds 76 fF to the bank's differential capacitance at code 0 and 92 fF at code 15 (tt), so the oscillator's bands sit lower on the extracted bench than on the schematic. The wiring capacitance is 778 fF in all, most of it on the filter nodes. To avss, n carries 29.6 fF and p 16.4 fF, because the fixed capacitor's bottom plate and its strap to the n bus are on n.

The whole run takes about 14 s of CPU, of which the layout fault (a missing via3 under the n bus at the fixed capacitor, caught by LVS) takes about 2 s. `make layout` takes under a second.
