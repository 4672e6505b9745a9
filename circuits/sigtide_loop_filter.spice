.subckt sigtide_loop_filter vctrl avss

* Sized on the linear loop at every corner's R and C and over the operating points that band
* acceptance and the residual drift allow (note on the loop filter for the modulator). C2 is set by
* the modulator's kick on vctrl, R by the phase margin at the highest-gain point, and C1 puts the zero
* well below the crossover. The varactors, well and wiring add about 0.8 pF to C2 on vctrl.

* ZERO RESISTOR
* Five 4.4 kohm segments of res_high_po, 1.41 um wide, 22 kohm in all. The same resistor type sets
* the pump current, so Icp times R holds over the resistor corners.
xr1 vctrl r_1 avss sky130_fd_pr__res_high_po_1p41 l=17.83
xr2 r_1 r_2 avss sky130_fd_pr__res_high_po_1p41 l=17.83
xr3 r_2 r_3 avss sky130_fd_pr__res_high_po_1p41 l=17.83
xr4 r_3 r_4 avss sky130_fd_pr__res_high_po_1p41 l=17.83
xr5 r_4 c1_top avss sky130_fd_pr__res_high_po_1p41 l=17.83

* C1
* 25 units of 6.0 pF, 150 pF in all; bottom plates on avss.
xc1_1 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_2 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_3 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_4 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_5 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_6 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_7 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_8 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_9 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_10 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_11 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_12 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_13 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_14 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_15 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_16 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_17 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_18 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_19 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_20 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_21 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_22 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_23 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_24 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
xc1_25 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77

* C2
* 3.2 pF, so vctrl carries about 4 pF with the oscillator's share and steps about 10 mV for each
* oscillator period of edge motion at 110 uA.
xc2 vctrl avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends sigtide_loop_filter
