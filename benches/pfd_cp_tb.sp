Sigtide PFD, charge pump and loop filter testbench
* Other corners swap this header for build/corners/ss_hot.spice or ff_cold.spice.
.include build/corners/tt.spice
.include circuits/sigtide_pfd.spice
.include circuits/sigtide_cp.spice
.include circuits/sigtide_loop_filter.spice

* The pump's supply is the low end of the range, where the Up/Dn mismatch budget is set.
.param vpump=1.71
.param phase=0 vhold=0.8 rhold=10 clk=1 pfd_on=1 cp_on=1 cal=0
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0

* SUPPLIES AND BIAS
vavdd avdd_s 0 {vpump}
ravdd avdd_s avdd 0.5
vvreg vreg_s 0 1.45
rvreg vreg_s vreg 0.5
vvref vref_s 0 0.8
rvref vref_s vref 5k
iib avdd ib 20u

* LADDER TAPS
* 2.5 kohm is the Thevenin resistance of a tap on the 10 kohm ladder.
vlo vcal_lo_s 0 0.55
rlo vcal_lo_s vcal_lo 2.5k
vmid vcal_mid_s 0 0.80
rmid vcal_mid_s vcal_mid 2.5k
vhi vcal_hi_s 0 1.05
rhi vcal_hi_s vcal_hi 2.5k

* CLOCKS
* Positive phase means the reference leads the divided clock.
vrefclk ref_s 0 pulse(0 {1.8*clk} 2n 100p 100p 4.9n 10n)
rrefclk ref_s ref 50
vdivclk div_s 0 pulse(0 {1.45*clk} {2n+phase*1n} 100p 100p 4.9n 10n)
rdivclk div_s div 50

* CONTROLS
vpfden pfd_en_s 0 {1.8*pfd_on}
rpfden pfd_en_s pfd_en 1k
vcpen cp_en_s 0 {vpump*cp_on}
rcpen cp_en_s cp_en 1k
vcal cal_en_s 0 {vpump*cal}
rcal cal_en_s cal_en 1k
* Tap sequence mid, lo, hi, mid, which acts only while cal_en is high
vsel0 sel0_s 0 pwl(0 {vpump} 100n {vpump} 100.1n 0 16.1u 0 16.1001u {vpump})
rsel0 sel0_s cal_sel0 1k
vsel1 sel1_s 0 pwl(0 0 8.1u 0 8.1001u {vpump} 16.1u {vpump} 16.1001u 0)
rsel1 sel1_s cal_sel1 1k
vt0 t0_s 0 {vpump*bit0}
rt0 t0_s t0 1k
vt1 t1_s 0 {vpump*bit1}
rt1 t1_s t1 1k
vt2 t2_s 0 {vpump*bit2}
rt2 t2_s t2 1k
vt3 t3_s 0 {vpump*bit3}
rt3 t3_s t3 1k
vt4 t4_s 0 {vpump*bit4}
rt4 t4_s t4 1k

* DEVICE UNDER TEST
xpfd vreg 0 pfd_en ref div up upb dn dnb sigtide_pfd
xcp avdd 0 vref ib cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1 vcal_lo vcal_mid vcal_hi out sigtide_cp
xlf out 0 sigtide_loop_filter
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_out out 0 20f

* OUTPUT HOLD
* The charge into out is read from this source, so its resistance stays small.
vhold hold 0 {vhold}
rhold out hold {rhold}

.option method=trap
.control
set num_threads=1
let cycles = 2
* Charge is read over the last two cycles of 136 ns, when the dump node has settled, and the two
* cycles before are read as well to show it.

* CHARGE PER CYCLE AGAINST PHASE AND OUTPUT LEVEL
let k = 0
foreach level 0.4 0.8 1.2
  alterparam vhold = $level
  foreach lead -1 0 1
    alterparam phase = $lead
    reset
    tran 10p 136n
    meas tran qsum integ i(vhold) from=116n to=136n
    meas tran qprev integ i(vhold) from=96n to=116n
    let qcycle = qsum / cycles
    let qearly = qprev / cycles
    set q$&k = $&qcycle
    set p$&k = $&qearly
    if $lead = 0
      meas tran wup trig v(up) val=0.725 rise=12 targ v(up) val=0.725 fall=12
      meas tran wdn trig v(dn) val=0.725 rise=12 targ v(dn) val=0.725 fall=12
      set wup$&k = $&wup
      set wdn$&k = $&wdn
    end
    let k = k + 1
  end
end

* TRIM CODES 0 AND 31 AT 0.8 V
alterparam vhold = 0.8
let k = 0
foreach code 0 31
  alterparam bit0 = 0
  alterparam bit1 = 0
  alterparam bit2 = 0
  alterparam bit3 = 0
  alterparam bit4 = 0
  if $code = 31
    alterparam bit0 = 1
    alterparam bit1 = 1
    alterparam bit2 = 1
    alterparam bit3 = 1
    alterparam bit4 = 1
  end
  foreach lead -1 1
    alterparam phase = $lead
    reset
    tran 10p 136n
    meas tran qsum integ i(vhold) from=116n to=136n
    let qcycle = qsum / cycles
    set qt$&k = $&qcycle
    let k = k + 1
  end
end
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 0

* PUMP DISABLED
alterparam cp_on = 0
alterparam phase = 1
reset
tran 10p 136n
meas tran qsum integ i(vhold) from=116n to=136n
let qcycle = qsum / cycles
set qoff = $&qcycle
alterparam cp_on = 1

* CALIBRATION SETTLING WITH THE FILTER ALONE ON OUT
* The clocks stop and the hold source is let go. Each tap is held 8 us, and its error is read 2.5 us
* after the switch, where the sequencer's settling wait of 256 reference cycles ends, because C1 charges
* through R for several microseconds behind vctrl.
alterparam clk = 0
alterparam rhold = 1e12
alterparam cal = 1
alterparam phase = 0
reset
tran 2n 24.1u 0 2n
meas tran t_lo when v(out)=0.56 fall=1 from=100n
meas tran t_hi when v(out)=1.04 rise=1 from=8.1u
meas tran t_mid when v(out)=0.81 fall=1 from=16.1u
meas tran v_lo find v(out) at=2.6u
meas tran v_hi find v(out) at=10.6u
meas tran v_mid find v(out) at=18.6u
meas tran v_end find v(out) at=24.1u
let cal_settle_lo_ns = (t_lo - 100n) / 1n
let cal_settle_hi_ns = (t_hi - 8.1u) / 1n
let cal_settle_mid_ns = (t_mid - 16.1u) / 1n
let cal_error_lo_mv = (v_lo - 0.55) / 1m
let cal_error_hi_mv = (v_hi - 1.05) / 1m
let cal_error_mid_mv = (v_mid - 0.80) / 1m
let cal_final_mid_mv = (v_end - 0.80) / 1m

* FIGURES
let icp_up_ua_0p4 = ($q2 - $q1) / 1n / 1u
let icp_dn_ua_0p4 = ($q1 - $q0) / 1n / 1u
let icp_up_ua_0p8 = ($q5 - $q4) / 1n / 1u
let icp_dn_ua_0p8 = ($q4 - $q3) / 1n / 1u
let icp_up_ua_1p2 = ($q8 - $q7) / 1n / 1u
let icp_dn_ua_1p2 = ($q7 - $q6) / 1n / 1u
let mismatch_pct_0p4 = 200 * (icp_up_ua_0p4 - icp_dn_ua_0p4) / (icp_up_ua_0p4 + icp_dn_ua_0p4)
let mismatch_pct_0p8 = 200 * (icp_up_ua_0p8 - icp_dn_ua_0p8) / (icp_up_ua_0p8 + icp_dn_ua_0p8)
let mismatch_pct_1p2 = 200 * (icp_up_ua_1p2 - icp_dn_ua_1p2) / (icp_up_ua_1p2 + icp_dn_ua_1p2)
let icp_up_early_0p8 = ($p5 - $p4) / 1n / 1u
let icp_dn_early_0p8 = ($p4 - $p3) / 1n / 1u
let settle_pct = 100 * max(abs(icp_up_early_0p8 / icp_up_ua_0p8 - 1), abs(icp_dn_early_0p8 / icp_dn_ua_0p8 - 1))
let mismatch_pct_max = max(abs(mismatch_pct_0p4), max(abs(mismatch_pct_0p8), abs(mismatch_pct_1p2)))
let offset_fc_0p4 = $q1 / 1f
let offset_fc_0p8 = $q4 / 1f
let offset_fc_1p2 = $q7 / 1f
let offset_ps_0p8 = 2 * $q4 / (icp_up_ua_0p8 + icp_dn_ua_0p8) / 1u / 1p
let pulse_up_ps = $wup4 / 1p
let pulse_dn_ps = $wdn4 / 1p
let icp_ua_code12 = ($q5 - $q3) / 2n / 1u
let icp_ua_code0 = ($qt1 - $qt0) / 2n / 1u
let icp_ua_code31 = ($qt3 - $qt2) / 2n / 1u
let trim_ratio_code0 = icp_ua_code0 / icp_ua_code12
let trim_ratio_code31 = icp_ua_code31 / icp_ua_code12
let sign_ok = ($q5 gt 0) * ($q3 lt 0)
let q_disabled_fc = $qoff / 1f
print icp_up_ua_0p4 icp_dn_ua_0p4 mismatch_pct_0p4
print icp_up_ua_0p8 icp_dn_ua_0p8 mismatch_pct_0p8
print icp_up_ua_1p2 icp_dn_ua_1p2 mismatch_pct_1p2
print mismatch_pct_max settle_pct
print offset_fc_0p4 offset_fc_0p8 offset_fc_1p2 offset_ps_0p8
print pulse_up_ps pulse_dn_ps
print icp_ua_code0 icp_ua_code12 icp_ua_code31 trim_ratio_code0 trim_ratio_code31
print sign_ok q_disabled_fc
* One line each, so a tap that never settles hides no other figure.
print cal_settle_lo_ns
print cal_settle_hi_ns
print cal_settle_mid_ns
print cal_error_lo_mv cal_error_hi_mv cal_error_mid_mv cal_final_mid_mv
.endc

.end
