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

* ESTIMATED PARASITIC
* The varactors' p-well to deep n-well junction, about 490 um2 and 90 um of well edge, at its
* 0.65 V of reverse bias (vreg 1.45 V, vctrl 0.80 V). It stands in for the kit's pw2dn diode,
* whose model misbehaves on vctrl (see sigtide_varactor).
cw_pwell vctrl vreg 174f

.ends sigtide_vco
