.subckt sigtide_vco avdd avss vreg vctrl vbias ib b0 b1 b2 b3 p n

xcoil p n avss sigtide_coil
xcore vreg avss ib p n sigtide_vco_core
xvaractor p n vctrl vbias vreg avss sigtide_varactor
xbank p n b0 b1 b2 b3 vreg avss sigtide_capbank

* WIRE LOADS
cw_p p avss 15f
cw_n n avss 15f
cw_vctrl vctrl avss 10f
cw_vbias vbias avss 10f
cw_ib ib avss 5f

.ends sigtide_vco
