.subckt sigtide_bias avdd avss en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias

* ENABLE
xinvp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA MULTIPLIER
xmp1 vbn vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmp2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 20 uA at tt, 13 to 32 uA over corners
xmn1 vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vbp vbn rs avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four times xmn1
xrs rs avss avss sky130_fd_pr__res_high_po_0p35 l=5.35  $ about 6.3 kohm

* START-UP
* The pull-up is a long weak device, so the kick node falls as soon as vbn reaches a threshold.
xsu1 kick enb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 kick vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 kick enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu4 vbp kick avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1 vbp en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 vbn enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BANDGAP CORE
* Equal resistors above both emitters lift the amplifier inputs by the same drop, so an NMOS pair fits at hot.
xbpa bgla vbg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ about 5 uA a branch
xbpb bglb vbg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbpc vrefu vbg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrta bgla bga avss sky130_fd_pr__res_high_po_0p35 l=60  $ about 60 kohm
xrtb bglb bgb avss sky130_fd_pr__res_high_po_0p35 l=60
xq1 avss avss bga sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one unit
xq2a avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40  $ eight units, xq2a to xq2h
xq2b avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h avss avss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 bgb bge avss sky130_fd_pr__res_high_po_0p35 l=26.35  $ PTAT part, about 27 kohm
xr1a bga avss avss sky130_fd_pr__res_high_po_0p35 l=269.6  $ CTAT part, about 270 kohm
xr1b bgb avss avss sky130_fd_pr__res_high_po_0p35 l=269.6
xr3 vrefu avss avss sky130_fd_pr__res_high_po_0p35 l=173.2  $ sets vref to 0.80 V, about 174 kohm
xoff3 vbg en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu5 kick2 enb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu6 kick2 vrefu avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu7 kick2 enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu8 vbg kick2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbg vbg avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, dominant pole and supply tracking

* BANDGAP AMPLIFIER
xba0 bgt vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA tail
xba1 bgd bglb bgt avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xba2 vbg bgla bgt avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xba3 bgd bgd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xba4 vbg bgd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE FILTER
xrf vrefu vref avss sky130_fd_pr__res_high_po_0p35 l=99.4  $ about 100 kohm, pole near 0.5 MHz
xcf vref avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF

* VREF TO CURRENT
xva0 vit vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA tail
xva1 vid vis vit avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xva2 vgi vref vit avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xva3 vid vid avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xva4 vgi vid avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp0 vis vgi avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ same size as the output mirrors
xrvi vis avss avss sky130_fd_pr__res_high_po_0p35 l=39.4  $ 40 kohm, vref/R = 20 uA
xoff4 vgi en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvi vgi avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

* OUTPUTS
xo1 ib_ldo vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 20 uA out of the pin
xo2 ib_cp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo3 ib_vbias vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo4 ib_vco vgi avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo5 ib_cml vgi avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends sigtide_bias
