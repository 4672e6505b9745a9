Sigtide capacitor bank on its own
* Run through signoff (signoff sim signoff/sigtide_capbank.toml capbank), which supplies the models and the corner.

.include circuits/sigtide_capbank.spice

.csparam supply = {vdd}

* REGULATED SUPPLY
* vreg as the LDO gives it, with part of its output capacitor
vvreg vreg_source 0 1.45
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* BAND BITS
* 1.8 V logic levels through the output resistance of a small gate
vb0 b0_source 0 0
vb1 b1_source 0 0
vb2 b2_source 0 0
vb3 b3_source 0 0
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k

* TANK DRIVE
* Antiphase sources of 25 ohm a side hold both tank nodes at the oscillator's common mode.
vp p_source 0 dc 0.72 ac 0.5
vn n_source 0 dc 0.72 ac 0.5 180
rp p_source p 25
rn n_source n 25

xdut p n b0 b1 b2 b3 vreg 0 sigtide_capbank

.control
set num_threads=1

* DIFFERENTIAL ADMITTANCE OF EVERY CODE
setplot const
let cdiff = vector(16)*0
let qdiff = vector(16)*0
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter vb0 dc = bit0*supply
  alter vb1 dc = bit1*supply
  alter vb2 dc = bit2*supply
  alter vb3 dc = bit3*supply
  ac lin 1 2.8e9 2.8e9
  let idiff = (i(vn) - i(vp))/2
  let ydiff = idiff/(v(p) - v(n))
  let cval = imag(ydiff)/(2*pi*frequency)
  let qval = imag(ydiff)/real(ydiff)
  set cstring = "$&cval"
  set qstring = "$&qval"
  setplot const
  destroy all
  let cdiff[code] = $cstring
  let qdiff[code] = $qstring
  let c_ff = 1e15*cdiff[code]
  let q_code = qdiff[code]
  echo "c_code{$&code}_ff = $&c_ff"
  echo "q = $&q_code"
  let code = code + 1
end

* STEP OF EACH ADJACENT PAIR
* A higher code takes capacitance out, so each step is the lower code's value less the higher one's.
let code = 0
while code < 15
  let step = 1e15*(cdiff[code] - cdiff[code + 1])
  echo "step_ff = $&step"
  let code = code + 1
end

let steps = 1e15*(cdiff[0,14] - cdiff[1,15])
let step_min = minimum(steps)
let step_max = maximum(steps)
let q_min = minimum(qdiff)
echo "step_min_ff = $&step_min"
echo "step_max_ff = $&step_max"
echo "q_min = $&q_min"
.endc

.end
