Sigtide CML output buffer testbench
* Corner header: replace tt.spice by ss_hot.spice or ff_cold.spice for the other corners.
.include build/corners/tt.spice
.include circuits/sigtide_bias.spice
.include circuits/sigtide_cml.spice

.param supply={vdd}
.param fin=2.85e9
.option method=trap

* SUPPLY
vdd avdd_s 0 dc {supply}
rdd avdd_s avdd 0.5
ven en 0 dc {supply}

* BIAS
* The tail reference comes from the bias cell, so the swing shows the vref/R tracking.
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xd1 ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ib_vbias ib_vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmib ib_cml ib_cml_c 0

* VTC LOAD AND TRIM
* Code 1 through the sequencer's output resistance. The compensation pair's channel and its
* p-well junction stand in as one capacitor.
rtrim0 avdd vtc_trim0 1k
rtrim1 vtc_trim1 0 1k
cvtc vtc 0 300f

* TANK DRIVE
* 0.6 V peak a side around 0.7 V, through 100 ohm of tank source resistance.
vtp tp 0 dc 0.7 ac 1 sin(0.7 0.6 {fin} 0 0 0)
vtn tn 0 dc 0.7 ac 0 sin(0.7 0.6 {fin} 0 0 180)
rsp tp inp 100
rsn tn inn 100

* BUFFER AND LOAD
vmcml avdd avdd_cml 0
xcml avdd_cml 0 inp inn ib_cml_c outp outn sigtide_cml
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

* INPUT CAPACITANCE
op
let ib = i(vmib)
print ib
ac lin 1 2.85e9 2.85e9
let cin = imag(-i(vtp)/v(inp))/(2*pi*2.85e9)
print cin

* SWING AND CURRENT
tran 1p 6n 3n
meas tran outp_max max v(outp) from=4n to=6n
meas tran outp_min min v(outp) from=4n to=6n
meas tran icml avg i(vmcml) from=4n to=6n
meas tran tcross when v(outp)=v(outn) rise=3
meas tran tin when v(inp)=v(inn) rise=3
let swing = outp_max - outp_min
let delay = tcross - tin
print swing delay
.endc
.end
