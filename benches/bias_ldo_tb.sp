Sigtide bias and LDO testbench
* Corner header: replace tt.spice by ss_hot.spice or ff_cold.spice for the other corners.
.include build/corners/tt.spice
.include circuits/sigtide_bias.spice
.include circuits/sigtide_ldo.spice

.param supply={vdd}
.option method=trap

* SUPPLY AND ENABLE
vdd avdd_s 0 dc {supply} ac 0 pwl(0 0 2u {supply})
rdd avdd_s avdd 0.5
ven en_s 0 dc {supply} pwl(0 0 4u 0 4.1u {supply})
ren en_s en 50

* BIAS
xbias avdd 0 en vref_b ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
vmcp ib_cp ib_cp_d 0
vmvco ib_vco ib_vco_d 0
vmcml ib_cml ib_cml_d 0
vmvb ib_vbias ib_vbias_d 0
xdcp ib_cp_d ib_cp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco_d ib_vco_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ib_cml_d ib_cml_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvb ib_vbias_d ib_vbias_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VTC LOAD AND TRIM
* Code 1 through the sequencer's output resistance. The compensation pair's channel and its
* p-well junction stand in as one capacitor.
rtrim0 avdd vtc_trim0 1k
rtrim1 vtc_trim1 0 1k
cvtc vtc 0 300f

* The probe is 0 V in normal runs. It carries the 5% vref offset of the low-supply case.
vprobe vref_b vref dc 0 ac 0

* LOOP-GAIN STIMULUS
* Behind the LDO's reference filter a stimulus on vref is down to about 1e-4 at the unity-gain
* frequency, so it goes onto the filtered node itself. The capacitor is 1 uF only for the loop-gain run.
vinj inj 0 dc 0 ac 0
cinj inj xldo.vref_quiet 1f

* LDO
vmldo ib_ldo ib_ldo_l 0
xldo avdd 0 en vref ib_ldo_l vreg vcal_lo vcal_mid vcal_hi sigtide_ldo

* LOAD
* NMOS sink like the oscillator tail, fed from a separate bench source. The mirror runs about 1:108 at vreg.
iref 0 nref dc 27.75u
xsd nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmload vreg vreg_l 0
xsk vreg_l nref 0 0 sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=59.45 pd=23.2 ps=44.18

* PIN COMPLIANCE
* A second bias cell on its own supply, with ib_cp forced by a source.
vddc avddc 0 dc {supply}
venc enc 0 dc {supply}
xbiasc avddc 0 enc vrefc ibc_ldo ibc_cp ibc_vco ibc_cml ibc_vbias cvtc cvtc_trim0 cvtc_trim1 sigtide_bias
vpin ibc_cp 0 dc 0.8
vpinv ibc_vco 0 dc 0.8
xdc1 ibc_ldo ibc_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc2 ibc_cml ibc_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc3 ibc_vbias ibc_vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VTC LOAD AND TRIM
* Code 1 through the sequencer's output resistance. The compensation pair's channel and its
* p-well junction stand in as one capacitor.
rtrimc0 avddc cvtc_trim0 1k
rtrimc1 cvtc_trim1 0 1k
ccvtc cvtc 0 300f

.control
set num_threads=1

* TEMPERATURE
dc temp -40 125 5
let vref_temp_spread = vecmax(v(vref)) - vecmin(v(vref))
let vref_m40 = v(vref)[0]
let vref_125 = v(vref)[33]
print vref_m40 vref_125 vref_temp_spread

* OPERATING POINT
op
set vsup = "$&v(avdd_s)"
foreach ma 3 7
  let il = $ma * 0.925e-5
  alter iref dc = $&il
  op
  let vref = v(vref)
  let ib_ldo = i(vmldo)
  let ib_cp = i(vmcp)
  let ib_vco = i(vmvco)
  let ib_cml = i(vmcml)
  let ib_vbias = i(vmvb)
  let vreg = v(vreg)
  let vcal_lo = v(vcal_lo)
  let vcal_mid = v(vcal_mid)
  let vcal_hi = v(vcal_hi)
  let load = i(vmload)
  let iq = -i(vdd) - i(vmload)
  echo load_ma_$ma
  print vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vreg vcal_lo vcal_mid vcal_hi load iq

* PSRR
  alter vdd ac = 1
  alter vprobe ac = 0
  ac dec 20 1e4 1e8
  let rej = -db(v(vreg))
  meas ac psrr_100k find rej at=100e3
  meas ac psrr_1m find rej at=1e6
  meas ac psrr_3m find rej at=3e6
  meas ac psrr_50m find rej at=50e6

* LOOP GAIN
* The stimulus sits on the amplifier input, so vcal_mid/vref_quiet = T/(1+T).
  alter vdd ac = 0
  alter cinj c = 1u
  alter vinj ac = 1
  ac dec 40 1e4 1e9
  let h = v(vcal_mid)/v(xldo.vref_quiet)
  let t = h/(1-h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac loop_dc find tdb at=1e4
  meas ac loop_unity when tdb=0
  meas ac loop_phase find tph when tdb=0
  let phase_margin = 180 + loop_phase
  print phase_margin
  alter vinj ac = 0
  alter cinj c = 1f
end

* LOW SUPPLY WITH VREF 5% HIGH, 7 mA
alter iref dc = 64.75u
alter vdd dc = 1.69
alter vprobe dc = -0.04
op
let vref_low = v(vref)
let vreg_low = v(vreg)
let headroom_low = v(avdd) - v(vreg)
print vref_low vreg_low headroom_low
alter vdd ac = 1
ac dec 20 1e4 1e8
let rej = -db(v(vreg))
meas ac psrr_low_1m find rej at=1e6
meas ac psrr_low_3m find rej at=3e6
alter vdd ac = 0
alter vprobe dc = 0

* DROPOUT AT 7 mA
* Dropout is avdd minus vreg where vreg has fallen 10 mV below its regulated value.
alter vdd dc = $vsup
op
let vlim = v(vreg) - 0.01
set vlimv = "$&vlim"
dc vdd 1.9 1.4 -0.002
meas dc avdd_drop find v(avdd) when v(vreg)=$vlimv fall=1
meas dc vreg_drop find v(vreg) when v(vreg)=$vlimv fall=1
let dropout = avdd_drop - vreg_drop
print dropout

* PIN COMPLIANCE
dc vpin 0.4 1.2 0.4
let ib_cp_0v4 = i(vpin)[0]
let ib_cp_1v2 = i(vpin)[2]
print ib_cp_0v4 ib_cp_1v2
dc vpinv 0.4 1.2 0.4
let ib_vco_0v4 = i(vpinv)[0]
let ib_vco_1v2 = i(vpinv)[2]
print ib_vco_0v4 ib_vco_1v2

* START-UP
* Supply ramps in 2 us, en rises at 4 us. Settling is to 1% of the operating point at 3 mA.
* The sequencer starts calibration 16640 reference cycles after en, at 170.4 us here.
alter iref dc = 27.75u
op
set vref_final = "$&v(vref)"
set vreg_final = "$&v(vreg)"
tran 5n 180u 0 100n
meas tran vreg_cal find v(vreg) at=170.4u
let vreg_cal_error = vreg_cal - $vreg_final
print vreg_cal_error
meas tran vref_off find v(vref) at=3.9u
meas tran vreg_off find v(vreg) at=3.9u
meas tran idd_off find i(vdd) at=3.9u
let vref_late = time * (abs(v(vref) - $vref_final) gt 0.01 * $vref_final)
let vreg_late = time * (abs(v(vreg) - $vreg_final) gt 0.01 * $vreg_final)
let vref_settle = vecmax(vref_late) - 4.05e-6
let vreg_settle = vecmax(vreg_late) - 4.05e-6
let vreg_peak = vecmax(v(vreg))
print vref_settle vreg_settle vreg_peak
.endc
.end
