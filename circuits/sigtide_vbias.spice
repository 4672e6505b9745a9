.subckt sigtide_vbias avdd avss ib vcal_mid vbias

* CURRENT INPUT AND MIRRORS
xin ib ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir pgate ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pgate pgate avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpsrc vraw pgate avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; 20 uA into the replica
xptail common pgate avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 10 uA buffer tail

* SOURCE BUFFER
* vcal_mid is the LDO feedback tap, so it only sees the gate of xpb.
* xns sinks the replica current and the loop holds the replica source at vcal_mid.
xpa x source common avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb y vcal_mid common avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnx x x avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny y x avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns source y avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* COMPENSATION
xrz y zero avss sky130_fd_pr__res_high_po_0p35 l=9.5
xcc zero source sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* REPLICA
* Same finger and length as the varactor, with its p-well on its own source and its
* deep n-well on avdd. The p-well junction is left out of the schematic, because the
* kit diode on this loop-driven node stalls Newton and it only adds capacitance here.
* At 0.14 uA/um, in the varactor's own 2.3 um fingers, the slope's low and high ends fall alike at
* ss_hot, where the window sits highest. At 0.31 uA/um vbias was about 35 mV higher, and band 0's
* slope at 0.40 V fell to 0.67 of its mean there (note on the oscillator window's centre).
xrep vraw vraw source source sky130_fd_pr__nfet_01v8 w=147.2 l=0.5 nf=64 ad=21.344 as=22.011 pd=165.76 ps=170.94
xddnw avss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60

* OUTPUT FILTER
* about 12 kHz at tt
xrf vraw vbias avss sky130_fd_pr__res_high_po_0p35 l=600
xcf vbias avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends sigtide_vbias
