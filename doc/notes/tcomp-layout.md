# Drawn compensation pair

sigtide_tcomp is drawn by layout/sigtide_tcomp.py through varactor_pair() of layout/sigtide_varactor.py, so it has the varactor pair's arrangement: two mirrored nfet_01v8 varactors in one deep n-well with a p-well tap along their sources and drains, the n-well ring on vreg and the substrate ring on avss, the two gate resistors end to end above the rings, and the two coupling MIMs on top. The function takes the name of the port on the sources, drains and p-well, here vtc. The varactor's GDS is unchanged by this, and `signoff run signoff/sigtide_varactor.toml` still passes.

The sizes come from the oscillator's measured drift (Compensation pair sizing note). Each is one constant at the top of layout/sigtide_tcomp.py and must match circuits/sigtide_tcomp.spice, where ad, as, pd and ps follow the width and finger count.

| part | size |
|---|---|
| varactors xvarp, xvarn | nfet_01v8, w = 56.8 um, l = 0.5 um, 16 fingers of 3.55 um |
| coupling xcp, xcn | cap_mim_m3_1, 35 by 35 um |
| gate bias xrp, xrn | res_high_po_0p35, l = 12 um |

The cell is 72.8 by 50.8 um (3700 um2), set by the two MIMs. The resistor pair (two 16.2 um bodies with heads, and the gap between the vbias heads) is wider than the two varactors, so the metal 1 over each gate bar runs out over the p-well to the gate strap, and the wells are about 5.6 um wider on each side than the devices need. This adds well area but almost nothing at the gate node.

| port | metal | place |
|---|---|---|
| p, n | met4 | top plates of the left and right MIM |
| vtc | met2 | bottom edge, on the centre line |
| vbias | met1 | between the resistor heads, on the centre line |
| vreg | met1 | left side of the n-well ring |
| avss | met1 | left side of the substrate ring |

![sigtide_tcomp](../plots/sigtide_tcomp.png)

## Sign-off

`signoff run signoff/sigtide_tcomp.toml` on commit 9ddd0a5 ends SIGNOFF PASS in about 7 s of CPU:

- DRC: no violation in the kit's KLayout deck or in Magic's full rules.
- LVS: 6 devices and 6 ports match. Magic extracts each resistor with l = 12 um, as drawn.
- Extraction: 362.1 fF of wiring capacitance.
- tcomp_q: 25.21 at worst, at ff_cold and vtc 1.10 V, against at least 10.

For each half, the gate node has 21.5 fF to avss (mostly the MIM's bottom plate over the substrate), 8.3 fF to vtc from the gate bar and finger ends over the p-well, 1.5 fF to vreg and 1.1 fF to the other gate. The MIM's edges add 104.4 fF to the coupling capacitor, and each tank node has 3.8 fF to avss.

## Schematic against extracted

benches/tcomp_tb.sp holds vbias at 1.30 V and vreg at 1.45 V and prints the differential capacitance and Q at 2.8 GHz for vtc from 0.20 to 1.20 V. The figures below are from that run (extracted layout) and from `signoff sim signoff/sigtide_tcomp.toml tcomp --schematic` on the same commit.

| corner | C at 0.20 V, sch / ext | C at 1.20 V, sch / ext | fall to the lowest C, sch / ext | lowest Q, sch / ext |
|---|---|---|---|---|
| tt | 106.8 / 124.1 fF | 42.0 / 60.6 fF | 64.9 / 63.6 fF | 16.0 / 29.5 (1.20 V) |
| ss_hot | 106.1 / 123.6 fF | 45.3 / 63.9 fF | 60.7 / 59.7 fF | 20.3 / 36.1 (1.20 V) |
| ff_cold | 107.0 / 124.1 fF | 41.6 / 60.0 fF | 66.1 / 64.7 fF | 13.9 (1.20 V) / 25.2 (1.10 V) |

- The layout adds about 17 to 19 fF of differential capacitance at every vtc, and the span over the range falls by about 2%.
- At ff_cold the capacitance is lowest at 1.10 V (40.9 fF on the schematic, 59.4 fF extracted) and rises again at 1.20 V, so the pair's C-V curve is not monotonic at the top of the range there.
- As in the varactor pair, Magic extracts each finger as its own device, and the extracted Q is higher than the schematic's nf = 16 device gives. The schematic's 13.9 at ff_cold is the safer figure for the tank.

## Well junctions

Magic extracts no diode for either well junction, only linear capacitance: 29.1 fF from vtc to vreg and 50.5 fF from vreg to avss. As for the varactor pair, the rest of each junction belongs in the parent as an estimated parasitic (cw_tcomp_pwell and cw_tcomp_dnwell in sigtide_vco). The figures below scale the kit's models at tt, taken on the first drawing (48 um pair), to the drawn areas:

| junction | area | perimeter | reverse bias | kit model |
|---|---|---|---|---|
| deep n-well to substrate (ps2dn) | 310.5 um2 | 89.8 um | 1.45 V | about 67 fF |
| p-well to deep n-well (pw2dn) | 208.5 um2 | 80.2 um | 1.25 V to 0.25 V (vtc 0.20 to 1.20 V) | about 76 to 97 fF |

With the extracted leaf, the p-well junction adds about 47 to 68 fF on vtc over its range and the deep n-well about 30 fF on vreg (its area at 0.12 fF/um2 is 37.3 fF of the extracted 50.5 fF). The parent carries 60 fF and 31 fF.

## Short fingers

The sections above describe the drawing with one tap row. The pair keeps its width but is now drawn in 40 fingers of 1.42 um, with tap rows below the diffusions and above the gate bar (see the note on the varactor p-well path). `signoff run signoff/sigtide_tcomp.toml` on commit 963cf9d ends SIGNOFF PASS with a cell of 3753 um2, and tcomp_q with the kit's body network is 28.21 at worst (ff_cold, vtc 1.10 V). The wells are 329.8 um2 of p-well with 150.9 um of edge, 128 to 163 fF over vtc 0.20 to 1.20 V against 51.4 fF extracted, and 516.7 um2 of deep n-well with 160.5 um of edge, 121.8 fF at 1.45 V against 62.0 fF for its area.
