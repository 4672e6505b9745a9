.subckt sigtide_bias avdd avss en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1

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
xrvia vis vlev avss sky130_fd_pr__res_high_po_0p35 l=8.62  $ 40 kohm in two, vref/R = 20 uA
xrvib vlev avss avss sky130_fd_pr__res_high_po_0p35 l=29.81  $ vlev, 0.61 V level of vtc
xoff4 vgi en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvi vgi avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

* OUTPUTS
xo1 ib_ldo vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 20 uA out of the pin
xo2 ib_cp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo3 ib_vbias vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo4 ib_vco vgi avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xo5 ib_cml vgi avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* VTC: BANDGAP EMITTER BUFFER
* vtcb copies bga, the emitter of xq1, so the slope current below draws nothing from the core.
* xtb sinks 5 uA plus or minus the slope current, and the amplifier has a PMOS input because bga
* falls to 0.5 V when hot.
xtc vtcb vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, a quarter of xmp2
xtb vtcb tco avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtat tas vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.2 uA tail, low gm for the Miller zero
xta1 tad vtcb tas avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xta2 tco bga tas avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xta3 tad tad avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta4 tco tad avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtcc tco vtcb sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF Miller
xoff5 tco enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VTC: SLOPE AMPLIFIER
* vtn is held at vlev, 0.61 V from the tap of xrvi. The current (vlev - vbe)/xrc rises about 15 nA/K,
* and vlev/xrz cancels it near 27 C. That net current through the string above vtn gives
* vtc = vlev + r_k (vlev/xrz + (vlev - vbe)/xrc) at tap k.
* Level: xrvib/(xrvia + xrvib) of vref. Slope: r_k/xrc times the emitter's -1.8 mV/K.
xrc vtn vtcb avss sky130_fd_pr__res_high_po_0p35 l=119.65  $ 120 kohm
xrz vtn avss avss sky130_fd_pr__res_high_po_0p35 l=844.4  $ 841 kohm, zero crossing near 27 C
xoat oas vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.2 uA tail
xoa1 oad vtn oas avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoa2 oao vlev oas avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoa3 oad oad avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoa4 oao oad avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoa5 vtt oao avss avss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ about 5 uA, density of xoa3
xoa6 vtt vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA load
xoac oao oaz sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF Miller
xoaz oaz vtt avss sky130_fd_pr__res_high_po_0p35 l=20  $ zero into the left half-plane
xoff6 oao enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VTC: STRING
xrs0 vt0 vtn avss sky130_fd_pr__res_high_po_0p35 l=256.1  $ code 0, 0.85 of the code 1 slope
xrd1 vt1 vt0 avss sky130_fd_pr__res_high_po_0p35 l=44.41  $ 0.15 of the code 1 slope each
xrd2 vt2 vt1 avss sky130_fd_pr__res_high_po_0p35 l=44.41
xrd3 vtt vt2 avss sky130_fd_pr__res_high_po_0p35 l=44.41

* VTC: SLOPE TRIM
* The trim picks the output tap, so the switches carry no DC current and their resistance does not
* enter the slope. Every code has the same level where Inet is zero, near 27 C.
xi0p t0b vtc_trim0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n t0b vtc_trim0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p t1b vtc_trim1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n t1b vtc_trim1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0n vt0 t0b vs01 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, for leakage when hot
xs0p vt0 vtc_trim0 vs01 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n vt1 vtc_trim0 vs01 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p vt1 t0b vs01 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n vt2 t0b vs23 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p vt2 vtc_trim0 vs23 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3n vtt vtc_trim0 vs23 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p vtt t0b vs23 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4n vs01 t1b vsel avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p vs01 vtc_trim1 vsel avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5n vs23 vtc_trim1 vsel avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5p vs23 t1b vsel avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VTC: FILTER
* About 7 kHz at code 0 and tt, below 10 kHz with low resistors and capacitors. The pair's
* gate-channel capacitance (0.1 to 0.2 pF a side) brings only the tank's even harmonics here, and
* 12.8 pF holds them under 1/60 of their amplitude at the gates.
xrf2 vsel vtc avss sky130_fd_pr__res_high_po_0p35 l=1507  $ 1.5 Mohm
xcf2 vtc avss sky130_fd_pr__cap_mim_m3_1 w=80 l=80  $ 12.8 pF
.ends sigtide_bias
