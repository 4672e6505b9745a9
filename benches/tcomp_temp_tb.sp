Sigtide compensation pair on vtc from the bias, cold and hot
* Run through signoff (signoff sim signoff/sigtide.toml tcomp_temp), which supplies the models and the corner.

* SUPPLIES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 50m
vvreg vreg_source 0 1.45
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* BIAS WITH VTC AT SLOPE CODE 1
ren avdd en 1k
rtrim0 avdd vtc_trim0 1k
rtrim1 vtc_trim1 0 1k
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xload_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_vbias ib_vbias ib_vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vref vref 0 20f

* GATE BIAS
vvbias vbias_source 0 1.30
rvbias vbias_source vbias 1k
xcvbias vbias 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* TANK DRIVE
* Antiphase sources of 25 ohm a side hold both tank nodes at the oscillator's common mode.
vp p_source 0 dc 0.72 ac 0.5
vn n_source 0 dc 0.72 ac 0.5 180
rp p_source p 25
rn n_source n 25

xdut p n vtc vbias vreg 0 sigtide_tcomp
* p-well junction of the pair, as in the oscillator
cw_tcomp_pwell vtc vreg 94f

.option abstol=1e-9

.control
set num_threads=1

* CAPACITANCE COLD AND HOT
setplot const
let c_cold = 0
let c_hot = 0
let k = 0
foreach tval -40 125
  option temp = $tval
  op
  let vtc_dc = v(vtc)
  set vstring = "$&vtc_dc"
  ac lin 1 2.8e9 2.8e9
  let idiff = (i(vn) - i(vp))/2
  let ydiff = idiff/(v(p) - v(n))
  let cval = 1e15*imag(ydiff)/(2*pi*frequency)
  set cstring = "$&cval"
  setplot const
  destroy all
  if k = 0
    let c_cold = $cstring
    echo "vtc_cold = $vstring"
    echo "c_cold_ff = $cstring"
  else
    let c_hot = $cstring
    echo "vtc_hot = $vstring"
    echo "c_hot_ff = $cstring"
  end
  let k = k + 1
end
let c_fall = c_cold - c_hot
echo "c_fall_ff = $&c_fall"
.endc

.end
