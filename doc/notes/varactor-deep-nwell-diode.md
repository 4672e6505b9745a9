# Deep n-well diode in the drawn varactor pair

The first LVS of the drawn pair failed on one device: the schematic's ps2dn diode from avss to vreg (area 560 um2, perimeter 96 um) had nothing to match in the layout.

- Cause: the kit's Magic tech file extracts sky130_fd_pr__model__parasitic__diode_ps2dn only where the deep n-well carries the photodiode marker. A plain deep n-well gives a linear area capacitance to the substrate and no device, so no drawing of this well can match the diode.
- Fix: the diode was taken out of sigtide_varactor, as the p-well diode had been before, and the junction is left to sigtide_vco as an estimated parasitic. For the drawn well (391.2 um2, 105.0 um) the kit's model gives 82.7 fF at 1.45 V at tt, of which the extracted netlist already holds 46.9 fF. The note on the drawn varactor pair has both well junctions.
