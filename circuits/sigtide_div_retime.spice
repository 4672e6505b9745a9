.subckt sigtide_div_retime vreg avss inp inn d q

* CLOCK BUFFER
* The clock is taken from inp through four inverters, so the sampling edge
* falls one stage later than the MMD output's own clock edge. The flop needs d
* about half a cycle ahead at ss_cold, and one stage less leaves 170 ps at ss_hot.
xc1 inp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ bottom plate on the inverter side
xc2 inn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1 bp ap avss sky130_fd_pr__res_high_po_0p35 l=40
xr2 bn an avss sky130_fd_pr__res_high_po_0p35 l=40
xm1 bp ap vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide PMOS for full swing at ss_cold on 1.45 V
xm2 bp ap avss avss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3 bn an vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the tank load of inp
xm4 bn an avss avss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm5 cn bp vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 cn bp avss avss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm34 dn cn vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm35 dn cn avss avss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm7 ck dn vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ samples on the rising tank crossing of inp
xm8 ck dn avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DATA INPUT FROM THE MMD
xm9 db d vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ d arrives at 1.8 V levels, which keeps this PMOS fully off
xm10 db d avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLING FLIP-FLOP, qa = d
* Inverted data keeps qa low between pulses, so it never shows the TSPC output dip.
xm11 aa db vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ this stack sets the setup time, which at ss_cold is half a cycle
xm12 ax ck aa vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 ax db avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14 ay ck vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges within half a cycle at ss_cold
xm15 ay ax ae avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm16 ae ck avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm17 qa ay vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm18 qa ck af avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19 af ay avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 qab qa vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 qab qa avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT FLIP-FLOP, q = d or qa
* q is high for two VCO cycles, for the minimum pulse width of the standard-cell
* clock pins. Its pull-down also needs qab high. q must stay high across the
* middle edge, and this blocks the dip a TSPC output shows there, while qab is
* high at every edge where q has to fall.
xm22 ba db vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same setup as the sampling flop
xm23 ba qab vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm24 bx ck ba vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm25 bx db bc avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm26 bc qab avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm27 by ck vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ by must be fully high when q is to fall, or q stalls near mid-rail at ss_cold
xm28 by bx be avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm29 be ck avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm30 q by vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the PFD flop and the logic clock buffer
xm31 q ck bf avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm32 bf by bg avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm33 bg qab avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends sigtide_div_retime
