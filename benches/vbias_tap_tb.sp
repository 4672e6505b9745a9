Sigtide calibration taps with the varactor bias connected
* Run through signoff (signoff sim signoff/sigtide.toml taps), which supplies the models and the corner.

.include circuits/sigtide_bias.spice
.include circuits/sigtide_ldo.spice
.include circuits/sigtide_vbias.spice

* SUPPLY AND ENABLE
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 50m
ven en_source 0 {vdd}
ren en_source en 1k

* BIAS, LDO AND VARACTOR BIAS
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias

* VTC LOAD AND TRIM
* Code 1 through the sequencer's output resistance. The compensation pair's channel and its
* p-well junction stand in as one capacitor.
rtrim0 avdd vtc_trim0 1k
rtrim1 vtc_trim1 0 1k
cvtc vtc 0 300f

* LOADS
* NMOS diodes on the unused bias outputs, and a 4 mA sink on vreg for the oscillator core
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iload vreg 0 4m

.option abstol=1e-9
.control
set num_threads=1
op
let vreg_per_vref = v(vreg)/v(vref)
let vcal_hi_per_vref = v(vcal_hi)/v(vref)
let vcal_lo_per_vref = v(vcal_lo)/v(vref)
echo "vreg_per_vref = $&vreg_per_vref"
echo "vcal_hi_per_vref = $&vcal_hi_per_vref"
echo "vcal_lo_per_vref = $&vcal_lo_per_vref"
echo "vreg_v = $&v(vreg)"
echo "vcal_lo_v = $&v(vcal_lo)"
echo "vcal_mid_v = $&v(vcal_mid)"
echo "vcal_hi_v = $&v(vcal_hi)"
echo "vbias_v = $&v(vbias)"
echo "vref_v = $&v(vref)"
.endc
.end
