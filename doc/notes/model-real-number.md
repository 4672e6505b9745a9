# Real-number model

The model is sigtide_model in model/sigtide_model.sv. It wraps sigtide_logic with real-number blocks, one a file, and runs in Icarus (`iverilog -g2012`). Every block is event-driven: the oscillator schedules its own edges, the filter is solved exactly between events, and nothing steps on a fixed grid except the supply ripple when it is on.

| block | file | behaviour |
|---|---|---|
| oscillator | sigtide_model_oscillator.sv | two-ellipse period for each band, plus drift per degree and pushing per volt of vreg |
| MMD | sigtide_model_mmd.sv | 16 + p oscillator cycles, p read at the 15th edge of the cycle it sets |
| PFD and pump | sigtide_model_pfd_cp.sv | tri-state detector with a reset delay; Icp = 135 uA (0.70 + 0.05 icp_trim) times a factor, Up/Dn mismatch shared equally |
| filter | sigtide_model_filter.sv | R in series with C1, C2 across both, and the calibration taps through their source resistance |
| supply | sigtide_model_supply.sv | avdd with a sinusoidal ripple, vreg carrying it through the LDO's rejection |

## Oscillator

The period follows the two-ellipse interpolation of Tuning characteristic of an LC oscillator with large-swing MOS varactors (Chinese Journal of Semiconductors, vol. 26, section 3). The scan of that section is partly garbled, so the equations were rebuilt from what is legible and from the circuit:
- the tank capacitance is C_high (fixed plus varactor Cmax) while the swing is above the effective control voltage and C_low below it;
- each side is a sinusoid, an ellipse in the (v, i) plane, and v and i are continuous where they meet;
- the ellipse that holds the swing's centre keeps the amplitude it would have alone, so the amplitude ratio is sqrt(C_high / C_low) and the ratio of the other ellipse (the reference's swing factor) runs from 1 to that value across the window.

The equations are written out in the oscillator file. They give the reference's check case exactly: with 10 nH, 4 pF, 1 pF and 0.5 V the frequency runs from 0.7958 GHz at the centre less 0.5 V to 1.5915 GHz at the centre plus 1.0 V. For a tank whose varactor is a small part of the capacitance the gain peaks at the window's centre and sags toward its ends, as the oscillator bench finds.

## Parameter file

A plain text file of `name value` lines, given by `+params=FILE`. A '#' starts a comment. Every name below must appear exactly once. A missing name, an unknown or repeated one, a line that is not a name and a number, and a value that does not parse stop the run with `$fatal`.

| name | unit | meaning |
|---|---|---|
| osc_inductance_h | H | tank inductance |
| osc_c_var_min_f, osc_c_var_max_f | F | varactor capacitance at its two levels |
| osc_c_fixed_f_B, osc_amplitude_v_B, osc_centre_v_B | F, V, V | fixed capacitance, amplitude with C_high, and window centre of band B (0 to 15) |
| osc_temperature_c | C | temperature of the fit |
| osc_drift_hz_per_c | Hz/C | frequency drift of the oscillator bench's fixed band |
| osc_drift_hz_per_c_B | Hz/C | drift of band B with the compensation, all sixteen or none; it replaces the figure above where given |
| osc_pushing_hz_per_v | Hz/V | frequency per volt of vreg |
| pfd_reset_delay_s | s | detector reset delay |
| cp_current_factor | | Icp over 83.8 uA (40 + icp_trim) / 52 |
| cp_mismatch | | up over down current, less one |
| cal_tap_0_v, cal_tap_1_v, cal_tap_2_v | V | calibration taps |
| cal_resistance_ohm | ohm | source resistance of the selected tap |
| filter_r_ohm, filter_c1_f, filter_c2_f | ohm, F | loop filter |
| avdd_v, ldo_vreg_v | V | nominal supplies |
| ldo_rejection_db | dB | avdd to vreg rejection, flat |
| ripple_amplitude_v, ripple_frequency_hz | V, Hz | avdd ripple, can be changed during a run |

model/fits/{tt,ss_hot,ff_cold}.txt are complete files written by model/oscillator_fit.py (`make model-fits` reruns it). The tank terms come from the oscillator bench's tuning curves (the copies in tests/cases/oscillator_curves_*.txt). The curves fix only the fixed capacitance plus Cmin and the varactor span, so Cmin is put at the span over 1.3, the varactor's own 2.3 ratio. L is the coil's 2 nH. The drift is the bench's -40 to 125 C figure over 165 C. The pump factor, mismatch, LDO rejection and pushing are the block testbench figures at the corner, and R, C1 and C2 are the control node as the model bench fits it at 0.80 V in the lock band, with the varactors, well, pump and wiring on it (run folders m_tt, m_ss_hot and m_ff_cold, on commit eadf6ff). The tap resistance of 3 kohm is an assumption.

| corner | worst fit error | varactor Cmin to Cmax | amplitude | centre |
|---|---|---|---|---|
| tt | 0.134 MHz | 0.064 to 0.147 pF | 0.48 to 0.54 V | 0.73 to 0.76 V |
| ss_hot | 0.286 MHz | 0.062 to 0.142 pF | 0.41 to 0.51 V | 0.75 to 0.79 V |
| ff_cold | 0.131 MHz | 0.067 to 0.153 pF | 0.55 to 0.58 V | 0.72 to 0.74 V |

## Assertions

The top counts and prints four immediate assertions and reports the totals at the end of the run:
- the MMD modulus stays within 24 to 31 while the loop is closed (pfd_en and cp_en high, cal_en low);
- vctrl stays within 0.40 to 1.20 V while lock is high;
- lock rises within LOCK_TIME_S (40 us) of the loop closing;
- while lock is high the divided frequency over the last 64 divided cycles is within LOCK_ERROR_PPM (2000 ppm) of the reference, which is the output against its target at the mean modulus.

The top also carries vctrl, frequency_hz, modulus, fraction and ratio for testbenches. fraction and ratio are read from divider control inside the logic.

## Step response

model/step_tb.sv runs the detector, pump, filter and MMD of the model with the divider control RTL (sigtide_loop_cosim at ratio 27.93, modulator on) and an oscillator that follows the piecewise-linear curve through the three calibration points, as the loop bench's settling run does. It starts from a preset vctrl, enables the detector at the start time and puts the first reference edge a lead after the next divided edge. model/step.py builds and runs it and compares two vctrl responses as the rms difference over the window, over the rms of the transistor response's deviation from its mean over the last microsecond. With `average_s` both responses are first averaged over a sliding span.

The settling run's vctrl is mostly the modulator's kicks, 10 to 20 mV rms within each reference cycle, because the preset is within a few mV of lock and the phase error is 0.3 ns. We ran the loop bench's calibration and settling run once at tt outside signoff (band 7, preset 0.639 V, 6.4 CPU minutes) and compared the model's run from the same start:

| model filter | error, sample by sample | error, both averaged over 10 ns |
|---|---|---|
| nominal, 27 kohm, 18 pF, 0.80 pF | 42.2% | 29.0% |
| the settling run's control node, 27.27 kohm, 18.16 pF, 1.006 pF | 29.3% | 16.6% |

The loop bench now makes this comparison at every corner. It measures the pump current at its trim and the settling run's control node itself (model_bench.measure_node), and the row model_agreement takes the responses averaged over one reference period. The clean-clone CI run on commit 425a49b gave 16.6, 13.4 and 14.1% at tt, ss_hot and ff_cold (29.4, 26.5 and 27.9% sample by sample).

The second row's filter is the model bench's control-node fit (.ac at 0.64 V) with the oscillator taken off and the 30 fF wire load of the settling run, so the node holds the filter, the pump in tri-state and the wire, as in the settling run. Its C2 is 0.2 pF over the drawn capacitor, mostly the pump's output. With the nominal C2 the model's kicks are about 1.3 times the transistor's and decay faster. After each down pulse the transistor node also steps back up by about 7 mV within 1 ns, which the ideal pump does not do. The means over each 0.1 us agree within 10 mV from 0.2 us on.

## Speed

On one core of this machine, Icarus 13: the step run takes 0.4 s of CPU for 2 us and 8.8 s for 300 us (the oscillator runs throughout). The whole model with the logic ran 300 us of start-up (oscillator on for the last 210 us) in 13 s.

## Failures met

- A testbench that declared rst_n low (`logic rst_n = 1'b0`) never reset divider control, because a declaration's value makes no edge. p stayed unknown and the MMD kept dividing by 28, so the step run settled 100 mV high. The benches now set rst_n low at time 0 in an initial block, and the MMD keeps its modulus and prints a line when p is unknown.
- The first step runs put every divided edge 4.5 ns from the settling run's, because the MMD gave its first edge after a whole divided cycle and the settling run's divided oscillator after half of one. The modulator's sequence then met the reference a cycle apart, and the sample-by-sample error was 83%. The step bench now starts the MMD 15 oscillator edges from its first divided edge, which is half a cycle and after the reset release.
- The first tap model settled vctrl with one time constant. With the tap on vctrl the filter's own R C1 (0.49 us) sets the slow part of the settling, so the taps are modelled as a source resistance and the two nodes are solved together.
