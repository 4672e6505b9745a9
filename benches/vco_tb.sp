Sigtide LC oscillator testbench
* Run from the project root. The corner is the include line below.

.include build/corners/tt.spice
.include circuits/sigtide_coil.spice
.include circuits/sigtide_vco_core.spice
.include circuits/sigtide_varactor.spice
.include circuits/sigtide_capbank.spice
.include circuits/sigtide_tcomp.spice
.include circuits/sigtide_vco.spice
.include circuits/sigtide_vbias.spice

.csparam supply = {vdd}

* SUPPLIES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vvreg vreg_source 0 1.45
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* BIAS CURRENTS
* ib_vco is vref across a 40 kohm res_high_po, so it follows the resistor corner
vref vref 0 0.8
xrref vref rref_low 0 sky130_fd_pr__res_high_po_0p35 l=38.4
vsense rref_low 0 0
fvco avdd ib vsense 1
iibvbias avdd ib_vbias 20u

* CALIBRATION TAP AND CONTROL
vcal vcal_source 0 0.8
rcal vcal_source vcal_mid 1k
vctrl vctrl_source 0 0.8
rctrl vctrl_source vctrl 1k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8  ; loop filter C2

* COMPENSATION VOLTAGE
* vtc at 27 C, through the bias's output filter
vvtc vtc_source 0 0.6
rvtc vtc_source vtc 10k
xcvtc vtc 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* BAND BITS
vb0 b0_source 0 0
vb1 b1_source 0 0
vb2 b2_source 0 0
vb3 b3_source 0 0
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k

* DEVICES UNDER TEST
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xvco avdd 0 vreg vctrl vbias vtc ib b0 b1 b2 b3 p n sigtide_vco

* TANK LOADS
* CML, divider buffer and retimer clock buffer inputs
xcmlp p 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcmln n 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xdivp p 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xdivn n 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xretp p 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xretn n 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ic v(p)=0.75 v(n)=0.65

* The kit's deep n-well diodes carry a series resistance near 1e-12 ohm, and the
* default abstol then stalls Newton on vctrl. 1 nA is far below every bias current here.
.option method=trap abstol=1e-9

.control
set num_threads=1
set target = 2.793e9

* STATIC BIAS
op
let vbias_op = v(vbias)
let ib_op = i(vsense)
set vbval = "$&vbias_op"
set ibval = "$&ib_op"
setplot const
destroy all
echo "vbias = $vbval"
echo "ib_vco = $ibval"

* BAND SCAN AT 0.80 V
let f80 = vector(16)*0
let band = 0
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = bit0*supply
  alter vb1 dc = bit1*supply
  alter vb2 dc = bit2*supply
  alter vb3 dc = bit3*supply
  alter vctrl dc = 0.8
  tran 3.5p 20n 0 3.5p
  let vd = v(p) - v(n)
  meas tran t0 when vd=0 rise=1 td=15n
  meas tran t11 when vd=0 rise=12 td=15n
  let freq = 11/(t11 - t0)
  set fval = "$&freq"
  setplot const
  destroy all
  let f80[band] = $fval
  echo "f_b{$&band}_0p80 = $fval"
  let band = band + 1
end

* LOCK BAND
let err = abs(f80 - $target)
let lock = 0
let k = 1
while k < 16
  if err[k] < err[lock]
    let lock = k
  end
  let k = k + 1
end
let lockdown = lock - 1
let lockup = lock + 1
if lockdown < 0
  let lockdown = 0
end
if lockup > 15
  let lockup = 15
end
echo "lock_band = $&lock"
let step_lock = f80[lockup] - f80[lockdown]
let step_lock = step_lock/(lockup - lockdown)
echo "band_step_at_lock = $&step_lock"

* VCTRL SWEEPS
set bands = ( 0 $&lockdown $&lock $&lockup 15 )
let fsweep = vector(16*7)*0
let done = vector(16)*0
let amp_min = 10
let amp_max = 0
let gate_peak = 0
let oxide_peak = 0
let gswing_min = 10
let ivco_max = 0
foreach band $bands
  let b = $band
  if done[b] = 0
    let done[b] = 1
    let bit0 = b - 2*floor(b/2)
    let bit1 = floor(b/2) - 2*floor(b/4)
    let bit2 = floor(b/4) - 2*floor(b/8)
    let bit3 = floor(b/8)
    alter vb0 dc = bit0*supply
    alter vb1 dc = bit1*supply
    alter vb2 dc = bit2*supply
    alter vb3 dc = bit3*supply
    let point = 0
    foreach vname 0p40 0p53 0p67 0p80 0p93 1p07 1p20
      let vc = 0.4 + point*0.8/6
      alter vctrl dc = vc
      tran 3.5p 20n 0 3.5p
      let vd = v(p) - v(n)
      meas tran t0 when vd=0 rise=1 td=15n
      meas tran t11 when vd=0 rise=12 td=15n
      meas tran pmax max v(p) from=15n to=20n
      meas tran pmin min v(p) from=15n to=20n
      meas tran pavg avg v(p) from=15n to=20n
      meas tran ireg avg i(vvreg) from=15n to=20n
      meas tran gpmax max v(xvco.xvaractor.gp) from=15n to=20n
      meas tran gnmax max v(xvco.xvaractor.gn) from=15n to=20n
      meas tran gpmin min v(xvco.xvaractor.gp) from=15n to=20n
      let goxp = v(xvco.xvaractor.gp) - v(vctrl)
      let goxn = v(xvco.xvaractor.gn) - v(vctrl)
      meas tran oxp max goxp from=15n to=20n
      meas tran oxn max goxn from=15n to=20n
      let freq = 11/(t11 - t0)
      let amp = (pmax - pmin)/2
      let gswing = (gpmax - gpmin)/2
      let ivco = -ireg
      let gpeak = max(gpmax, gnmax)
      let oxpeak = max(oxp, oxn)
      set fval = "$&freq"
      set aval = "$&amp"
      set cval = "$&pavg"
      set ival = "$&ivco"
      set gval = "$&gpeak"
      set oval = "$&oxpeak"
      set sval = "$&gswing"
      setplot const
      destroy all
      let fsweep[7*b + point] = $fval
      echo "f_b{$band}_$vname = $fval"
      echo "amp_b{$band}_$vname = $aval"
      echo "cm_b{$band}_$vname = $cval"
      echo "ivco_b{$band}_$vname = $ival"
      echo "gate_swing_b{$band}_$vname = $sval"
      echo "gate_peak_b{$band}_$vname = $gval"
      echo "gate_oxide_peak_b{$band}_$vname = $oval"
      if $aval < amp_min
        let amp_min = $aval
      end
      if $aval > amp_max
        let amp_max = $aval
      end
      if $gval > gate_peak
        let gate_peak = $gval
      end
      if $oval > oxide_peak
        let oxide_peak = $oval
      end
      if $sval < gswing_min
        let gswing_min = $sval
      end
      if $ival > ivco_max
        let ivco_max = $ival
      end
      let point = point + 1
    end

    * gain and flatness of this band
    let fb = fsweep[7*b, 7*b + 6]
    let slope = (fb[1,6] - fb[0,5])/(0.8/6)
    let kmean = (fb[6] - fb[0])/0.8
    let kdev = maximum(abs(slope/kmean - 1))
    echo "kvco_b$band = $&kmean"
    echo "kvco_dev_b$band = $&kdev"
    let fmin = fb[0]
    let fmax = fb[6]
    echo "fmin_b$band = $&fmin"
    echo "fmax_b$band = $&fmax"
  end
end

* OVERLAP AROUND THE LOCK BAND
if lockdown < lock
  let overlap = fsweep[7*lockdown + 6] - fsweep[7*lock]
  echo "overlap_b{$&lockdown}_b$&lock = $&overlap"
end
if lockup > lock
  let overlap = fsweep[7*lock + 6] - fsweep[7*lockup]
  echo "overlap_b{$&lock}_b$&lockup = $&overlap"
end

* VCTRL FOR THE TARGET IN THE LOCK BAND
let fl = fsweep[7*lock, 7*lock + 6]
let vlock = -1
let k = 0
while k < 6
  if fl[k] <= $target
    if fl[k+1] > $target
      let vlock = 0.4 + (k + ($target - fl[k])/(fl[k+1] - fl[k]))*0.8/6
    end
  end
  let k = k + 1
end
echo "vctrl_at_target = $&vlock"

let range_low = fsweep[0]
let range_high = fsweep[7*15 + 6]
echo "range_low = $&range_low"
echo "range_high = $&range_high"
echo "amp_min = $&amp_min"
echo "amp_max = $&amp_max"
echo "gate_swing_min = $&gswing_min"
echo "gate_peak_max = $&gate_peak"
echo "gate_oxide_peak_max = $&oxide_peak"
echo "ivco_max = $&ivco_max"

* PUSHING FROM VREG IN THE LOCK BAND
let bit0 = lock - 2*floor(lock/2)
let bit1 = floor(lock/2) - 2*floor(lock/4)
let bit2 = floor(lock/4) - 2*floor(lock/8)
let bit3 = floor(lock/8)
alter vb0 dc = bit0*supply
alter vb1 dc = bit1*supply
alter vb2 dc = bit2*supply
alter vb3 dc = bit3*supply
alter vctrl dc = 0.8
let fpush = vector(2)*0
let k = 0
foreach vr 1.40 1.50
  alter vvreg dc = $vr
  tran 3.5p 20n 0 3.5p
  let vd = v(p) - v(n)
  meas tran t0 when vd=0 rise=1 td=15n
  meas tran t11 when vd=0 rise=12 td=15n
  let freq = 11/(t11 - t0)
  set fval = "$&freq"
  setplot const
  destroy all
  let fpush[k] = $fval
  let k = k + 1
end
alter vvreg dc = 1.45
let pushing = (fpush[1] - fpush[0])/0.1
echo "pushing_vreg = $&pushing"

* SWING TO FREQUENCY IN THE LOCK BAND
* The tail current moves +-20% at fixed vreg, and the frequency is read against the swing.
let fswing = vector(2)*0
let aswing = vector(2)*0
let k = 0
foreach tailgain 0.8 1.2
  alter fvco gain = $tailgain
  tran 3.5p 20n 0 3.5p
  let vd = v(p) - v(n)
  meas tran t0 when vd=0 rise=1 td=15n
  meas tran t11 when vd=0 rise=12 td=15n
  meas tran pmax max v(p) from=15n to=20n
  meas tran pmin min v(p) from=15n to=20n
  let freq = 11/(t11 - t0)
  let amp = (pmax - pmin)/2
  set fval = "$&freq"
  set aval = "$&amp"
  setplot const
  destroy all
  let fswing[k] = $fval
  let aswing[k] = $aval
  let k = k + 1
end
alter fvco gain = 1
let swing_to_freq = (fswing[1] - fswing[0])/(aswing[1] - aswing[0])
let swing_low = aswing[0]
let swing_high = aswing[1]
echo "swing_low = $&swing_low"
echo "swing_high = $&swing_high"
echo "swing_to_freq = $&swing_to_freq"
quit
.endc

.end
