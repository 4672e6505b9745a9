Behavioural fractional-N loop at 2.793 GHz, MASH and divider control RTL in d_cosim

* Paths are relative to the project root, where `make loop-behavioural`
* builds build/behavioural/loop_digital.vvp and runs this deck.

.param icp = 110u
.param r_filter = 22k
.param c1 = 150p
.param c2 = 4.0p
.param kvco = 80meg
.param f_center = 2.793g
.param v_center = 0.8
.param ratio = {27 + 15602811/16777216}
.param v_lock = {v_center + (ratio*100meg - f_center)/kvco}
.param v_start = {v_lock + 1.5m}
.param first_divided_edge = 6n
.csparam f_center = {f_center}
.csparam kvco = {kvco}
.csparam v_center = {v_center}
.csparam f_target = {ratio*100meg}

* REFERENCE
* 100 MHz, rising edges at 5 ns + k * 10 ns
aref 0 ref ref_osc
.model ref_osc d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

* PHASE-FREQUENCY DETECTOR
* The reset delay is the AND gate's 199 ps plus the flops' 1 ps.
ahi hi logic_one
.model logic_one d_pullup
aup hi ref null pfd_reset up null pfd_flop
adn hi div null pfd_reset dn null pfd_flop
.model pfd_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
areset [up dn] pfd_reset pfd_and
.model pfd_and d_and rise_delay=199p fall_delay=1p

* CHARGE PUMP
* Rise and fall ramps are equal, so a pulse delivers icp times its width.
apump [up dn] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
gup 0 vctrl up_a 0 {icp}
gdn vctrl 0 dn_a 0 {icp}

* LOOP FILTER
c2 vctrl 0 {c2}
rfilter vctrl vc1 {r_filter}
c1 vc1 0 {c1}
.ic v(vctrl)={v_start} v(vc1)={v_start}

* OSCILLATOR
* Frequency is linear in vctrl, also outside the table. The initial phase
* puts the 17th rising edge, the divider's first output edge, 1 ns after
* the first reference edge.
avco vctrl vco vco_osc
.model vco_osc d_osc cntl_array=[0.4 1.2] freq_array=[2.761e9 2.825e9] duty_cycle=0.5
+ init_phase={360*(17 - 0.5 - first_divided_edge*(f_center + kvco*(v_start - v_center)))}
+ rise_delay=1p fall_delay=1p

* DIVIDER AND DIVIDER CONTROL
* Vector bits are listed most significant first. A missing vvp file only
* gives a warning and leaves the divider dead, so divided_edges is checked.
vrst rst_src 0 pwl(0 0 20n 0 20.1n 1)
arst [rst_src] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
adigital [rst_n vco] [div] loop_digital
.model loop_digital d_cosim simulation="ivlng"
+ sim_args=["build/behavioural/loop_digital.vvp"] delay=1p

* OBSERVATION
aobserve [ref div] [ref_a div_a] observe_bridge
.model observe_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.option method=trap
.control
set num_threads=1
tran 1n 3u 0 10p

* STARTING PHASE ERROR
meas tran ref_first when v(ref_a)=0.5 rise=1
meas tran div_first when v(div_a)=0.5 rise=1
let phase_start_ps = (div_first - ref_first)/1p

* SETTLING
* Measurement results keep only seven digits, which is a picosecond at
* 3 us, so the averages are summed here. The oscillator model integrates
* its frequency as f(vctrl) at the end of each step, and so do these sums.
let n = length(time)
let step_end = time[1,n-1]
let step = step_end - time[0,n-2]
let vctrl_end = v(vctrl)[1,n-1]
let early = (step_end gt 2u) * (step_end le 2.5u)
let late = (step_end gt 2.5u) * (step_end le 3u)
let vctrl_early = mean(vctrl_end*step*early)/mean(step*early)
let vctrl_late = mean(vctrl_end*step*late)/mean(step*late)
let f_mean = f_center + kvco*((vctrl_early + vctrl_late)/2 - v_center)
let freq_error_ppm = (f_mean/f_target - 1)*1e6
let vctrl_drift_mv = (vctrl_late - vctrl_early)/1m
let vctrl_final = v(vctrl)[n-1]
let vc1_final = v(vc1)[n-1]

* Must be 100, as a check that the co-simulation ran
let div_rising = (v(div_a)[1,n-1] gt 0.5) * (v(div_a)[0,n-2] le 0.5)
let divided_edges = mean(div_rising*(early + late))*(n - 1)

* PHASE OFFSET
* Each window ends 5 ns after a reference edge, so every pump pulse falls
* whole inside it. The net pulse area is the sum of the divided edges'
* delays behind the reference, over 32 and over 100 cycles.
let pump_net = v(up_a) - v(dn_a)
meas tran pump_area integ pump_net from=2.68u to=3u
let phase_offset_ps = pump_area/32/1p
meas tran pump_area_long integ pump_net from=2u to=3u
let phase_offset_100_ps = pump_area_long/100/1p

echo phase_start_ps = $&phase_start_ps
echo freq_error_ppm = $&freq_error_ppm
echo phase_offset_ps = $&phase_offset_ps
echo phase_offset_100_ps = $&phase_offset_100_ps
echo vctrl_drift_mv = $&vctrl_drift_mv
echo vctrl_final = $&vctrl_final
echo vc1_final = $&vc1_final
echo divided_edges = $&divided_edges
shell sh benches/behavioural/cpu_time.sh

* WAVEFORM
linearize v(vctrl) v(vc1)
set wr_singlescale
set wr_vecnames
wrdata build/behavioural/loop_behavioural_vctrl.txt v(vctrl) v(vc1)
.endc
.end
