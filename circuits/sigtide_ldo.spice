.subckt sigtide_ldo avdd avss en vref ib vreg vcal_lo vcal_mid vcal_hi

* ENABLE
xinvp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1 ib enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 pb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 x enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4 g en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xnb0 ib ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ receives 20 uA
xnb1 pb ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 pb pb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpb1 tail pb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ 40 uA, wide for a low saturation voltage

* REFERENCE FILTER
* vref carries most of vreg's noise near 1 MHz, so the amplifier takes it through a low-pass with its
* corner at about 9.5 kHz at tt, 7.3 kHz at ss_hot and 12.5 kHz at ff_cold. The sequencer enables the
* bias and the LDO at the start of its first bias wait, so vreg has about 166 us, over seven time
* constants at ss_hot, before calibration (doc/notes/ldo-vref-filter.md).
xrq0 vref rq1 avss sky130_fd_pr__res_high_po_0p35 l=170  $ ten units of about 170 kohm, 1.7 Mohm, 190 nV/rtHz at 125 C below the corner
xrq1 rq1 rq2 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq2 rq2 rq3 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq3 rq3 rq4 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq4 rq4 rq5 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq5 rq5 rq6 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq6 rq6 rq7 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq7 rq7 rq8 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq8 rq8 rq9 avss sky130_fd_pr__res_high_po_0p35 l=170
xrq9 rq9 vref_quiet avss sky130_fd_pr__res_high_po_0p35 l=170
xcq vref_quiet avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 9.8 pF, about 30 times the input gate, so the pair's kickback is lost in it

* FIRST STAGE
xp1 d1 vref_quiet tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ body on the tail, see the note on vref kickback
xp2 x vcal_mid tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ feedback side
xn1 d1 d1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 x d1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrz x xz avss sky130_fd_pr__res_high_po_0p35 l=6.09  $ about 7 kohm, zero near 9.5 MHz
xcc xz avss sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6  $ 2.4 pF

* SECOND STAGE AND PASS DEVICE
xn5 g x avss avss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ about 50 uA for each mA of load
xpd g g avdd avdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16  $ three fingers of the pass device
xpass0 vreg g avdd avdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18  $ two halves of 800 um, 80 fingers with xpass1
xpass1 vreg g avdd avdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

* FEEDBACK LADDER
xrl0 vreg lad1 avss sky130_fd_pr__res_high_po_2p85 l=1.8  $ unit of 345 ohm, 29 units, 50 mV each at 1.45 V
xrl1 lad1 lad2 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl2 lad2 lad3 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl3 lad3 lad4 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl4 lad4 lad5 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl5 lad5 lad6 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl6 lad6 lad7 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl7 lad7 vcal_hi avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl8 vcal_hi lad9 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl9 lad9 lad10 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl10 lad10 lad11 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl11 lad11 lad12 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl12 lad12 vcal_mid avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl13 vcal_mid lad14 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl14 lad14 lad15 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl15 lad15 lad16 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl16 lad16 lad17 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl17 lad17 vcal_lo avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl18 vcal_lo lad19 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl19 lad19 lad20 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl20 lad20 lad21 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl21 lad21 lad22 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl22 lad22 lad23 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl23 lad23 lad24 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl24 lad24 lad25 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl25 lad25 lad26 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl26 lad26 lad27 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl27 lad27 lad28 avss sky130_fd_pr__res_high_po_2p85 l=1.8
xrl28 lad28 avss avss sky130_fd_pr__res_high_po_2p85 l=1.8

* OUTPUT CAPACITOR
xco0 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF each, 200 pF in all
xco1 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco2 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco3 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco4 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco5 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco6 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco7 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco8 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xco9 vreg avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends sigtide_ldo
