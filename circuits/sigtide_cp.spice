.subckt sigtide_cp avdd avss vref ib en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1 vcal_lo vcal_mid vcal_hi out

* OPAMP BIAS FROM IB
xmn_ib ib ib avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA in
xmn_tref ref_tail ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xmn_tbn bufn_tail ib avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 80 uA
xmn_pbias vbp_ib ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xmp_pbias vbp_ib vbp_ib avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_tbp bufp_tail vbp_ib avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 80 uA

* CURRENT REFERENCE
* The opamp holds vref across 29.6 kohm, and one unit is a quarter of that current.
xmn_ra ref_d1 x_ref ref_tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_rb vbp vref ref_tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ra ref_d1 ref_d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_rb vbp ref_d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_vbp vbp avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, compensation and supply tracking
xmp_ref ref_s vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  $ 4 units of 6.75 uA
xmp_refc x_ref vbpc ref_s avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrref1 x_ref rref_1 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrref2 rref_1 rref_2 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrref3 rref_2 rref_3 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrref4 rref_3 avss avss sky130_fd_pr__res_high_po_0p69 l=14.59

* NMOS MIRROR REFERENCE
xmp_nref nref_s vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmp_nrefc vbn vbpc nref_s avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmn_nrefc vbn vbnc nref_s2 avss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn_nref nref_s2 vbn avss avss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* CASCODE BIAS
* Each cascode gate is a replica cascode plus IR from one unit of current.
* IR is a fixed fraction of vref, so the sources sit at 0.30 V (p) and 0.15 V (n) at every corner.
xmp_cbn cbn_s vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmp_cbnc vbnc vbpc cbn_s avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrbn1 vbnc rbn_1 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbn2 rbn_1 rbn_2 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbn3 rbn_2 cbn_d avss sky130_fd_pr__res_high_po_0p69 l=14.59
xmn_cbn cbn_d cbn_d avss avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp_cbp cbp_d cbp_d avdd avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrbp1 cbp_d rbp_1 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbp2 rbp_1 rbp_2 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbp3 rbp_2 rbp_3 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbp4 rbp_3 rbp_4 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbp5 rbp_4 rbp_5 avss sky130_fd_pr__res_high_po_0p69 l=14.59
xrbp6 rbp_5 vbpc avss sky130_fd_pr__res_high_po_0p69 l=14.59
xmn_cbpc vbpc vbnc cbp_s avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn_cbp cbp_s vbn avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ENABLE
xmn_calb cal_en_b cal_en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_calb cal_en_b cal_en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_enoffa en_off en enoff_x avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_enoffb enoff_x cal_en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_enoffa en_off en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_enoffb en_off cal_en_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_enon en_on en_off avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_enon en_on en_off avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM DAC
* The trim is applied once, in a copy of two thirds of the output current, so the output sources are fixed.
* A unit is a 6.25 um finger beside the reference's 20 um ones, 1.05 uA, so the output is 1.63 uA a unit
* and 84 uA at code 12. Each bit switch sits near 0.7 V, so a single nfet with the bit on its gate passes it.
xmp_dac0 dac_s0 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=40 ad=36.25 as=38.0625 pd=261.6 ps=274.68  $ 40 units
xmp_dacc0 vbn_t vbpc dac_s0 avdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=40 ad=18.125 as=19.0312 pd=136.6 ps=143.43
xmp_dac1 dac_s1 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=2 nf=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08  $ 1 unit
xmp_dacc1 dac_d1 vbpc dac_s1 avdd sky130_fd_pr__pfet_01v8_lvt w=3.125 l=1 nf=1 ad=0.90625 as=0.90625 pd=6.83 ps=6.83
xmn_dacsw1 vbn_t t0 dac_d1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dac2 dac_s2 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16  $ 2 units
xmp_dacc2 dac_d2 vbpc dac_s2 avdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1 nf=2 ad=0.90625 as=1.8125 pd=6.83 ps=13.66
xmn_dacsw2 vbn_t t1 dac_d2 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dac3 dac_s3 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24  $ 4 units
xmp_dacc3 dac_d3 vbpc dac_s3 avdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 nf=4 ad=1.8125 as=2.71875 pd=13.66 ps=20.49
xmn_dacsw3 vbn_t t2 dac_d3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dac4 dac_s4 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=8 ad=7.25 as=9.0625 pd=52.32 ps=65.4  $ 8 units
xmp_dacc4 dac_d4 vbpc dac_s4 avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=8 ad=3.625 as=4.53125 pd=27.32 ps=34.15
xmn_dacsw4 vbn_t t3 dac_d4 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_dac5 dac_s5 vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=16 ad=14.5 as=16.3125 pd=104.64 ps=117.72  $ 16 units
xmp_dacc5 dac_d5 vbpc dac_s5 avdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=16 ad=7.25 as=8.15625 pd=54.64 ps=61.47
xmn_dacsw5 vbn_t t4 dac_d5 avss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* TRIMMED MIRRORS
* Wide-swing diodes hold the same drain voltages as the output sources.
xmn_tdc vbn_t vbnc tdn_s avss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmn_td tdn_s vbn_t avss avss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ 0.65 of the output
xc_vbnt vbn_t avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmn_tpc vbp_t vbnc tp_s avss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmn_tp tp_s vbn_t avss avss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ a third of the output
xmp_tpd tpd_s vbp_t avdd avdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xmp_tpdc vbp_t vbpc tpd_s avdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xc_vbpt vbp_t avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* OUTPUT SOURCES
* The sources keep the mirrors' finger widths in 31 fingers, so they match the mirrors by construction.
* Narrower fingers carry less current per micron, n more than p, and 40 fingers narrowed to 0.762 moved
* up/dn by 0.2 to 0.35%. 31 of 40 gives 84 uA at tt, where 40 fingers gave 108 uA rather than 110 uA.
xmp_up up_s vbp_t avdd avdd sky130_fd_pr__pfet_01v8_lvt w=620 l=2 nf=31 ad=92.8 as=92.8 pd=649.28 ps=649.28  $ 84 uA at code 12
xmp_upc sp vbpc up_s avdd sky130_fd_pr__pfet_01v8_lvt w=310 l=1 nf=31 ad=46.4 as=46.4 pd=329.28 ps=329.28
xmn_dnc sn vbnc dn_s avss sky130_fd_pr__nfet_01v8 w=155 l=1 nf=31 ad=23.2 as=23.2 pd=169.28 ps=169.28
xmn_dn dn_s vbn_t avss avss sky130_fd_pr__nfet_01v8 w=310 l=2 nf=31 ad=46.4 as=46.4 pd=329.28 ps=329.28

* SWITCH DRIVERS
* The first gates run on avdd from vreg-level inputs. A 1.45 V high still leaves their p devices off.
xmn_gpoa gpo1 upb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_gpob gpo1 en_off avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_gpoa gpo1 upb gpo_x avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gpob gpo_x en_off avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gpo g_pout gpo1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gpo g_pout gpo1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gpda gpd1 up avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_gpdb gpd1 en_off avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_gpda gpd1 up gpd_x avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gpdb gpd_x en_off avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gpd g_pdump gpd1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gpd g_pdump gpd1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gnoa gno1 dn gno_x avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gnob gno_x en_on avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gnoa gno1 dn avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gnob gno1 en_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gno g_nout gno1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gno g_nout gno1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gnda gnd1 dnb gnd_x avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gndb gnd_x en_on avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gnda gnd1 dnb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gndb gnd1 en_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gnd g_ndump gnd1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gnd g_ndump gnd1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING SWITCHES
* Keep nfet fingers off 3 um at 0.15 um length, because that model bin fails its parameter check at ff_cold.
xmp_sout out g_pout sp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmp_sdump dump g_pdump sp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmn_sout out g_nout sn avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn_sdump dump g_ndump sn avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* REPLICA BUFFER
* Two single-stage OTAs share the output, so the input range covers 0.40 to 1.20 V at 1.71 V.
xmn_bna bn_d1 buf_in bufn_tail avss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn_bnb dump dump bufn_tail avss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmp_bna bn_d1 bn_d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_bnb dump bn_d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_bpa bp_d1 buf_in bufp_tail avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmp_bpb dump dump bufp_tail avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn_bpa bp_d1 bp_d1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_bpb dump bp_d1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_dump1 dump avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF units, reservoir for the steered current
xc_dump2 dump avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_dump3 dump avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_dump4 dump avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* BUFFER INPUT
* The buffer follows out in normal operation and the selected tap in calibration.
xmn_fb buf_in cal_en_b out avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_fb buf_in cal_en out avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_cin buf_in cal_en cal_b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cin buf_in cal_en_b cal_b avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CALIBRATION MUX
* cal_sel0 picks lo or mid and cal_sel1 then picks that or hi. Code 3 gives hi.
* The taps see only the buffer's input gates. vcal_mid is the LDO's feedback tap, and a filter current
* drawn from it moved vreg by 0.3 V.
xmn_s0 s0_b cal_sel0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_s0 s0_b cal_sel0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_s1 s1_b cal_sel1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_s1 s1_b cal_sel1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_tglo cal_a s0_b vcal_lo avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tglo cal_a cal_sel0 vcal_lo avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_tgmid cal_a cal_sel0 vcal_mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tgmid cal_a s0_b vcal_mid avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_tga cal_b s1_b cal_a avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tga cal_b cal_sel1 cal_a avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_tghi cal_b cal_sel1 vcal_hi avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tghi cal_b s1_b vcal_hi avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CALIBRATION OUTPUT
* The buffer drives out through this gate and charges the filter from avdd, not from the ladder.
xmn_tgout out cal_en dump avss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp_tgout out cal_en_b dump avdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

.ends sigtide_cp
