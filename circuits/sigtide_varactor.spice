.subckt sigtide_varactor p n vctrl vbias vreg avss

* COUPLING
* About 5.1 pF a side, so the gate sees 0.94 of the tank swing
xcp p gp sky130_fd_pr__cap_mim_m3_1 w=50.33 l=50.33
xcn n gn sky130_fd_pr__cap_mim_m3_1 w=50.33 l=50.33

* GATE BIAS
* About 7.9 kohm at tt. The resistor sits almost directly across the tank through the large coupling
* capacitor, so it scales as the inverse of the pair's width to hold the pair's Q at 1.20 V.
xrp vbias gp avss sky130_fd_pr__res_high_po_0p35 l=7
xrn vbias gn avss sky130_fd_pr__res_high_po_0p35 l=7

* VARACTORS
* source, drain and p-well all on vctrl, in deep n-well
* The p-well path to the tap rows above and below every finger is not in this netlist. The kit's
* subcircuit passes no body resistance and an ideal resistor here would fail LVS, so
* benches/varactor_body.py sets each device's body resistors to the estimated path.
xvarp vctrl gp vctrl vctrl sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=50 ad=16.675 as=17.342 pd=129.5 ps=134.68
xvarn vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=50 ad=16.675 as=17.342 pd=129.5 ps=134.68

* WELL JUNCTIONS
* Both well junctions are left to sigtide_vco as estimated parasitics. The kit's p-well to deep
* n-well diode has about 1e-12 ohm of series resistance, which made tens of uA of false current on
* the high-impedance vctrl node. Magic extracts a ps2dn diode only on the photodiode layer, so no
* drawn deep n-well can match the deep n-well to substrate diode.

.ends sigtide_varactor
