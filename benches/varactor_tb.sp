Sigtide varactor pair on its own
* Run through signoff (signoff sim signoff/sigtide_varactor.toml varactor), which supplies the models and the corner.

.include circuits/sigtide_varactor.spice

* REGULATED SUPPLY
vvreg vreg_source 0 1.45
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* GATE BIAS
* vbias as sigtide_vbias gives it, behind its output filter capacitor
vvbias vbias_source 0 1.30
rvbias vbias_source vbias 1k
xcvbias vbias 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* CONTROL VOLTAGE
* Held through the loop filter's 27 kohm, with its 0.8 pF C2 on the node
vvctrl vctrl_source 0 0.8
rvctrl vctrl_source vctrl 27k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* TANK DRIVE
* Antiphase sources of 25 ohm a side hold both tank nodes at the oscillator's common mode.
vp p_source 0 dc 0.72 ac 0.5
vn n_source 0 dc 0.72 ac 0.5 180
rp p_source p 25
rn n_source n 25

xdut p n vctrl vbias vreg 0 sigtide_varactor

.option abstol=1e-9

.control
set num_threads=1

* DIFFERENTIAL ADMITTANCE OVER THE COMPLIANCE RANGE
setplot const
let cdiff = vector(9)*0
let point = 0
foreach vname 0p40 0p50 0p60 0p70 0p80 0p90 1p00 1p10 1p20
  let vc = 0.4 + 0.1*point
  alter vvctrl dc = vc
  op
  let vbias_dc = v(vbias)
  let vctrl_dc = v(vctrl)
  set bstring = "$&vbias_dc"
  set vstring = "$&vctrl_dc"
  ac lin 1 2.8e9 2.8e9
  let idiff = (i(vn) - i(vp))/2
  let ydiff = idiff/(v(p) - v(n))
  let cval = imag(ydiff)/(2*pi*frequency)
  let qval = imag(ydiff)/real(ydiff)
  set cstring = "$&cval"
  set qstring = "$&qval"
  setplot const
  destroy all
  let cdiff[point] = $cstring
  let c_ff = 1e15*$cstring
  echo "c_vctrl{$vname}_ff = $&c_ff"
  echo "vctrl_at_{$vname} = $vstring"
  echo "vbias_at_{$vname} = $bstring"
  echo "q = $qstring"
  let point = point + 1
end

let c_ratio = cdiff[0]/cdiff[8]
echo "c_ratio = $&c_ratio"
.endc

.end
