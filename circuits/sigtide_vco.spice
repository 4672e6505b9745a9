.subckt sigtide_vco avdd avss vreg vctrl vbias vtc ib b0 b1 b2 b3 p n

xcoil p n avss sigtide_coil
xcore vreg avss ib p n sigtide_vco_core
xvaractor p n vctrl vbias vreg avss sigtide_varactor
xbank p n b0 b1 b2 b3 vreg avss sigtide_capbank
xtcomp p n vtc vbias vreg avss sigtide_tcomp

* WIRE LOADS
* The tank spine joins the coil, core, varactors and bank. vctrl and vbias reach only the drawn
* varactor cell, whose extraction carries their wiring.
cw_p p avss 15f
cw_n n avss 15f
cw_ib ib avss 5f

* ESTIMATED PARASITICS
* The kit's junction diodes of the varactors' deep n-well are left out of the drawn cell, which
* extracts only their linear capacitance, so the rest of each junction's capacitance at bias is
* carried here. The p-well to deep n-well junction (484 um2, 186 um of edge) is about 201 fF at
* 0.65 V of reverse bias (vreg 1.45 V, vctrl 0.80 V), of which the extraction holds 73 fF; the kit's
* pw2dn diode itself misbehaves on vctrl (see sigtide_varactor). The deep n-well to substrate junction
* (713 um2, 195 um) is about 152 fF at 1.45 V, of which the extraction holds 86 fF.
cw_pwell vctrl vreg 129f
cw_dnwell vreg avss 66f
* The compensation pair's wells are left out of its drawn cell in the same way. Its p-well junction
* (330 um2, 151 um) is about 128 to 163 fF over vtc 0.20 to 1.20 V, of which the extraction holds
* 51 fF, and its deep n-well (517 um2, 161 um) is about 122 fF, of which the extraction holds 62 fF.
* The p-well figure is the middle of its range.
cw_tcomp_pwell vtc vreg 94f
cw_tcomp_dnwell vreg avss 60f

.ends sigtide_vco
