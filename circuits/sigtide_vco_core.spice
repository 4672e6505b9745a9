.subckt sigtide_vco_core vreg avss ib p n

* TAIL MIRROR
* The tail sits near 0.1 V in triode, so its width rather than the 1:500 ratio sets the core current.
* It is wide so that the lowest bands at ss_hot, where the tank is current-limited, keep 0.45 V of swing.
xdiode ib ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgate ib gate avss sky130_fd_pr__res_high_po_0p35 l=48
xtail tail gate avss avss sky130_fd_pr__nfet_01v8 w=2000 l=0.5 nf=500 ad=290 as=291.2 pd=2145 ps=2153.6

* NMOS PAIR
* The pair's gate capacitance moves with the swing, so it is kept as small as start-up allows.
* Below 40 um the lowest bands stop oscillating at ss_hot and ss_cold.
xn1 p n tail avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xn2 n p tail avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5

* PMOS PAIR
* lvt at its shortest length, because pfet_01v8 leaves the core without current at ss_cold
xp1 p n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xp2 n p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

.ends sigtide_vco_core
