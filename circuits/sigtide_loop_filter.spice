.subckt sigtide_loop_filter vctrl avss

* The oscillator's gain at the band ends falls to about 0.55 of the calibration average, so the loop
* is set 1.5 times above the first design's 1.0 MHz unity gain and its zero and pole are spread
* around that, 330 kHz and about 3.8 MHz. The varactor pair adds 0.3 to 0.7 pF on vctrl and the
* well and wiring about 0.2 pF, so the MIM part of C2 is small (doc/notes/loop-bandwidth.md).

* ZERO RESISTOR
* Six 4.5 kohm segments of res_high_po, 1.41 um wide, 27 kohm in all. The same resistor type sets
* the pump current, so Icp times R holds over the resistor corners.
xr1 vctrl r_1 avss sky130_fd_pr__res_high_po_1p41 l=18.33
xr2 r_1 r_2 avss sky130_fd_pr__res_high_po_1p41 l=18.33
xr3 r_2 r_3 avss sky130_fd_pr__res_high_po_1p41 l=18.33
xr4 r_3 r_4 avss sky130_fd_pr__res_high_po_1p41 l=18.33
xr5 r_4 r_5 avss sky130_fd_pr__res_high_po_1p41 l=18.33
xr6 r_5 c1_top avss sky130_fd_pr__res_high_po_1p41 l=18.33

* C1
* Six 3.0 pF units, 18 pF in all; bottom plates on avss.
xc1_1 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xc1_2 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xc1_3 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xc1_4 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xc1_5 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
xc1_6 c1_top avss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* C2
* 0.8 pF; with the varactors, well and wiring on vctrl the node carries 1.3 to 1.8 pF.
xc2 vctrl avss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends sigtide_loop_filter
