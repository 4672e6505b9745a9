# Drawn varactor pair

The pair is drawn by layout/sigtide_varactor.py from the kit's layers and the shared drawings in layout/sky130.py. The two nfet_01v8 varactors (92/0.5 um, 23 fingers of 4 um) sit side by side in one deep n-well, mirrored about the cell's centre line, with a p-well tap on vctrl along their sources and drains. The n-well ring on vreg covers the deep n-well's edge from 1.2 um inside to 0.5 um outside, and a p-tap ring on avss surrounds it. Above the rings the two gate resistors lie end to end, with their vbias heads joined on the centre line, and above them are the two 45 um coupling MIMs. Each gate runs straight up in metal 3 from the metal 1 over its gate bar, through the resistor's gate head and into the MIM's bottom plate. The cell is 92.8 by 61.3 um (5687 um2), and the two halves are exact mirror images apart from the vreg and avss pins.

| port | metal | place |
|---|---|---|
| p, n | met4 | top plates of the left and right MIM |
| vctrl | met2 | bottom edge, on the centre line |
| vbias | met1 | between the resistor heads, on the centre line |
| vreg | met1 | left side of the n-well ring |
| avss | met1 | left side of the substrate ring |

Magic extracts each resistor with l = 9 um, equal to the schematic, so the gate resistance and the Q it sets do not move.

## Parasitics

Magic adds 552.2 fF of wiring capacitance in all. For each half:

- The gate node has 32.8 fF to avss, almost all of it the MIM's bottom plate over the substrate, 12.4 fF to vctrl from the gate bar and the finger ends over the p-well, 1.9 fF to vreg and 1.4 fF to the other gate. Metal 1 over the gate bar is 0.9 fF of the 12.4.
- The MIM's edges add 172 fF to the coupling capacitor, and each tank node has 4.9 fF to avss.

The bottom plate's capacitance to the substrate would move to the tank node if the plates were turned over, and because the coupling capacitor is 25 to 30 times the varactor, the tuning ratio would be much the same, so the schematic's orientation is kept.

## Schematic against extracted

The varactor bench (benches/varactor_tb.sp, vbias 1.30 V, vreg 1.45 V, 2.8 GHz) gives, at tt:

| vctrl | C, schematic | C, extracted | Q, schematic | Q, extracted |
|---|---|---|---|---|
| 0.40 V | 167.7 fF | 193.1 fF | 60.8 | 71.2 |
| 0.80 V | 114.4 fF | 140.7 fF | 39.3 | 53.4 |
| 1.20 V | 66.8 fF | 94.0 fF | 16.3 | 34.8 |

| corner | ratio, schematic | ratio, extracted | lowest Q, schematic | lowest Q, extracted |
|---|---|---|---|---|
| tt | 2.51 | 2.06 | 16.3 | 34.8 |
| ss_hot | 2.30 | 1.93 | 20.9 | 42.6 |
| ff_cold | 2.56 | 2.08 | 14.2 | 29.8 |

- The differential capacitance rises by about 26 fF at every vctrl, while its span from 0.40 to 1.20 V stays within 2% (100.9 fF on the schematic, 99.1 fF extracted, at tt). Kvco is therefore nearly kept, but every band moves down. With the 2 nH coil, 26 fF of about 1.6 pF is 0.8%, which we estimate at about 22 MHz at 2.8 GHz.
- The ratio falls from 2.51 to 2.06 at tt and to 1.93 at ss_hot, the worst corner, against at least 1.7.
- Q rises, for two reasons. The fixed capacitance adds susceptance but no loss, and Magic extracts each finger as its own w = 4 um device. The schematic with each varactor written as 23 separate 4 um devices gives Q 24.3 at 1.20 V at tt (16.3 with nf=23), with the same capacitance, so the model's nf=23 device is lossier than 23 single fingers. The extracted Q therefore flatters the pair, and the schematic's figures are the safer ones for the tank's Q.

## Well junctions

Magic extracts no diode for either well junction, only linear capacitance at 0.12 fF/um2: 37.5 fF from vctrl to vreg for the p-well that it derives under the diffusion and taps, and 62.3 fF from vreg to avss (46.9 fF of it the deep n-well's area, the rest the n-well outside it and the rings). The kit's models at the drawn geometry give:

| junction | area | perimeter | reverse bias | kit model, tt | extracted |
|---|---|---|---|---|---|
| deep n-well to substrate (ps2dn) | 391.2 um2 | 105.0 um | 1.45 V | 82.7 fF | 46.9 fF |
| p-well to deep n-well (pw2dn) | 271.0 um2 | 95.4 um | 0.65 V | 109.0 fF | 37.5 fF |

Both junctions belong in sigtide_vco as estimated parasitics. With the schematic leaf it should carry 82.7 fF from vreg to avss for the deep n-well and 109 fF from vctrl to vreg for the p-well, in place of its present 174 fF, which was estimated for 490 um2 and 90 um. With the extracted leaf, which already holds the linear parts above, the additions are about 36 fF and 72 fF.

## Short fingers

The sections above describe the drawing with one tap row. The pair is now 115/0.5 um a side in 50 fingers of 2.3 um, with tap rows below the diffusions and above the gate bar, 50.33 um MIMs and l = 7 um resistors (see the note on the varactor p-well path). `signoff run signoff/sigtide_varactor.toml` on commit 963cf9d ends SIGNOFF PASS with a cell of 6783 um2 and 768.4 fF of wiring capacitance. On the extraction the ratio is 1.852 at worst (ss_hot) and the lowest Q with the kit's body network is 32.09 (ff_cold, vctrl 1.10 V). The wells are 484.1 um2 of p-well with 185.8 um of edge, where the kit model gives 201.5 fF at 0.65 V against 72.6 fF extracted, and 712.9 um2 of deep n-well with 195.4 um of edge, 151.8 fF at 1.45 V against 85.5 fF for its area.
