Sigtide loop filter elements from the control node impedance
* Run through signoff (signoff sim signoff/sigtide.toml filter), which supplies the models and the corner.

.include circuits/sigtide_loop_filter.spice

* DRIVE
* A source at the middle tap through 100 kohm, standing in for the pump's output in tri-state.
vdrive drive 0 dc 0.8 ac 1
rdrive drive vctrl 100k

xlf vctrl 0 sigtide_loop_filter

* LOAD
* The oscillator's varactors, well and wiring on vctrl, as the model bench fits them at 0.80 V.
cload vctrl 0 0.8p

.control
set num_threads=1
set load_pf = 0.8

* IMPEDANCE
* Ten points a decade from 1 kHz put 50 kHz and 100 MHz at points 17 and 50.
ac dec 10 1e3 1e8
let omega = 2 * pi * real(frequency)
let admittance = -i(vdrive) / v(vctrl)

* C2 AT VCTRL
* At 100 MHz the series branch is R alone, so the susceptance is the shunt capacitance.
let shunt = imag(admittance[50]) / omega[50]

* R AND C1
* The series branch left over after the shunt capacitance is removed, at 50 kHz near the zero.
let series = 1 / (admittance[17] - j(omega[17] * shunt))
let r_ohm = real(series)
let c1 = -1 / (omega[17] * imag(series))

* SECOND PASS
* The series branch still adds C1 / (1 + (w R C1)^2) to the susceptance at 100 MHz.
let tau = r_ohm * c1
let shunt = shunt - c1 / (1 + (omega[50] * tau) ^ 2)
let series = 1 / (admittance[17] - j(omega[17] * shunt))
let r_ohm = real(series)
let c1 = -1 / (omega[17] * imag(series))

* FIT CHECK
* Largest relative error of the fitted network against the simulated impedance over the sweep.
let model = 1 / (j(omega) * shunt + 1 / (r_ohm + 1 / j(omega * c1)))
let fit_error = vecmax(abs(model * admittance - 1)) * 100

* FIGURES
* The zero and pole are those of the node with the oscillator's share, as the loop sees them.
let filter_r_kohm = r_ohm / 1e3
let filter_c1_pf = c1 * 1e12
let filter_c2_pf = shunt * 1e12 - $load_pf
let filter_node_c2_pf = shunt * 1e12
let filter_zero_khz = 1 / (2 * pi * r_ohm * c1) / 1e3
let filter_pole_mhz = (c1 + shunt) / (2 * pi * r_ohm * c1 * shunt) / 1e6
let filter_pole_per_zero = (c1 + shunt) / shunt
echo "filter_r_kohm = $&filter_r_kohm"
echo "filter_c1_pf = $&filter_c1_pf"
echo "filter_c2_pf = $&filter_c2_pf"
echo "filter_node_c2_pf = $&filter_node_c2_pf"
echo "filter_zero_khz = $&filter_zero_khz"
echo "filter_pole_mhz = $&filter_pole_mhz"
echo "filter_pole_per_zero = $&filter_pole_per_zero"
echo "filter_fit_error_pct = $&fit_error"
.endc
.end
