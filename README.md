# Sigtide

Sigtide is a fractional-N charge-pump PLL, delivered as hard IP for SKY130 at 1.8 V. It multiplies a 100 MHz reference to 2.786 to 2.8 GHz with an LC oscillator and is meant to apply a 0.5% down-spread in a 31.25 kHz triangle for a serial-link transmitter. Every analog block is hand-written SPICE on the kit's devices. The capacitor bank, the varactor pair and the temperature-compensation pair are drawn by klayout.db scripts (layout/), and every bench simulates their extracted netlists. The loop is judged on transistors at three corners through calibration, a settling run and a run in lock, with the divider-clock logic running as RTL beside it. The logic goes through the kit's stock OpenROAD flow (flow/).

The datasheet, doc/datasheet.rst, has the ports, the registers, the operating conditions, every row of the specification with its worst figure and where it comes from, and the plots.

The oscillator tunes with large-swing nfet_01v8 inversion varactors in deep n-well. Their gates take the full tank swing, so the cycle-averaged tank capacitance moves linearly with vctrl although the C-V curve is a step. The p-well, source and drain sit on vctrl, so the threshold has no body effect, and the gate bias is vcal_mid plus the threshold of a deep n-well replica, which keeps the tuning window centred over process and temperature. The gates see 0.94 of the tank swing through 4.05 pF MIM capacitors. The tank is voltage-limited on vreg, and the 4-bit bank's drivers and the hold level of its open switches (9/13 of vreg, filtered) are on vreg too, so no switch sees more than about 1.7 V. The tank's capacitance grows with temperature, so a second, smaller varactor pair (sigtide_tcomp) has its channel on vtc, a PTAT voltage from the bias whose slope has a 2-bit code that the sequencer sets for the calibrated band. It holds the drift at fixed vctrl to under 2 MHz from -40 to 125 C in every band that holds the spread.

```
ref_clk -> PFD -> up/dn -> pump -> loop filter -> vctrl -> VCO (coil, core, varactors, tcomp, 4-bit bank) -> CML -> clk_out_p/n
            ^                ^ icp_trim, cal        ^ vreg from LDO, vtc from bias  |
            |                                                               v
         div_clk <- retimer <- MMD 16..31 (cell 1 TSPC) <- divider buffer <-+
            |                   ^ p[3:0]
            v                   |
  logic on div_clk: MASH 1-1-1, triangle profile, divider control
  logic on ref_clk: sequencer, band search, Kvco measure, lock detect, registers
  bias: beta multiplier, vref, tail currents, vtc; LDO: vreg and the calibration taps; vbias: varactor gate bias
```

## Results

The capacitor bank and both varactor pairs are simulated from their extracted layouts (capacitance only) in every bench, and the other blocks from the schematic with estimated wire loads. The model figures come from the real-number model (model/sigtide_model*.sv) and from model/loop.py and model/budget.py, each fed with what its bench measured on the transistor blocks at that corner. The rows are judged by `signoff run` on the configurations in signoff/. The figures are from one run of `.ci/run` on a clean clone of commit 9afea9c (632 tests, 160.9 CPU core-minutes, about 31 minutes on 8 cores), and the last column names the bench (and, for the loop, the run) that made each. A figure in bold misses its limit and stands in `signoff/pending`. The datasheet has every row with its worst corner, and the drawn blocks' own rows.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| range_low (lowest band at 0.40 V) | at most 2.75 GHz | 2.602 | 2.523 | 2.689 | vco |
| range_high (highest band at 1.20 V) | at least 2.85 GHz | 2.994 | 2.924 | 3.068 | vco |
| band_overlap, pairs in 2.75 to 2.85 GHz | at least 14 MHz | 50.7 | 48.8 | 52.4 | vco |
| kvco_flatness, worst band | at most 30% | 21.0 | 23.9 | 17.2 | vco |
| vco_varactor_oxide, gate minus vctrl (own) | at most 1.98 V | 1.556 | 1.425 | 1.637 | vco |
| vco_switch_oxide (own) | at most 1.98 V | 1.577 | 1.520 | 1.605 | vco |
| vco_tcomp_oxide, compensation pair's gate minus vtc (own) | at most 1.98 V | 1.753 | 1.743 | 1.709 | vco |
| vco_band_margin (own) | at least 0 MHz | 28.12 | 24.00 | 31.87 | vco, drift read in bands 7 to 10, 10 to 13 and 2 to 6 |
| supply_worst (own) | at most 0.7 MHz/V | **1.68** | **3.36** | **1.19** | model, supply runs |
| bandwidth, 10 operating points | 1.2 to 3.2 MHz | 1.44 to 1.70 | 1.35 to 1.61 | 1.47 to 1.72 | model, loop.py on measured blocks |
| phase_margin, lowest operating point | at least 50 deg | 56.3 | 51.4 | 61.2 | model, loop.py on measured blocks |
| gain_ratio, with the trim step, a count and vref's 3 sigma carried (own) | at most 1.35 | 1.291 | 1.339 | 1.241 | model, loop.py on measured blocks |
| random_jitter, worst operating point | at most 2 ps | 1.46 | 1.54 | 1.69 | model, budget.py (estimate) |
| ripple_jitter, worst of 24 frequencies | at most 4 ps | **4.98** | **10.93** | 3.80 | model, loop.py with the supply transfer |
| spread_depth | 0.45 to 0.55% | 0.506 | 0.507 | 0.506 | model, real-number model with the logic |
| spread_tracking, read over each reference cycle | at most 10% | 5.6 | 4.7 | 7.4 | model, real-number model with the logic |
| ref_spur | at most -42 dBc | -110.8 | -99.6 | -97.9 | spur |
| ref_spur_mismatch, worst of 10 samples at tt | at most -42 dBc | -80.4 | | | spur |
| lock frequency error, last 1 us | 100 ppm | 7.9 | 1.5 | 13.8 | loop, settling run |
| lock phase offset, last 32 cycles | 100 ps | 9.2 | 34.5 | 2.3 | loop, settling run |
| lock vctrl drift, last two 0.5 us windows | 5 mV | 0.03 | 0.26 | 0.00 | loop, settling run |
| model_agreement, step response averaged over a reference period | at most 20% | 4.5 | 8.6 | 4.5 | loop, settling run and model |
| loop_preset, preset against locked vctrl (own) | 30 mV | 0.3 | 0.5 | 0.9 | loop, calibration and settling |
| power at lock | 50 mW (tt) | 15.7 | 13.5 | 18.2 | loop, run in lock |
| filter_pole (own) | 1.35 to 2.55 MHz | 1.85 | 1.41 | 2.44 | filter |
| vtc_filter (own) | at most 10 kHz | 7.19 | 5.51 | 9.42 | vtc |
| tcomp_fall, pair's capacitance fall from -40 to 125 C (own) | 40 to 80 fF | 51.1 | 52.5 | 50.1 | tcomp_temp |
| logic_bench, failed checks | 0 | 0 | | | logic, 20 cases |
| logic_cases | at least 5 | 20 | | | logic |
| reset_known, unknown outputs after reset | 0 | 0 | | | reset |
| route_violations | 0 | 0 | | | flow |
| setup_slack, slow and fast corners, 5% derate | at least 0 ns | 0.192 | | | flow |
| hold_slack, slow and fast corners, 5% derate | at least 0 ns | 0.093 | | | flow |
| preset band, vctrl |  | 8, 0.806 V | 11, 0.882 V | 4, 0.770 V | loop, calibration |
| transistor oscillator against the preset, in lock |  | 8.1 mV | 13.7 mV | -54.2 mV | loop, run in lock |
| kick per oscillator period, median and largest, against Kvco Icp T0 / C2 |  | 0.93, 1.00 against 0.94 MHz | 0.67, 0.88 against 0.72 MHz | 1.23, 1.36 against 1.28 MHz | loop, settling run |
| lock time from enable, both bias waits included |  | 595 us | 595 us | 516 us | model, real-number model with the logic |
| vctrl when calibrated at -40 C and run at 125 C |  | 0.73 to 0.88 V | 0.79 to 0.94 V | 0.70 to 0.87 V | model (DR2 case) |

The bandwidth and phase margin rows take every place the locked loop can sit: the lock point anywhere in the band acceptance window after the trim, under each tap half's trim code, each end of the spread, and the residual drift after calibration, with the gain measured at each point on the transistor oscillator. The model bench prints how the set follows from the acceptance rule and the drift, and the gain, kick and MASH term at each point. Its gain_ratio row is the loop gain ratio over those points with three factors carried on it, each printed beside it: half a trim step at the coarser code in use, one count's error on the smaller tap half, and vref's 3% at 3 sigma, since Icp is vref across a resistor and the trim sees only Kvco.

Rows still missed stand in `signoff/pending` with their best figure and reason. The main ones are:
- Ripple jitter at tt and ss_hot, and the supply row. The oscillator's frequency falls 120 to 151 MHz for each volt of vreg, because the cross-coupled pair's capacitance grows with the voltage-limited swing, the LDO rejects 30 dB at 1 MHz and 21 dB at 3 MHz at ss_hot, and the narrower loop rejects less of it. vtc adds a path of its own through the bandgap's supply dependence at ss_hot (doc/notes/vco-swing-options.md, doc/notes/bias-vtc.md).
- The oscillator decks carry the kit's 50 ohm body network on every varactor finger rather than the p-well path that the varactor pairs' own body rows hold (doc/notes/varactor-body.md), and the filter's 52 deg phase-margin budget is 51.4 deg at ss_hot.

The oscillator's drift at fixed vctrl from -40 to 125 C was 31 to 45 MHz, a capacitance effect of the tank rather than of the swing. The compensation pair with vtc's slope code for each band leaves at most 1.6 MHz in every band that holds the spread (doc/notes/finer-bank.md), so a part calibrated cold stays in the compliance range when hot, and random jitter and spread tracking are met since the filter was set for the modulator.

The lock rows come from the specification's two-run method (doc/notes/loop-two-run.md). Calibration runs on the whole transistor PLL through the pump's calibration path pick the band by binary search at the 0.80 V tap and read the 0.55, 0.80 and 1.05 V taps. A 2 us settling run with the transistor bias, LDO, vbias, PFD, pump and filter and a behavioural oscillator and divider, fitted to those calibration points, closes the loop with 0.3 ns of phase error and gives the lock rows. Ten reference cycles of the whole transistor PLL, started at the locked vctrl, must show one divided edge a cycle and a pump correction of the right sign, and give the power row. A single transistor run that meets the drift row needs about 1.6 us of loop, since the transistor oscillator still drifts after start-up, and does not fit the CPU plan.

The loop bench then runs the real-number model's loop from the same start (the preset vctrl, the same 0.3 ns phase lead, the same modulator sequence from the RTL, the oscillator curve through the same three points) with the pump current and the control node that it measures at the corner, and compares the two vctrl responses. Within each reference cycle vctrl follows the pump pulse's own shape, so the row compares the responses averaged over one reference period. Sample by sample the difference is 10.7, 11.9 and 11.8% at tt, ss_hot and ff_cold.

### Model beside the transistors

| figure | model | transistors | runs |
|---|---|---|---|
| lock band at tt, ss_hot, ff_cold | 8, 11, 4 | 8, 11, 4 | logic bench lock cases (committed fits); loop bench calibration |
| vctrl in lock at tt, ss_hot, ff_cold | 0.797 to 0.819, 0.862 to 0.879, 0.764 to 0.792 V | 0.807, 0.883, 0.771 V | logic bench lock cases; loop bench settling run |
| icp_trim at tt, ss_hot, ff_cold | 15, 14, 15 | 15, 14, 15 | logic bench (counts of the model's curve); model bench (the same rule on the transistor oscillator's readings) |
| oscillator curve, worst error of the fit | 0.12, 0.26, 0.14 MHz | 16 bands of 7 points | model/fits from the vco bench with the drawn cells extracted (circuits of commit 7e98399) |
| vctrl step response, normalised rms difference | 4.5, 8.6, 4.5% | | loop bench, row model_agreement |

Block testbench figures, schematic, from runs before the bank and varactor were drawn (the pump and vtc from the runs of their own notes), with the project's .spiceinit (the kit's ngspice settings, as signoff uses them):

| block | figure | tt | ss_hot | ff_cold | testbench |
|---|---|---|---|---|---|
| oscillator | Kvco and deviation in the lock band | 76.9 MHz/V, 20% | 78.1 MHz/V, 20% (28% in band 0) | 75.3 MHz/V, 17% | benches/vco_tb.sp |
| oscillator | range over 16 bands | 2.562 to 3.111 GHz | 2.444 to 2.981 GHz | 2.684 to 3.238 GHz | benches/vco_tb.sp |
| oscillator | pushing from vreg | -137 MHz/V | -120 MHz/V | -151 MHz/V | benches/vco_tb.sp |
| oscillator | swing-to-frequency | -142 MHz/V | -107 MHz/V | -190 MHz/V | benches/vco_tb.sp |
| oscillator | core current from vreg | 3.45 mA | 3.15 mA | 3.56 mA | benches/vco_tb.sp |
| LDO | rejection at 1 MHz, 3 and 7 mA, with the reference filter | 35.6, 33.6 dB | 29.9, 24.9 dB | 38.9, 38.0 dB | benches/bias_ldo_tb.sp |
| LDO | phase margin at 3 and 7 mA | 51.8, 54.7 deg | 58.3, 72.4 deg | 48.0, 47.5 deg | benches/bias_ldo_tb.sp |
| pump | Icp at code 12 of the 5-bit trim, worst Up/Dn mismatch at 1.71 V (84 uA nominal, doc/notes/pump-current-for-the-stronger-varactor.md) | 84.0 uA, 1.16% | 70.4 uA, 2.20% | 100.0 uA, 1.26% | benches/pfd_cp_tb.sp |
| vtc | vtc at -40, 27 and 125 C, code 1 (with the slope at codes 0 to 3) | 0.305, 0.604, 1.060 V (3.89 to 5.94 mV/K) | 0.303, 0.598, 1.048 V (3.84 to 5.87 mV/K) | 0.307, 0.612, 1.078 V (3.98 to 6.05 mV/K) | benches/vtc_tb.sp |
| divider | retimer setup and hold | 275, 155 ps | 214, 211 ps | 312, 118 ps | benches/div_tb.sp |
| CML | single-ended swing into 100 fF at 2.85 GHz | 404 mV | 407 mV | 398 mV | benches/cml_tb.sp |
| bank | largest open and closed switch gate-to-terminal voltage | 1.69, 1.48 V | 1.65, 1.50 V | 1.72, 1.48 V | short oscillator runs (doc/notes/capbank-switch-stress.md) |

The crossings (ss at -40 C, ff at 125 C and 1.71 V, tt devices cold with high R and C and hot with low R and C) were run once with each block's testbench, and doc/notes/crossings.md has the table of what held and what did not.

## Getting started

Two commands do all set-up on a fresh machine with the tools of the chip image (ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog, the SKY130 kit under `PDK_ROOT`):

```
make loop    # builds the Python environment and the co-simulation model, then runs the closed transistor loop at tt
make test    # builds the same and runs the project's tests
```

`make loop` takes about 12 CPU minutes. It prints the loop bench's figures, the same as `signoff sim signoff/sigtide.toml loop --corner tt` on the same commit, and draws the settling run's control voltage and divider lag in build/dev/lock_tt.png. Every ngspice run outside signoff reads the project's .spiceinit, which holds the kit's settings that signoff's own start-up file sets. `make loop-behavioural` runs the same loop on behavioural blocks, which is how it was first closed.

`make layout` draws the bank, the varactor pair and the compensation pair into build/gds with the kit's KLayout Python module (`PYTHON_EXE`), and `make all` includes it. `make layout-plots` renders the three layouts into doc/plots. `make flow` runs sigtide_logic through the stock OpenROAD flow into build/flow. `make datasheet` draws the datasheet's plots (tuning curves, lock transient, phase noise by source, ripple jitter) and its table of rows, doc/datasheet_rows.rst, from the run folders that `signoff run` leaves in build/signoff, so it follows a whole sign-off run such as CI's. Every committed PNG names the run that made it.

The logic and the model have make targets of their own: `make rtl-test` (Icarus testbenches of the RTL), `make reset-bench`, `make logic-bench` (the twenty cases around the real-number model, about 8 CPU minutes), `make spread SPREAD_CORNER=tt` (the model from cold start with the spread on, from a committed fit) and `make model-fits` (the committed fits again from the oscillator bench's curves in tests/cases).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines, and is judged by `signoff run signoff/sigtide.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in `signoff/pending`, which CI prints after each run. CI (`.ci/run`) builds everything from source, runs `make test`, runs signoff whole and prints that list.

The configurations are signoff/sigtide.toml (kind models: every row of the specification and our own rows, with the bank and both varactor pairs simulated from their extracted layouts), and signoff/sigtide_capbank.toml, signoff/sigtide_varactor.toml and signoff/sigtide_tcomp.toml (kind analog: DRC in the kit's KLayout deck and Magic's full rules, LVS, and the drawn blocks' own rows on the extracted netlist). Each includes its limits file, copied unchanged from the specification. CI prints its total CPU time, which is held to 180 core-minutes.

The kit's KLayout deck that signoff runs has no rule for the implant around diffusion and tap (psd.5a, psd.5b, nsd.5a and nsd.5b of the kit's periphery rules), and Magic's rules in the same run did not report a tap of the bank drawn with 0.12 um of psdm below it (`signoff run signoff/sigtide_capbank.toml --only drc` on the layout scripts of 8ebfd08). The layout scripts check it themselves: `Canvas.write` in layout/sky130.py refuses to write a cell in which a diffusion or tap lacks its implant, is covered only in part, or sits inside it by less than 0.125 um. tests/test_implant.py holds its known answers and applies a deliberate off-grid tap (tests/cases/tap_implant_off_grid.patch) to a copy of the layout scripts.

| bench | what it runs | rows |
|---|---|---|
| vco | model/oscillator.py: the oscillator with its LDO, bias, vbias, vtc and real next stages, 16 bands of 7 points, and the drift from -40 to 125 C at 0.80 V in every band that reaches 2.75 to 2.85 GHz at its slope code | range_low, range_high, band_overlap, kvco_flatness, vco_varactor_oxide, vco_switch_oxide, vco_tcomp_oxide, vco_band_margin |
| model | model/characterize.py model: Icp at the calibrated trim, Kvco in the lock band, the control node, the supply transfer (model/supply.py: avdd to frequency through every path, from measured sensitivities and .ac transfers, checked by a direct run with 50 MHz of ripple), the linear loop of model/loop.py, the noise budget of model/budget.py, and the real-number model with the logic from cold start with the spread on (model/spread.py) | bandwidth, phase_margin, random_jitter, ripple_jitter, supply_worst, spread_depth, spread_tracking |
| spur | model/spur.py: PFD, pump and filter at lock with their static offset, Kvco from a short run, ten mismatch samples | ref_spur, ref_spur_mismatch |
| loop | model/characterize.py loop: calibration, settling run, ten cycles in lock, and the model's step response from the same start (model/step.py) | lock rows, power, loop_preset, model_agreement |
| retime | benches/retime_tb.sp at -40 and 125 C and 1.71 and 1.89 V | retime_setup, retime_hold, retime_clear_before |
| taps | benches/vbias_tap_tb.sp | taps_vreg, taps_vcal_hi |
| vtc | benches/vtc_tb.sp: vtc at -40, 27 and 125 C at every slope code, its supply transfer, noise and output filter | vtc_filter |
| tcomp_temp | benches/tcomp_temp_tb.sp: the drawn compensation pair on vtc from the bias, cold and hot | tcomp_fall |
| filter | benches/loop_filter_tb.sp: R, C1 and C2 fitted from the impedance at vctrl with the oscillator's share as a load | filter_pole |
| logic | model/logic_bench.py: twenty self-checking cases of sigtide_logic closed around the real-number model (benches/logic/logic_tb.sv) | logic_bench, logic_cases |
| reset | `make reset-bench`: Icarus run of sigtide_logic through reset, with div_clk running, never started and stopped | reset_known |
| flow | flow/run.sh: sigtide_logic through the stock OpenROAD flow for sky130hd at the slow and fast corners with a 5% derate, read by flow/flow_report.py | route_violations, setup_slack, hold_slack |
| capbank | benches/capbank_tb.sp on the extracted bank (signoff/sigtide_capbank.toml) | capbank_step, capbank_q |
| varactor | benches/varactor_tb.sp on the extracted pair (signoff/sigtide_varactor.toml) | varactor_ratio, varactor_q |
| tcomp | benches/tcomp_tb.sp on the extracted compensation pair (signoff/sigtide_tcomp.toml) | tcomp_q |

Nine faults are planted by signoff in a copy of the project, each a patch whose first lines say it is a deliberate test bug. The specification's four are the pump's dump switch and the filter's C2 (circuits), the lock detector's Gray conversion (logic) and the bank's missing via (layout). The others guard the retimer, the pump trim's tap half, the slope code's timing, and vtc's filter and slope.

| patch | slip | must fail |
|---|---|---|
| tests/faults/retime_clock_from_inn.patch | the retimer's clock chain taken from inn through one inverter fewer | retime_setup |
| tests/faults/cp_dump_switch_source.patch | the pump's up dump switch on avdd | ref_spur |
| tests/faults/loop_filter_c2_length.patch | C2 drawn 80 um long instead of 40 um, 6.4 pF of MIM instead of 3.2 pF | filter_pole (the model bench's phase_margin also misses at ss_hot, at about 24 CPU minutes a run) |
| tests/faults/vtc_filter_cap_half.patch | vtc's output filter capacitor drawn half as wide | vtc_filter |
| tests/faults/vtc_slope_inputs_swapped.patch | the inputs of vtc's slope amplifier swapped, so vtc sits near a rail | tcomp_fall |
| tests/faults/lock_count_gray_shift.patch | the lock detector's Gray-to-binary conversion shifts the Gray word instead of the partial result | the logic bench's lock_tt and no_band cases, run as a command fault |
| tests/faults/trim_half_swapped.patch | the pump trim from the tap half that does not hold the lock point | the logic bench's half_low and half_high cases, run as a command fault |
| tests/faults/vtc_code_after_counts.patch | vtc_trim set from the table only as the loop closes, after the Kvco counts | the logic bench's hot_code_change case, run as a command fault |
| tests/faults/capbank_fixed_plate_via.patch | the via3 that joins the fixed capacitor's bottom plate to the n bus is left out of layout/sigtide_capbank.py | lvs of sigtide_capbank |

The last clean-clone run of `.ci/run`, on commit 9afea9c with nothing beside the clone but the shared specification and an empty HOME, passed its 632 tests, ended SIGNOFF OPEN on sigtide and SIGNOFF PASS on sigtide_capbank, sigtide_varactor and sigtide_tcomp, caught all eight faults of sigtide and the bank's own, and exited 0 in 160.9 CPU minutes against the 180 that CI allows. The datasheet rows drawn from it are the same, but for the commit they name, as those drawn from the run of 455f291 in an earlier session, which took 124.1 CPU minutes in the same 31 minutes of wall time; the cause of the difference in CPU time was not looked into. The oscillator bench (12 to 14 minutes a corner), the loop and model benches and the flow take most of it. The benches simulate the extracted pairs' parallel fingers as one instance each (doc/notes/finer-bank.md).

## Logic

sigtide_logic (rtl/sigtide_logic.sv) holds the reference-clock logic (sequencer, band search, Kvco measurement, pump trim, lock detection and the APB registers) and the divided-clock logic (divider control, MASH 1-1-1 and the triangle profile). Every output is a register and is known after reset, with div_clk running or stopped, which `make reset-bench` checks.

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | 100 MHz reference |
| rst_n | in | 1 | | asynchronous reset, released on ref_clk and on div_clk inside |
| div_clk | in | 1 | | divided clock, at most 117 MHz |
| psel, penable, pwrite | in | 1 each | ref_clk | APB control |
| paddr | in | 6 | ref_clk | byte address, 32-bit registers at multiples of 4 |
| pwdata, prdata | in, out | 32 | ref_clk | APB data |
| pready | out | 1 | ref_clk | high in every access phase, no wait states |
| lock | out | 1 | ref_clk | 16 successive windows of 32 reference cycles with exactly 32 divided cycles |
| lol | out | 1 | ref_clk | sticky loss of lock |
| band | out | 4 | ref_clk | capacitor bank code, a higher code is a higher frequency |
| p | out | 4 | div_clk | MMD modulus 16 + p |
| icp_trim | out | 5 | ref_clk | Icp = 83.8 uA x (40 + icp_trim) / 52 |
| vtc_trim | out | 2 | ref_clk | slope trim of vtc, the calibrated band's entry of VTC_TABLE |
| cal_en, cal_sel | out | 1, 2 | ref_clk | pump off and vctrl on a tap (0: 0.55 V, 1: 0.80 V, 2: 1.05 V) |
| pfd_en, cp_en, ldo_en, vco_en | out | 1 each | ref_clk | block enables |

Software sets the configuration and then writes CTRL.enable = 1. The sequencer waits BIAS_WAIT reference cycles, turns on the LDO with vctrl at the 0.80 V tap, waits SETTLE_WAIT and turns on the oscillator. It then waits BIAS_WAIT once more, because the oscillator's swing references are filtered on vreg. The divider is set to ratio 28 with the modulator off, and the first 16 divided cycles are skipped. A binary search over 256-cycle windows at 0.80 V is followed by a compare of the best band and both neighbours over 2048 cycles against the target, which is the spread centre (0xFFFFFF less 800 steps) with the spread on and FRACTION with it off. The chosen band is counted over 8192 cycles at the three taps, as four 2048-cycle windows back to back, each of which must count. Its range is the span of the 0.55 and 1.05 V counts, widened on each side by RANGE_EXTENSION 64ths of that span and rounded down. RANGE_EXTENSION is 0, because on the measured curves the oscillator's gain at the taps is already 0.74 to 0.80 of its peak at ss_hot, and the nearest band still holds the spread with the taps alone (note on the finer bank). The band is accepted only if both ends of the spread, each moved inward by DRIFT_MARGIN, fall inside that range. Otherwise the neighbour toward the target is tried once. icp_trim comes from the slope of the tap half (0.55 to 0.80 V or 0.80 to 1.05 V) that holds the lock point, which is the target's count against the 0.80 V count. The code is the nearest to 52 x 153.6 / slope - 40, clipped to 0 to 31, with the slope in counts over 0.5 V. 153.6 counts is the nominal 105 MHz/V, so Icp times the half's Kvco matches 83.8 uA at 105 MHz/V, the loop product of 110 uA at 80 MHz/V that the filter is set for. From the compare on, vtc_trim is set to the entry of VTC_TABLE for the band being counted, and after a change the next count window waits 8192 reference cycles, because vtc settles with a 23 us time constant and a slope code step moves the oscillator by up to 9 MHz at 125 C. The chosen band's code is thus in force through its tap counts and while the loop runs. A write to VTC_TABLE while running reaches vtc_trim at once. The loop is then closed at the centre ratio with the modulator on, and once lock is declared the triangle profile starts if CTRL.spread_en is set.

Every wait has a time-out, and a failure sets STATUS.cal_fail with a cause, opens the loop and holds until CTRL.enable is cleared. A loss of lock sets lol and drops lock. With CTRL.auto_cal set the sequencer opens the loop and starts again from the ratio-28 step, without either bias wait. Note that a tap half spans about 77 counts at 105 MHz/V, so one count of error in either tap moves icp_trim by less than one code.

The cause codes, the registers and their reset values are in the datasheet.

One count of the 8192-cycle window is 0.34 MHz at the oscillator. The DRIFT_MARGIN reset is the drift after calibration (3 MHz) plus the band search's count error (1.4 MHz), 12.9 counts rounded up. That margin holds only with the temperature compensation, since the uncompensated oscillator drifts about 40 MHz from -40 to 125 C. KVCO_LIMITS reset to the range the trim can correct, 113 to 199 counts (153.6 counts nominal, times 52/71 rounded up and 52/40 rounded down).

## Stock OpenROAD flow

sigtide_logic is taken from RTL to a routed sky130hd block by the unmodified OpenROAD-flow-scripts at `$FLOW_HOME`. flow/config.mk sets the design, the SystemVerilog front end (read_slang), a 30% core utilisation with a placement density of 0.45 and one free site beside each cell, the two timing corners, and flow/fastroute.tcl, which takes more of met1 and met2 from the global router's capacity, and flow/sigtide.sdc holds the constraints. The flow repairs and reports both corners in one OpenROAD session, and flow/final_slack.tcl writes the worst setup and hold slack of each corner after the final extraction.

```
make flow                                   # or flow/run.sh
signoff sim signoff/sigtide.toml flow --corner tt --out build/signoff/flow_try
```

Every output goes under build/flow/. The script runs the flow on one thread, prints its CPU time on stderr, exits non-zero when a step fails, and then prints the three figures that flow/flow_report.py reads from the final reports. The reader fails, and prints no figure, when a report is missing or a line in it is not understood. The flow is not part of `make all` because the signoff bench runs it.

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

These are the kit's usual sign-off corners for sky130_fd_sc_hd. The kit has no Liberty view at 1.71 V and 125 C, so the slow corner is taken at 1.60 V and 100 C.

### Constraints

| item | value |
|---|---|
| ref_clk | 10 ns |
| div_clk | 8.547 ns (117 MHz) |
| clock uncertainty | 0.10 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| APB inputs (psel, penable, pwrite, paddr, pwdata) | 3.0 ns max and 0.5 ns min after ref_clk |
| ref_clk outputs (prdata, pready, lock, lol, band, icp_trim, vtc_trim, cal_en, cal_sel and the enables) | 3.0 ns max and 0 ns min before ref_clk |
| p[3:0] | output delay of 4.547 ns max and 0 ns min on div_clk, so p is stable 4 ns after the rising edge |
| drive and load | sky130_fd_sc_hd__buf_2 on every input, 10 fF on every output |

The MMD samples p late in its division cycle, which is why p is held to 4 ns after div_clk rather than to the whole period.

Only synchronised paths carry exceptions. Each keeps a 5 ns bound (set_max_delay -ignore_clock_latency), which is well under the 8.547 ns div_clk period, and loses its hold check.

| from | to | why it holds |
|---|---|---|
| rst_n | the three reset synchronisers | rst_n is asynchronous and reaches only their clear pins, and release is synchronised on each clock |
| cfg_req (ref_clk) | divctl.req_meta (div_clk) | first stage of a two-flop synchroniser |
| the cfg_* words (ref_clk) | divctl's configuration registers (div_clk) | the words are held from the request's rise to the acknowledge's rise and are taken two div_clk cycles after req_meta sees the request |
| cfg_ack (div_clk) | ack_sync.meta (ref_clk) | first stage of a two-flop synchroniser |
| the Gray count (div_clk) | lock_detect.gray_meta (falling ref_clk) | one bit changes per div_clk cycle, and the bound keeps the skew between bits under one period, so the falling-edge sample sees at most one bit in flight |

The half-cycle path from the falling-edge stage gray_meta to the rising-edge stage gray_sync is timed as it is.

### Results

The figures below come from the stock flow on commit efdceff, run by `signoff sim signoff/sigtide.toml flow --corner tt`.

| row | limit | figure | worst corner |
|---|---|---|---|
| route_violations | 0 at most | 0 | |
| setup_slack | 0 ns at least | 0.24 ns | slow |
| hold_slack | 0 ns at least | 0.085 ns | fast |
| CPU time of the flow bench | | 12.0 minutes | |

The fast corner has 2.89 ns of setup slack and the slow corner 0.27 ns of hold slack. Setup at the slow corner was closed in the RTL (note on the flow's slow-corner setup). The wide sums are Kogge-Stone adders kept through synthesis, the sequencer's acceptance step is spread over three registered states, and the lock detector's Gray conversion has a whole cycle.

Detailed routing takes 8.4 of the 12.0 CPU minutes, including a second pass after three antenna diodes are inserted. The bench's time-out is 45 minutes.

## Folders

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: the fifteen leaf cells and the parents sigtide_vco, sigtide_mmd and sigtide_pll |
| rtl/ | sigtide_logic and its modules: sequencer, lock detector, registers, profile generator, MASH 1-1-1, divider control, and the co-simulation wrapper |
| benches/ | block testbenches, the behavioural loop, the logic bench and spread testbenches around the model (benches/logic), and the corner headers for runs outside signoff |
| model/ | the loop and model benches (characterize.py, model_bench.py, loop.py), the oscillator, supply and spur benches, the noise budget (budget.py), the real-number model (sigtide_model*.sv) with its oscillator fit and the committed corner fits (fits/), the step and spread runs, the logic bench's runner and the shared measurements (measure.py) |
| tests/ | tests of every measurement, of the loop equations and of the model, Icarus testbenches of the RTL, the fault patches |
| layout/ | the klayout.db scripts that draw sigtide_capbank and sigtide_varactor, the kit layers and device drawings they share (sky130.py), and the PNG renderer |
| flow/ | the stock OpenROAD flow run of sigtide_logic: configuration, constraints, the run script and its report reader |
| doc/ | the datasheet and its generator, the design review table, notes on each design failure met, plots |
