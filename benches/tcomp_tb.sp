Sigtide temperature-compensation pair on its own
* Run through signoff (signoff sim signoff/sigtide_tcomp.toml tcomp), which supplies the models and the corner.

.include circuits/sigtide_tcomp.spice

* REGULATED SUPPLY
vvreg vreg_source 0 1.45
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* GATE BIAS
* vbias as sigtide_vbias gives it, behind its output filter capacitor
vvbias vbias_source 0 1.30
rvbias vbias_source vbias 1k
xcvbias vbias 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* COMPENSATION VOLTAGE
* The bias block's filtered output, taken as 20 kohm with 2 pF on the node. Only common-mode
* current flows in it, and the figures are the same with 1 kohm or 200 kohm.
vvtc vtc_source 0 0.7
rvtc vtc_source vtc 20k
xcvtc vtc 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* TANK DRIVE
* Antiphase sources of 25 ohm a side hold both tank nodes at the oscillator's common mode.
vp p_source 0 dc 0.72 ac 0.5
vn n_source 0 dc 0.72 ac 0.5 180
rp p_source p 25
rn n_source n 25

xdut p n vtc vbias vreg 0 sigtide_tcomp

.option abstol=1e-9

.control
set num_threads=1

* VTC POINTS
* vtc's range from -40 to 125 C, from vtc_first in steps of vtc_step, one name a point in the loop
let vtc_first = 0.2
let vtc_step = 0.1

* DIFFERENTIAL ADMITTANCE AT EACH POINT
setplot const
let point = 0
let q_worst = 0
let vtc_worst = 0
foreach vname 0p20 0p30 0p40 0p50 0p60 0p70 0p80 0p90 1p00 1p10 1p20
  let vc = vtc_first + vtc_step*point
  alter vvtc dc = vc
  op
  let vtc_dc = v(vtc)
  let vbias_dc = v(vbias)
  set vstring = "$&vtc_dc"
  set bstring = "$&vbias_dc"
  ac lin 1 2.8e9 2.8e9
  let idiff = (i(vn) - i(vp))/2
  let ydiff = idiff/(v(p) - v(n))
  let cval = imag(ydiff)/(2*pi*frequency)
  let qval = imag(ydiff)/real(ydiff)
  set cstring = "$&cval"
  set qstring = "$&qval"
  setplot const
  destroy all
  let c_ff = 1e15*$cstring
  let q_point = $qstring
  echo "c_vtc{$vname}_ff = $&c_ff"
  echo "vtc_at_{$vname} = $vstring"
  echo "vbias_at_{$vname} = $bstring"
  echo "q = $qstring"
  if (point = 0) | (q_point < q_worst)
    let q_worst = q_point
    let vtc_worst = vc
  end
  let point = point + 1
end

* WORST POINT
echo "q_worst = $&q_worst"
echo "q_worst_vtc = $&vtc_worst"
.endc

.end
