.subckt sigtide_capbank p n b0 b1 b2 b3 vreg avss

* FIXED
* Set from the extracted oscillator runs so that the bands reach about 60 MHz beyond 2.85 GHz at ss_hot
* and below 2.75 GHz at ff_cold. At 19.5 um the range was 2.491 to 2.876 GHz at ss_hot and 2.659 to
* 3.025 GHz at ff_cold, and each fF across the tank moves the ends by 0.74 to 0.96 MHz.
xcfix p n sky130_fd_pr__cap_mim_m3_1 w=19.0 l=19.0

* HOLD LEVEL
* 9/13 of vreg, 1.00 V at 1.45 V, so an open switch's terminals swing about 0.35 to 1.75 V with the tank on them.
* Equal segments keep the ratio over the resistor corners. The 4 pF filter puts the pole near 190 kHz,
* so a code change that charges every bit's MIMs to the hold level takes about 5 us to settle.
xrtop0 vreg top1 avss sky130_fd_pr__res_high_po_0p35 l=80
xrtop1 top1 top2 avss sky130_fd_pr__res_high_po_0p35 l=80
xrtop2 top2 top3 avss sky130_fd_pr__res_high_po_0p35 l=80
xrtop3 top3 hold avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot0 hold bot1 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot1 bot1 bot2 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot2 bot2 bot3 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot3 bot3 bot4 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot4 bot4 bot5 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot5 bot5 bot6 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot6 bot6 bot7 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot7 bot7 bot8 avss sky130_fd_pr__res_high_po_0p35 l=80
xrbot8 bot8 avss avss sky130_fd_pr__res_high_po_0p35 l=80
xchold hold avss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* DRIVE LEVEL
* vreg through the same filter as the hold. The closed switches' gate voltage sets the bank's loss and, through
* the tank swing, the frequency, against the opposite pull of the hold on the open switches' junctions.
* With equal poles the two paths cancel in part at every ripple frequency, not only at DC.
xrdrive0 vreg drive1 avss sky130_fd_pr__res_high_po_0p35 l=80
xrdrive1 drive1 drive2 avss sky130_fd_pr__res_high_po_0p35 l=80
xrdrive2 drive2 drive avss sky130_fd_pr__res_high_po_0p35 l=80
xcdrive drive avss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* BIT DRIVERS
* A high bit takes its capacitor out, so frequency rises with the band code.
* The first inverter runs on the drive level, so a b input from 1.8 V logic is at most 0.44 V above its PMOS source.
* The second runs on the hold level and holds the open switch's terminals there through the bias resistors.
xi0n on0 b0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0p on0 b0 drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh0n hold0 on0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh0p hold0 on0 hold hold sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n on1 b1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p on1 b1 drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1n hold1 on1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1p hold1 on1 hold hold sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n on2 b2 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p on2 b2 drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2n hold2 on2 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2p hold2 on2 hold hold sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n on3 b3 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p on3 b3 drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3n hold3 on3 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3p hold3 on3 hold hold sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHED PAIRS
* Sides are binary in area once the kit's 0.15 um edge growth is added. Every pair has 0.7 of the first drawn
* bank's capacitance, so that the band step suits the varactor's span. The switches shrink with it to 11.2 um a
* weight in 2.8 um fingers, which holds each bit's Q. The first bank's 16 um a weight had kept code 0 at the Q it
* had with its gates on avdd, since a switch gate reaches only vreg.
* Both MIMs of a pair face the tank with their top plate. The bottom plate's substrate capacitance then sits on
* the switch node, which a closed switch grounds, and p and n are loaded alike.

* BIT 0
xcleft0 p left0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcright0 n right0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xsw0 left0 on0 right0 avss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
xrleft0 left0 hold0 avss sky130_fd_pr__res_high_po_0p35 l=19
xrright0 right0 hold0 avss sky130_fd_pr__res_high_po_0p35 l=19

* BIT 1
xcleft1 p left1 sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xcright1 n right1 sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xsw1 left1 on1 right1 avss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=8 ad=3.248 as=4.06 pd=24.72 ps=30.9
xrleft1 left1 hold1 avss sky130_fd_pr__res_high_po_0p35 l=19
xrright1 right1 hold1 avss sky130_fd_pr__res_high_po_0p35 l=19

* BIT 2
xcleft2 p left2 sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xcright2 n right2 sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xsw2 left2 on2 right2 avss sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 nf=16 ad=6.496 as=7.308 pd=49.44 ps=55.62
xrleft2 left2 hold2 avss sky130_fd_pr__res_high_po_0p35 l=19
xrright2 right2 hold2 avss sky130_fd_pr__res_high_po_0p35 l=19

* BIT 3
xcleft3 p left3 sky130_fd_pr__cap_mim_m3_1 w=14.98 l=14.98
xcright3 n right3 sky130_fd_pr__cap_mim_m3_1 w=14.98 l=14.98
xsw3 left3 on3 right3 avss sky130_fd_pr__nfet_01v8 w=89.6 l=0.15 nf=32 ad=12.992 as=13.804 pd=98.88 ps=105.06
xrleft3 left3 hold3 avss sky130_fd_pr__res_high_po_0p35 l=19
xrright3 right3 hold3 avss sky130_fd_pr__res_high_po_0p35 l=19

.ends sigtide_capbank
