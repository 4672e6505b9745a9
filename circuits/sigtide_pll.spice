.subckt sigtide_pll avdd avss ref_clk clk_out_p clk_out_n div_clk
+ b0 b1 b2 b3 p0 p1 p2 p3 t0 t1 t2 t3 t4 vtc_trim0 vtc_trim1 cal_en cal_sel0 cal_sel1 pfd_en cp_en ldo_en

* BIAS AND REGULATOR
xbias avdd avss ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd avss ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd avss ib_vbias vcal_mid vbias sigtide_vbias

* OSCILLATOR AND OUTPUT
xvco avdd avss vreg vctrl vbias vtc ib_vco b0 b1 b2 b3 tank_p tank_n sigtide_vco
xcml avdd avss tank_p tank_n ib_cml clk_out_p clk_out_n sigtide_cml

* DIVIDER
xdivbuf avdd avss tank_p tank_n mmd_clk sigtide_div_buffer
xmmd avdd avss mmd_clk p0 p1 p2 p3 mmd_out sigtide_mmd
xretime vreg avss tank_p tank_n mmd_out div_clk sigtide_div_retime

* DETECTOR, PUMP, FILTER
xpfd vreg avss pfd_en ref_clk div_clk up upb dn dnb sigtide_pfd
xcp avdd avss vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl avss sigtide_loop_filter

* WIRE LOADS
* Tank spine to the three loads, about 150 um of wide metal a side
cw_tank_p tank_p avss 15f
cw_tank_n tank_n avss 15f
cw_vctrl vctrl avss 20f
cw_vbias vbias avss 10f
cw_vtc vtc avss 10f
cw_mmd_clk mmd_clk avss 8f
cw_mmd_out mmd_out avss 10f
cw_div_clk div_clk avss 15f
cw_up up avss 5f
cw_upb upb avss 5f
cw_dn dn avss 5f
cw_dnb dnb avss 5f
cw_vref vref avss 20f
cw_vcal_lo vcal_lo avss 10f
cw_vcal_mid vcal_mid avss 15f
cw_vcal_hi vcal_hi avss 10f
.ends sigtide_pll
