Sigtide calibration mode on the LDO taps
* Other corners swap this header for build/corners/ss_hot.spice or ff_cold.spice.
.include build/corners/tt.spice
.include circuits/sigtide_bias.spice
.include circuits/sigtide_ldo.spice
.include circuits/sigtide_vbias.spice
.include circuits/sigtide_cp.spice
.include circuits/sigtide_loop_filter.spice
.include circuits/sigtide_varactor.spice

* SUPPLY AND ENABLES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 50m
vhi logic_hi 0 {vdd}
vlo logic_lo 0 0
ren logic_hi en 1k
rcpen logic_hi cp_en 1k
rcal logic_hi cal_en 1k

* PUMP INPUTS
* The PFD is disabled in calibration, so up and dn sit low.
rup logic_lo up 1k
rupb logic_hi upb 1k
rdn logic_lo dn 1k
rdnb logic_hi dnb 1k
rt0 logic_lo t0 1k
rt1 logic_hi t1 1k
rt2 logic_hi t2 1k
rt3 logic_lo t3 1k

* TAP SEQUENCE
* mid, lo from 1 us, hi from 4 us, mid from 7 us, with 1 ns edges
vsel0 sel0_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 7u 0 7.001u {vdd})
rsel0 sel0_source cal_sel0 1k
vsel1 sel1_source 0 pwl(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0)
rsel1 sel1_source cal_sel1 1k

* BIAS, LDO, VARACTOR BIAS, PUMP, FILTER
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl 0 sigtide_loop_filter

* VTC LOAD AND TRIM
* Code 1 through the sequencer's output resistance. The compensation pair's channel and its
* p-well junction stand in as one capacitor.
rtrim0 avdd vtc_trim0 1k
rtrim1 vtc_trim1 0 1k
cvtc vtc 0 300f

* VARACTORS ON VCTRL
* The tank is held at its common mode, so vctrl sees the varactors at their bias point without the swing.
xvar tank_p tank_n vctrl vbias vreg 0 sigtide_varactor
vtank tank_source 0 0.71
rtank_p tank_source tank_p 10
rtank_n tank_source tank_n 10

* LOADS
* Diodes on the unused bias outputs and the oscillator core's 4 mA on vreg
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iload vreg 0 4m

* WIRE LOADS
cw_vctrl vctrl 0 30f
cw_vref vref 0 20f
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f
cw_vbias vbias 0 10f

.option method=trap abstol=1e-9
.control
set num_threads=1
tran 1n 10u 0 2n
meas tran vreg_0 avg v(vreg) from=0.8u to=1u
meas tran vreg_max max v(vreg) from=1u to=10u
meas tran vreg_min min v(vreg) from=1u to=10u
meas tran vreg_end avg v(vreg) from=9.8u to=10u
meas tran mid_0 avg v(vcal_mid) from=0.8u to=1u
meas tran mid_max max v(vcal_mid) from=1u to=10u
meas tran mid_min min v(vcal_mid) from=1u to=10u
meas tran lo_v avg v(vcal_lo) from=3.8u to=4u
meas tran hi_v avg v(vcal_hi) from=6.8u to=7u
meas tran mid_v avg v(vcal_mid) from=9.8u to=10u

* Settling is read as the last time that vctrl leaves a 10 mV band around its tap.
meas tran t_lo when v(vctrl)=lo_v+10m fall=last from=1u to=4u
meas tran t_hi when v(vctrl)=hi_v-10m rise=last from=4u to=7u
meas tran t_mid when v(vctrl)=mid_v+10m fall=last from=7u to=10u
meas tran err_lo find v(vctrl) at=4u
meas tran err_hi find v(vctrl) at=7u
meas tran err_mid find v(vctrl) at=10u

let vreg_up_mv = (vreg_max - vreg_0) / 1m
let vreg_down_mv = (vreg_min - vreg_0) / 1m
let vreg_shift_mv = (vreg_end - vreg_0) / 1m
let vcal_mid_up_mv = (mid_max - mid_0) / 1m
let vcal_mid_down_mv = (mid_min - mid_0) / 1m
let cal_settle_lo_ns = (t_lo - 1u) / 1n
let cal_settle_hi_ns = (t_hi - 4u) / 1n
let cal_settle_mid_ns = (t_mid - 7u) / 1n
let cal_error_lo_mv = (err_lo - lo_v) / 1m
let cal_error_hi_mv = (err_hi - hi_v) / 1m
let cal_error_mid_mv = (err_mid - mid_v) / 1m
print vreg_0 vreg_up_mv vreg_down_mv vreg_shift_mv
print vcal_mid_up_mv vcal_mid_down_mv
print lo_v hi_v mid_v
* One line each, so a tap that never settles hides no other figure.
print cal_settle_lo_ns
print cal_settle_hi_ns
print cal_settle_mid_ns
print cal_error_lo_mv cal_error_hi_mv cal_error_mid_mv
.endc
.end
