Sigtide temperature-compensation voltage
* Run through signoff (signoff sim signoff/sigtide.toml vtc), which supplies the models and the corner.
* The temperature sweeps set their own temperature. The supply transfer and the noise are at the corner's.

.include circuits/sigtide_bias.spice

* SUPPLY AND ENABLE
vavdd avdd_source 0 dc {vdd} ac 0
ravdd avdd_source avdd 50m
ven en_source 0 dc {vdd}
ren en_source en 1k

* SLOPE TRIM
* The sequencer's outputs, 1 kohm each. Code 1 unless a sweep below sets another.
vtrim0 trim0_source 0 dc {vdd}
rtrim0 trim0_source vtc_trim0 1k
vtrim1 trim1_source 0 dc 0
rtrim1 trim1_source vtc_trim1 1k

* BIAS
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias

* LOADS
* NMOS diodes on the bias outputs, 3.2 pF for the LDO's reference input, and one capacitor for the
* compensation pair's channel and p-well junction on vtc.
xdldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvb ib_vbias ib_vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvref vref 0 3.2p
cvtc vtc 0 300f

.control
set num_threads=1
op
set supply = "$&v(avdd_source)"

* TEMPERATURE, EACH CODE
* 1 K steps, so that -40, 27 and 125 C are sweep points 0, 67 and 165.
set vtc_min = 10
set vtc_max = -10
set level_low = 10
set level_high = -10
foreach code 0 1 2 3
  let drive0 = ($code % 2) * $supply
  let drive1 = floor($code / 2) * $supply
  alter vtrim0 dc = $&drive0
  alter vtrim1 dc = $&drive1
  dc temp -40 125 1
  let cold = v(vtc)[0]
  let room = v(vtc)[67]
  let hot = v(vtc)[165]
  let slope = (hot - cold) / 165 * 1000
  echo "vtc_m40_code$code = $&cold"
  echo "vtc_27_code$code = $&room"
  echo "vtc_125_code$code = $&hot"
  echo "slope_mv_per_k_code$code = $&slope"
  let low = vecmin(v(vtc))
  let high = vecmax(v(vtc))
  if low < $vtc_min
    set vtc_min = "$&low"
  end
  if high > $vtc_max
    set vtc_max = "$&high"
  end
  if room < $level_low
    set level_low = "$&room"
  end
  if room > $level_high
    set level_high = "$&room"
  end
end
let level_spread = ($level_high - $level_low) * 1000
echo "vtc_min_v = $vtc_min"
echo "vtc_max_v = $vtc_max"
echo "vtc_27_spread_mv = $&level_spread"

* SUPPLY TRANSFER, EACH CODE
* mV of vtc for each volt on avdd, worst code at each frequency
alter vavdd ac = 1
set worst_dc = 0
set worst_100k = 0
set worst_1m = 0
set worst_5m = 0
foreach code 0 1 2 3
  let drive0 = ($code % 2) * $supply
  let drive1 = floor($code / 2) * $supply
  alter vtrim0 dc = $&drive0
  alter vtrim1 dc = $&drive1
  ac dec 10 1 1e7
  let gain = abs(v(vtc)) * 1000
  meas ac gain_dc find gain at=1
  meas ac gain_100k find gain at=1e5
  meas ac gain_1m find gain at=1e6
  meas ac gain_5m find gain at=5e6
  echo "supply_dc_mv_per_v_code$code = $&gain_dc"
  if gain_dc > $worst_dc
    set worst_dc = "$&gain_dc"
  end
  if gain_100k > $worst_100k
    set worst_100k = "$&gain_100k"
  end
  if gain_1m > $worst_1m
    set worst_1m = "$&gain_1m"
  end
  if gain_5m > $worst_5m
    set worst_5m = "$&gain_5m"
  end
end
echo "supply_dc_mv_per_v = $worst_dc"
echo "supply_100k_mv_per_v = $worst_100k"
echo "supply_1m_mv_per_v = $worst_1m"
echo "supply_5m_mv_per_v = $worst_5m"
alter vavdd ac = 0

* NOISE AT CODE 3
* The longest string, in nV per root hertz. Ten points a decade from 1 kHz put 100 kHz and 1 MHz
* at points 20 and 30.
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
noise v(vtc) vavdd dec 10 1e3 1e7
setplot previous
let density = onoise_spectrum * 1e9
let f100k = frequency[20]
let f1m = frequency[30]
let noise_100k = density[20]
let noise_1m = density[30]
echo "noise_freq_check = $&f100k $&f1m"
echo "noise_100k_nv = $&noise_100k"
echo "noise_1m_nv = $&noise_1m"
.endc
.end
