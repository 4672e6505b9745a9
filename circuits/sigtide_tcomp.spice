.subckt sigtide_tcomp p n vtc vbias vreg avss

* COUPLING
xcp p gp sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcn n gn sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* GATE BIAS
xrp vbias gp avss sky130_fd_pr__res_high_po_0p35 l=12
xrn vbias gn avss sky130_fd_pr__res_high_po_0p35 l=12

* VARACTORS
* source, drain and p-well all on vtc, in deep n-well
* The p-well path to the tap rows above and below every finger is not in this netlist. The kit's
* subcircuit passes no body resistance and an ideal resistor here would fail LVS, so
* benches/varactor_body.py sets each device's body resistors to the estimated path.
xvarp vtc gp vtc vtc sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 nf=40 ad=8.236 as=8.6478 pd=68.4 ps=71.82
xvarn vtc gn vtc vtc sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 nf=40 ad=8.236 as=8.6478 pd=68.4 ps=71.82

* WELL JUNCTIONS
* As in sigtide_varactor, both well junctions are left to the parent as estimated parasitics,
* because Magic extracts neither kit diode from a plain deep n-well.

.ends sigtide_tcomp
