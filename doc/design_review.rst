Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked from the
requirements and the plan alone. A second reading of the plan and the specification later added three
cases (R1 to R3 below). The first transistor loop was then reviewed, which gave DR11 to DR25, and the
block work that followed found F1 to F6. The calibrated loop with its logic, model and budget was
reviewed in turn (DR26 to DR35), and the change that answered it (the compensation pair and vtc, the
5-bit pump trim, the filter for the modulator and the 8192-cycle Kvco counts) was read by one more
reviewer who had only the specification, the architecture and a description of the change (C1 to C12). The drawn oscillator's proportions were then reviewed (DR36 to DR43), with one fresh reviewer's reading of the change. Each finding keeps its failing case, its severity, the fix taken and the test or run
that covers it. A test that is not built yet stands in ``signoff/pending`` under the key given here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With the varactor body on avss the threshold near vctrl = 0.8 V is about 0.7 V, so the gate bias
       needed is above vreg, the gate peak reaches 2.1 V and the window is compressed by about 1.18.
     - high
     - Varactors in deep n-well with the p-well on vctrl, so the threshold has no body effect
       (``sigtide_varactor``).
     - The oscillator bench prints the gate peak beside the gate-to-vctrl row ``vco_varactor_oxide`` and
       holds the Kvco deviation as ``kvco_flatness`` at every corner. ``benches/vco_tb.sp`` prints both at
       the crossings (note on the crossing runs).
   * - DR2
     - The varactor threshold drifts by -87 mV at 125 C and +59 mV at -40 C, so a temperature-flat gate
       bias moves the window centre and a part calibrated cold loses its lock point when hot.
     - high
     - ``sigtide_vbias`` sets the gate bias to vcal_mid plus the threshold of a deep n-well replica.
     - Oscillator rows at ss_hot and ff_cold. The logic bench's case ``cold_then_hot`` and the model
       bench's ``dr2_vctrl_low_v`` and ``dr2_vctrl_high_v`` calibrate the model at -40 C and run it at
       125 C with the spread on. Both are built and fail: the oscillator's 40 MHz of drift at fixed
       vctrl takes vctrl to 1.71 to 1.89 V (note on the cold-then-hot run, row ``logic_bench``
       pending).
   * - DR3
     - A gate bias taken from vreg pushes at about Kvco, and even 30 MHz/V of pushing with 26 dB of PSRR
       gives 3.8 to 5.1 ps peak-to-peak at the worst ripple frequency.
     - high
     - vbias filtered below 20 kHz and never from vreg, LDO PSRR of 35 dB to 1 MHz, the reference buffer,
       PFD and retimer on vreg, budget read with the loop gain 20% low and 20 mV amplitude ripple.
     - The supply runs (printed by the model bench under supply_) print rejection and every path at every corner, and the model bench sweeps the
       ripple over 24 log-spaced frequencies from 100 kHz to 50 MHz (rows ``supply_worst`` and
       ``ripple_jitter``, both pending).
   * - DR4
     - Above the filter pole the MASH 1-1-1 noise reaches the output flat, and at ff_cold the sum of the
       terms reaches 2.0 to 2.1 ps.
     - medium
     - Bandwidth lowered to 1.63 MHz, loop gain held within 20% by the Kvco measurement and the 4-bit
       pump trim, pump mismatch held to 2%.
     - model/budget.py prints every term at every corner in the model bench (row ``random_jitter``,
       pending), and tests/test_budget.py checks its MASH term against the divided-edge error of a
       24-bit MASH 1-1-1 sequence at 0.93 through the same loop (within 1%, test allows 15%).
   * - DR5
     - One count of the 256-cycle band search is 10.9 MHz, so the chosen band can leave the spread's far
       end outside the pump compliance range without tripping cal_fail.
     - medium
     - Best band and both neighbours compared over 2048 cycles, a band accepted only if both spread ends
       plus the drift margin fit its measured range.
     - Logic bench cases ``midway_tt``, ``midway_ss_hot`` and ``midway_ff_cold`` put the spread centre
       midway between two bands' 0.80 V frequencies at each corner's fit and hold vctrl inside 0.40 to
       1.20 V over a whole triangle (all three pass).
   * - DR6
     - Tail currents from the beta multiplier move 2.1 to 8.2 mA, so the tank becomes current-limited and
       the CML swing spans 305 to 558 mV.
     - medium
     - VCO and CML tails from vref across res_high_po (``ib_vco``, ``ib_cml`` of ``sigtide_bias``).
     - The oscillator bench prints the tank amplitude and the CML swing at every corner, and the block
       testbenches at the crossings (note on the crossing runs).
   * - DR7
     - With vref 5% high at ss_hot the LDO is left 0.17 V at a 1.69 V ripple trough against a 0.2 V
       dropout.
     - medium
     - Pass device sized for 0.15 V dropout at 7 mA at ss_hot.
     - The supply runs at ss_hot run the LDO at 1.69 V with vref 5% high and prints vreg (1.522 V) and
       its rejection (24.8 dB at 1 MHz).
   * - DR8
     - With no divided clock the ratio handshake never completes, so cal_fail is never set.
     - medium
     - Divider control resets to ratio 28 with the modulator off, every wait has a ref_clk time-out, a zero
       count is a failure.
     - The reset value is checked by the Icarus test of ``sigtide_divctl``. The logic bench's
       ``dead_oscillator`` case ends in cal_fail with cause 1 within 984 reference cycles, and
       ``no_band`` in cal_fail with cause 3 (both pass).
   * - DR9
     - The loop bench redoes its block measurements before a 25-minute transistor run and meets the 30
       minute default time-out.
     - medium
     - ``minutes = 45`` on the loop bench, whose block part is only what the preset needs.
     - The loop bench prints its own CPU minutes at every corner (``loop.cpu_minutes``), and the README
       records them.
   * - DR10
     - Over all 16 bands the lowest band at ss_hot overlaps its neighbour by only 15.1 MHz.
     - low
     - The overlap row is taken over the bands that reach into 2.75 to 2.85 GHz.
     - The oscillator bench prints each adjacent pair and takes row ``band_overlap`` over the pairs in
       range.
   * - R1
     - The varactor replica's 20 uA flowing into vcal_mid, the LDO feedback tap, would pull vreg to 1.36 V
       and the calibration taps low, and the sequencer would then set the pump about 16% high.
     - high
     - The replica's source is held by a buffer inside ``sigtide_vbias`` whose only connection to vcal_mid
       is a gate, so the ladder carries no replica current.
     - Rows ``taps_vreg`` and ``taps_vcal_hi`` of ``signoff/sigtide.toml`` hold vreg and vcal_hi against
       vref with ``sigtide_vbias`` connected (``benches/vbias_tap_tb.sp``), at every corner.
   * - R2
     - The retimer samples a divider output whose delay spreads 0.7x to 1.6x over process, supply and
       temperature, so its edge can cross the sampling edge and div_clk jumps by one oscillator cycle.
     - medium
     - The retimer takes d from the first divider cell, whose delay is one fast stage, and the sampling
       edge is chosen to centre it.
     - Rows ``retime_setup``, ``retime_hold`` and ``retime_clear_before`` hold the distances at -40 and
       125 C and 1.71 and 1.89 V at every corner (``benches/retime_tb.sp``).
   * - R3
     - With Kvco at 60 MHz/V a band spans 48 MHz, so a target midway between bands fits neither, and the
       3 MHz drift allowance is below the 4.3 MHz that the coil's Q alone moves from -40 to 125 C.
     - medium
     - The drift allowance becomes the drift measured from -40 to 125 C in a fixed band, and the
       oscillator bench fails a band whose range is below step + 14 MHz + 2 (drift + 1.4 MHz).
     - The oscillator bench holds each band's range against that need as row ``vco_band_margin``, missed
       by 66 to 73 MHz because the drift is about 40 MHz (pending). The acceptance logic is not built.
   * - DR11
     - The tank is voltage-limited, so its swing follows vreg at about 0.56 V/V and the frequency falls
       about 320 MHz per volt of single-ended swing. Pushing is -155 to -209 MHz/V, and with 32.2 dB (tt)
       and 24.8 dB (ss_hot) of LDO rejection at 1 MHz, 20 mV of avdd ripple near 0.76 MHz gives about 11
       and 26 ps peak-to-peak. The swing spreads from 0.54 to 0.76 V, which leaves Kvco 50% off its mean
       in the ss_hot lock band.
     - high
     - The pair was cut to nfet_01v8_lvt 40/0.15 um and pfet_01v8_lvt 120/0.35 um and the varactor
       coupling raised to 0.94. Three ways of holding the swing were tried at tt, ss_hot and ff_cold
       (voltage-limited, current-limited with a cascoded and filtered tail, and the settled state of an
       amplitude loop), and the voltage-limited tank was kept because it alone held the Kvco deviation
       within 25% in the lock bands. A vreg-biased junction on the tank (attempt 2) and a faster LDO pass
       gate (attempt 3) were tried and not kept. Pushing is still -120 to -151 MHz/V.
     - ``benches/vco_tb.sp`` prints swing-to-frequency and pushing. The supply runs print each path
       and the sum at every corner (row ``supply_worst``, 1.98 to 2.86 MHz/V against 0.7, pending), and
       the model bench prints the ripple jitter (pending ``sigtide:spec:ripple_jitter``). The attempts are
       in the note on how the oscillator swing is held.
   * - DR12
     - The bank's open switches have their gate at 0 V and their terminals held at avdd with the tank
       swing on them, 2.45 V from gate to terminal at tt and 2.63 V at ff_cold, and the avdd drivers
       move the tank by -1.6 MHz/V at ss_hot.
     - high
     - Bit drivers and a filtered hold level near 1.0 V on vreg inside ``sigtide_capbank``.
     - The oscillator bench prints every switch's largest gate-to-terminal voltage (row
       ``vco_switch_oxide``, 1.55 to 1.66 V at tt, ss_hot and ff_cold before the final tail change), and
       the supply runs print the bank's path (under 0.05 MHz per volt of avdd).
   * - DR13
     - The block testbench loaded the tank with MIM capacitors for its next stages and read the frequency
       while the varactor gate bias still settled, so it put 2.793 GHz a band away from the loop's lock
       point, and the loop's 20 ns calibration runs preset vctrl 80 mV off.
     - medium
     - The oscillator bench holds the LDO, bias, vbias and the real next stages, and reads after the gate
       bias settles. The loop bench presets from calibration runs read after the same settling.
     - The oscillator bench (``model/oscillator.py vco``) with its printed settling time, and the loop
       bench's row ``loop_preset``. The preset row compares the calibration curve with the settling run,
       which uses that curve, so it does not see the oscillator's drift after the read (pending
       ``loop_preset_drift``).
   * - DR14
     - The absolute gate peak reaches 2.016 V at ss_cold in band 15 at 1.20 V against 1.98 V, while the
       oxide sees only the gate minus vctrl.
     - medium
     - The stress rule is stated on gate minus vctrl, with the absolute peak printed beside it.
     - The oscillator bench holds gate minus vctrl as row ``vco_varactor_oxide`` and prints the absolute
       gate peak beside it (2.09 V at ff_cold with 1.63 V across the oxide).
   * - DR15
     - The varactors' p-well to deep n-well junction was left out, which removed about 0.25 pF from vctrl
       to vreg, a supply path into the loop filter.
     - medium
     - The kit diode still draws tens of uA of false current on vctrl, so the junction is ``cw_pwell``,
       174 fF from vctrl to vreg in ``sigtide_vco``, an estimated parasitic at bias.
     - The supply runs print the junction's path (under 0.05 MHz per volt of avdd).
   * - DR16
     - The pump testbench read charge while its dump node still moved 16 to 21 mV, so the ss_hot
       mismatch read 2.20% against 2.29% settled and Icp read 2% high.
     - medium
     - Every pump figure is read after settling.
     - ``benches/pfd_cp_tb.sp`` reads the last two of 136 ns and prints its settling. The model bench
       repeats an unsettled pump run over 30 cycles and fails if it still moves. The spur bench reads at
       lock.
   * - DR17
     - The loop bench took 23 to 33 CPU minutes a corner here and had not finished after 45 minutes on a
       machine with 2.0 GHz cores, so CI failed there.
     - medium
     - The loop rows come from the specification's two-run method: calibration on transistors, a 2 us
       settling run with a behavioural oscillator and divider fitted to the calibration curve, and ten
       reference cycles on transistors started in lock. A single transistor run that meets the drift row
       would need about 1.6 us of loop, because the oscillator still drifts after start-up.
     - The loop bench prints ``cpu_minutes`` (10.7 to 13.5 at the three corners) with a 60 minute
       time-out, and ``.ci/run`` prints CI's CPU total.
   * - DR18
     - Calibration sets the pump from the average Kvco between 0.55 and 1.05 V, while a lock point at a
       band edge sees a local slope up to 30% lower, which takes the bandwidth to about 1.2 MHz.
     - medium
     - The model prints bandwidth and phase margin at vctrl 0.40, 0.80 and 1.20 V of the lock band.
     - The model bench prints both rows at the three points. The local gain at 0.40 and 1.20 V is 0.56 to
       0.65 of the calibration average, so the bandwidth there is 0.95 to 1.08 MHz (pending
       ``sigtide:spec:bandwidth``).
   * - DR19
     - The divider testbench finds no operating point at ss_cold, so the retimer's setup and hold are
       unknown there.
     - medium
     - The divider testbench starts from held clock and flop states, and the first cell and retimer
       were widened where ss_cold missed an edge.
     - Rows ``retime_setup``, ``retime_hold`` and ``retime_clear_before`` at -40 and 125 C and 1.71 and
       1.89 V at every corner (``benches/retime_tb.sp``).
   * - DR20
     - The swing is the voltage limit (0.54 V at ss_hot to 0.76 V at ff_cold) and vreg cannot rise above
       about 1.47 V. A current-limited tank spreads the swing about 1.7 to 1, and an amplitude loop's
       single target must sit under the ss_hot limit, so no swing option alone meets the Kvco row.
     - high
     - As DR11. An amplitude loop's settled state gave 25 to 41% Kvco deviation, because a near-sinusoidal
       gate spends less of the cycle at its extremes than the clipped one of the voltage-limited tank.
       A wider tail (2000 um) brought the low bands at ss_hot to 28% at most in the block testbench.
     - Oscillator bench, row ``kvco_flatness``: 21.0, 25.9 and 17.5% at tt, ss_hot and ff_cold (worst
       band), met.
   * - DR21
     - At 320 MHz per volt of swing, whatever holds the swing is a frequency input: a tail reference's
       thermal noise is worth 1 to 2.5 ps rms, a plain PMOS output moves the swing 10 to 20 MHz per volt
       of avdd, and temperature moves it about 40 MHz at fixed vctrl.
     - high
     - The swing is held by vreg, so its source is the LDO. Swing-to-frequency stays at -107 to
       -219 MHz/V over the corners and crossings, and the frequency at fixed vctrl moves about 40 MHz
       from -40 to 125 C.
     - The supply runs (core path through the LDO), and the oscillator bench's drift and row
       ``vco_band_margin`` (pending).
   * - DR22
     - At 30 MHz/V of pushing and 24.8 dB of rejection the core alone gives 1.73 MHz per volt of avdd at
       ss_hot against 0.7, before the well junction and the bank drivers.
     - high
     - Every path from avdd to frequency is summed and held to 0.7 MHz per volt of avdd to 1 MHz.
     - Supply bench, row ``supply_worst`` (pending).
   * - DR23
     - Kvco is lowest at the window's centre, so a spread near a band edge sees 1.30 to 1.35 times the
       average gain at ff_cold, and the MASH term reaches 2.04 ps.
     - medium
     - The pump is trimmed for the gain where the spread sits, or the trim target is lowered to centre
       the expected gain range.
     - The sequencer trims for the slope of the tap half (0.55 to 0.80 V or 0.80 to 1.05 V) that holds
       the spread centre, and the model bench uses the same rule. It prints bandwidth, phase margin and
       the MASH term at both ends of the spread in the lock band (``bandwidth_spread_top_mhz``,
       ``rj_mash_spread_top_ps`` and the bottom's).
   * - DR24
     - The plan's CPU table summed to 183 core-minutes before the drawn blocks, and a 1 ns phase error
       needs about 1.9 us of loop.
     - medium
     - A phase error of about 0.3 ns, the run read at the first windows that the rows allow, faults on
       short benches, every configuration counted.
     - Every long bench prints its CPU minutes and ``.ci/run`` prints the total.
   * - DR25
     - signoff starts ngspice with the kit's settings (ngbehavior=hsa, ng_nomodcheck) and the other runs
       did not, so ``make loop`` at tt gave 16.88 mW and a preset of 0.732 V against 16.2 mW and 0.663 V
       from the same decks under signoff.
     - medium
     - A ``.spiceinit`` at the project root holds the same settings, and the Makefile and the loop script
       point ngspice at it.
     - ``make loop`` and ``signoff sim signoff/sigtide.toml loop --corner tt`` printed the same figures
       on the same commit (only the CPU time differed).
   * - F1
     - A 19-point sweep of the lock band with the model bench's reading function shows the gain falling
       to about 55 MHz/V at 0.40 and 1.20 V at tt and ss_hot and turning negative above 1.1 V at ff_cold,
       while the oscillator bench on the same circuit reads 17.5 to 26% deviation with no falling
       segment. vbias holds the charge of every vctrl step and climbs about 4 mV a step, which the
       oscillator bench corrects and the sweep does not.
     - medium
     - None yet (note on long tuning sweeps). The model's band-edge gains and bandwidths are suspect
       until the sweep places its readings as the oscillator bench does.
     - Model bench at 0.40 and 1.20 V against the oscillator bench (pending ``model_kvco_sweep``).
   * - F2
     - In calibration mode the pump's transmission gate fed the loop filter from the selected tap, so
       vreg swung +290 and -347 mV at each tap change at tt.
     - high
     - In calibration the pump's replica buffer follows the tap and drives the filter, so the taps see
       gates only. vreg still moves about 20 to 27 mV for about 20 ns, and the settling to the low and
       high taps takes 0.7 to 1.8 us against 0.5 us.
     - ``benches/cal_tap_tb.sp`` at tt, ss_hot and ff_cold (pending ``cal_settling``).
   * - F3
     - The loop bench's preset row compares the calibration curve with a settling run that uses that same
       curve, so it cannot see the oscillator's drift after the calibration read. The run in lock puts
       the transistor oscillator 21 to 27 mV of vctrl away at tt and ss_hot and 68 mV at ff_cold.
     - medium
     - None yet. The drift comes from the tail-mirror gate's start-up kick recovering through its filter.
     - ``loop.lock_preset_error_mv`` printed by the run in lock (pending ``loop_preset_drift``).
   * - F4
     - The kit's p+/n-well diode on the tank, tried to cancel the pushing from vreg, stalled 4 of 11 short
       transients past 10 minutes.
     - medium
     - The junction was not kept. A fixed capacitance stands in where such a junction is needed.
     - Attempt 2 in the note on how the oscillator swing is held.
   * - F5
     - The supply runs' product of .ac transfers and sensitivities disagrees with its direct 50 MHz run
       at ss_hot (0.04 against 3.2 MHz/V), because the .ac at the DC point does not hold the oscillating
       load near the LDO's crossover.
     - medium
     - The direct run is printed beside the product. The 100 kHz to 1 MHz figures, which set the row,
       come from the product alone.
     - Supply runs (note on the supply-to-frequency bench).
   * - F6
     - In the spur bench's ten mismatch samples at tt, vreg spans 1.24 to 1.76 V, so vref moves about 15%
       with device mismatch, which moves the taps, the window centre and every vref/R current with it.
     - high
     - None yet. The bandgap's offset has not been analysed.
     - The spur bench's mismatch samples print vreg (pending ``vref_mismatch``).
   * - DR26
     - Calibrated at -40 C and warmed to 125 C with the spread on, the model took vctrl to 1.71 to
       1.89 V and lost lock, because each band drifted 33 to 40 MHz at fixed vctrl against the 3 MHz of
       band placement. The swing had been blamed (DR21), but the drift is the tank's capacitance at fixed
       swing and gate bias (about -56 MHz in band 7 at tt), partly offset by vbias and the falling swing.
     - high
     - ``sigtide_tcomp``, a varactor pair on the tank with its channel on vtc, a PTAT voltage from
       ``sigtide_bias`` with a 2-bit slope code per band (note on the compensation pair sizing, note on
       vtc).
     - The oscillator bench prints the drift from -40 to 125 C at 0.80 V in every band that reaches 2.75
       to 2.85 GHz at each corner, and ``vco_band_margin`` takes the worst. The logic bench's case
       ``cold_then_hot`` and the model bench's DR2 case run on the fits of that bench.
   * - DR27
     - The built filter (27 kOhm, 18 pF, about 1.6 pF at vctrl, 135 uA) stepped vctrl about 45 mV each
       reference cycle at tt. Spread tracking read over each cycle was 14 to 20% against 10%, and the MASH
       term 1.8 to 2.5 ps of a random-jitter miss.
     - high
     - 22 kOhm, 150 pF and 3.2 pF of MIM (3.7 to 4.4 pF at vctrl), Icp = 110 uA x (40 + code) / 52 (note
       on the loop filter for the modulator).
     - Model bench rows ``random_jitter`` (1.77, 1.85 and 1.95 ps at tt, ss_hot and ff_cold) and
       ``spread_tracking`` (6.0, 4.9 and 7.7%), and the printed kick at every operating point (0.89, 0.69
       and 1.13 MHz at the highest-gain point), schematic with the drawn cells extracted, full sign-off run
       on commit 65e2b50.
   * - DR28
     - With the measured avdd-to-frequency transfers a narrower loop rejects less ripple near 0.5 to
       3 MHz, so the ripple row rises from 3.17 ps at tt and 5.96 ps at ss_hot.
     - high
     - None in this change. The supply path must come down (the LDO's own rejection row, vreg decoupling
       or the core's pushing).
     - Model bench row ``ripple_jitter``: 5.11, 11.39 and 3.71 ps at tt, ss_hot and ff_cold with the new
       filter and the compensation pair (pending ``sigtide:spec:ripple_jitter``).
   * - DR29
     - ``pytest.approx`` with ``rel`` alone keeps an absolute tolerance of 1e-12, so checks on noise
       densities and on times in seconds passed whatever the value. A halved MASH density, a doubled MASH
       or folding term, or folding dropped from the total passed every test of the loop, budget and model.
     - medium
     - Tolerances in natural units or with ``abs=0``, a test of ``loop_terms`` with non-zero MASH, folding
       and pump densities against an independent integration, and interior points of the two-ellipse
       period against a time-domain integration of the tank.
     - ``tests/test_budget.py``, ``tests/test_loop.py`` and ``tests/test_oscillator_fit.py``. Each planted
       error named in the commits that added them (halved MASH density, doubled MASH or folding term,
       folding dropped, doubled or halved varactor step, vctrl of the wrong sign and others) was run on a
       copy and made the new tests fail.
   * - DR30
     - The committed lock plot showed vctrl near 0.94 V while the tt settling run of the same commit
       locked at 0.64 V.
     - low
     - Plots are drawn by ``make datasheet`` from the current runs, and the lock plot is refused if its
       settled vctrl differs by more than 5 mV from the loop bench's printed ``locked_vctrl_v``.
     - ``tests/test_datasheet.py`` reads the printed ``locked_vctrl_v`` and the settled vctrl from records
       of known value, and garbled, missing or doubled records fail. The refusal itself is not tested on a
       run 10 mV off.
   * - DR31
     - At nominal R and C the filter met its budgets, but R and C move together over the corners (RC 0.76
       to 1.27 times) and the trim cannot see it, so the margin fell at ss_hot and the kick rose at ff_cold.
       The first loop's gain ratio of 1.9 could meet the kick and MASH budgets at no filter.
     - high
     - The filter is set with each corner's measured R, C1 and C2, Kvco is counted over 8192 reference
       cycles and the pump trim resolution is at most 2.5%. The gain ratio still spans 1.65 to 1.95 at each
       corner against 1.4, because the oscillator's gain at 0.40 and 1.20 V is 0.55 to 0.70 of its peak and
       acceptance lets the loop reach both, so the bandwidth misses its floor there (C1 below).
     - Model bench: gain ratio, bandwidth, phase margin, MASH term and kick at every operating point with
       the corner's measured R, C1 and C2 (phase margin 57.6, 52.4 and 62.3 deg, bandwidth 0.91, 0.88 and
       0.95 MHz at the lowest, pending ``sigtide:spec:bandwidth``).
   * - DR32
     - At ss_hot at the lowest-gain point the error transfer is already near 1 from 0.7 to 0.9 MHz, where
       the measured transfer is 2.1 to 2.3 MHz per volt of avdd, so a cut that starts at 1 MHz leaves the
       ripple row missed.
     - high
     - None in this change. The oscillator line of the ripple budget must hold from 100 kHz to 5 MHz at
       every corner.
     - ``supply_worst`` and ``ripple_jitter`` at every corner (pending).
   * - DR33
     - Band 7 drifts 29.7 to 32.8 MHz over the corners and band 8 up to 40 MHz, so one PTAT slope sized for
       the middle leaves 3.5 to 5 MHz, and a pair sized for another core leaves more.
     - high
     - The pair was sized on the oscillator as built, in every band that holds the spread at every
       corner, and vtc's slope has a 2-bit code (0.85, 1.00, 1.15 and 1.30 times) that the sequencer takes
       from VTC_TABLE for the calibrated band. Two pairs were run before the third was drawn (note on the
       compensation pair sizing).
     - Oscillator bench: drift per band and ``vco_band_margin`` at every corner. On the runs that made
       the committed fits (commit 9723705, pairs and bank extracted) the drift is -0.15 to -0.60 MHz at tt,
       -1.39 to +2.27 MHz at ss_hot and +1.66 to +1.94 MHz at ff_cold, and the margin 8.72, 2.31 and
       9.97 MHz. The logic bench's cases ``vtc_table``, ``hot_code_change``, ``cold_then_hot`` and
       ``cold_then_hot_budget``.
   * - DR34
     - An undrawn pair would move the bands about 0.43 MHz for each femtofarad a side, and each 1% of
       capacitance at its gate node would take about 2% of the compensation.
     - medium
     - ``sigtide_tcomp`` is drawn with the varactor pair's drawing function, with a configuration of kind
       analog holding the locked row, and its layout key in the project's configuration, so the
       oscillator benches simulate it extracted.
     - ``signoff run signoff/sigtide_tcomp.toml`` (DRC, LVS and ``tcomp_q`` on the extracted pair), and the
       oscillator rows with the pair extracted.
   * - DR35
     - The modulator moves the divided edge by up to two oscillator periods, so the largest vctrl step in
       a settling run reads 1.5 to 1.65 times Kvco Icp T0 / C2 and would fail where the budget passes.
     - medium
     - The settling run prints each cycle's vctrl step divided by that cycle's phase error in oscillator
       periods, and the budget holds that figure.
     - Loop bench: the kick per period (median and largest) beside the model's Kvco Icp T0 / C2 of the
       settling run's node. With the compensation pair (loop bench at commit 0a5e873's circuits) it read
       1.04 and 1.11 MHz at tt against 1.06, 0.72 and 0.93 against 0.77 at ss_hot, and 1.31 and 1.46
       against 1.37 at ff_cold, above the 1.2 MHz budget there because that node has no varactor share
       (pending ``loop_kick_ff_cold``).
   * - DR36
     - The first drawn oscillator steps 25 to 38 MHz between bands near 2.8 GHz, and its gain falls to 0.55 to
       0.70 of its peak at 0.40 and 1.20 V. Band placement needs the whole of that range, so the loop gain spans
       1.65 to 1.95 over the operating points, and no filter meets the bandwidth floor with the kick and MASH
       budgets.
     - high
     - Bank unit capacitors 0.7 of the first, the main varactor 1.25 times as strong, the acceptance window the
       tap counts plus RANGE_EXTENSION 64ths of their span (one constant in the sequencer and in
       model/loop.py, which the model bench and the logic bench use), set to 0 from the measured curves, the
       trim's nominal Kvco 105 MHz/V and 83.8 uA at code 12 (note on the finer bank).
     - Model bench at every corner: ``gain_ratio`` (at most 1.35, with the trim step, a count and vref's 3
       sigma carried) and ``bandwidth`` at every operating point, with the window ends and lock points printed.
       ``tests/rtl/tb_sequencer.sv`` and ``tests/test_loop.py`` give the window's ends for known counts.
   * - DR37
     - The kit's device gives each instance a fixed 50 ohm body network, and Magic extracts each finger with its
       own, so the pairs' extracted Q ignores the p-well in deep n-well (about 3.8 kohm per square) under
       fingers 3.55 to 4 um long, tapped on one edge.
     - high
     - Both pairs in short fingers (2.3 and 1.42 um) with taps on both sides. The p-well path is estimated from
       the kit's sheet resistance and the drawn geometry (note on the varactor body).
     - Rows ``varactor_body_q`` and ``tcomp_body_q`` (Q at least 10 from 0.40 to 1.20 V at every corner, the
       estimate set on every finger's body resistors, ``benches/varactor_body.py``). The oscillator decks still
       use the kit's network (pending ``vco_varactor_body``).
   * - DR38
     - The bank's four switch taps have no contact to metal, so the switch bodies reach avss only through the
       substrate, which LVS cannot see.
     - medium
     - Each tap is contacted and tied to the drivers' avss rail in met1 and met2.
     - ``tests/test_capbank_trace.py`` traces every substrate tap of the drawn bank to avss in metal, and
       ``signoff run signoff/sigtide_capbank.toml`` on the extraction.
   * - DR39
     - The bandgap's level-shift resistors turn the core mirror's current error into offset, so vref spreads
       about 13% with the kit's mismatch.
     - high
     - Not built yet.
     - Pending ``vref_mismatch``.
   * - DR40
     - At ss_hot supply ripple reaches the oscillator through the LDO's core path and the pump in anti-phase.
     - high
     - Not built yet.
     - Pending ``sigtide:spec:ripple_jitter`` and ``sigtide:spec:supply_worst``.
   * - DR41
     - A native follower LDO has no gate headroom at a 1.71 V supply.
     - high
     - Not built yet.
     - Pending ``ldo_pass_headroom``.
   * - DR42
     - Icp is vref across a resistor and the trim sees only Kvco, so vref's spread is in the loop gain.
     - medium
     - The gain ratio carries vref's 3 sigma of 3%, with the trim's half step and one count.
     - Model bench ``gain_ratio`` with each carried factor printed beside it. The vref rows over samples come
       with the bandgap's redesign (pending ``vref_mismatch``).
   * - DR43
     - With the finer bank the best centring leaves about 60 MHz of coverage on each side, and a fixed MIM
       centred on tt would leave ff_cold's lowest band above 2.75 GHz by 23 MHz.
     - low
     - The fixed MIM set on extracted runs to centre the bands between ss_hot and ff_cold (19.0 um).
     - ``range_low`` and ``range_high`` at every corner: 61 MHz below 2.75 GHz at ff_cold and 74 MHz above
       2.85 GHz at ss_hot (oscillator bench, circuits of 7e98399).
   * - C1
     - With a gain that falls toward 0.40 and 1.20 V, the trim from one tap half sets Icp for that half's
       mean slope, and a loop that acceptance lets sit at a window end runs at a gain 1.66 times that of one
       near the middle. At ss_hot's RC the phase margin then falls to 49.6 deg and at ff_cold the kick
       reaches 1.35 MHz. Three taps cannot see a curve that is symmetric about 0.80 V.
     - high
     - Not fixed. The model bench finds the gain ratio 1.65 to 1.95 at each corner. The margin and kick
       hold on the built filter, and the bandwidth floor fails at the window ends instead. Ending the reach
       near 0.50 and 1.10 V would meet it but leave the bands too short for the placement budget. A finer
       bank that allows the shorter reach is the fix.
     - Model bench, every operating point (pending ``sigtide:spec:bandwidth`` and ``gain_ratio``); logic
       bench cases ``half_low`` and ``half_high`` for the half chosen.
   * - C2
     - With 150 pF in C1 the calibration taps settle with about 3.3 us (4.1 us at RC 1.27 times), so vctrl
       is 15 to 24 mV short when the sequencer's 2.56 us wait ends.
     - medium
     - The residue decays with R C1 during the 8192-cycle count, so it averages to about 1 mV over it.
       The 0.5 us settling budget stays missed.
     - ``benches/pfd_cp_tb.sp`` prints the error at the end of the sequencer's wait (pending
       ``cal_settling``).
   * - C3
     - The slope code was set after the Kvco counts. At 125 C a change from code 1 to 2 moves vtc 67 mV and
       the band 3.4 MHz off the counted line, and vtc settles with about 23 us.
     - medium
     - The code follows the counted band's VTC_TABLE entry from the compare on, with an 8192-cycle wait
       after each change, and stays fixed through the Kvco counts and the loop.
     - Logic bench case ``hot_code_change`` (0.8 counts off, 16.9 counts off against a margin of 13 with
       ``tests/faults/vtc_code_after_counts.patch`` applied to a copy).
   * - C4
     - Four codes about 5 MHz apart leave up to 2.5 MHz, and a band table cannot see the corner spread
       within one band.
     - medium
     - The pair and the table were sized on the measured drift with both effects in, and the worst
       residual is printed by band and corner.
     - Oscillator bench: drift per band and ``vco_band_margin`` at every corner.
   * - C5
     - The pair's capacitance moves with the swing too, about -28 to -39 MHz per volt of swing at ss_hot
       with vtc high, which adds to the core's pushing from vreg.
     - medium
     - Not separated. The pair is on the tank in the supply runs' oscillator, so its share is inside
       the measured core path.
     - Supply bench at every corner (pending ``sigtide:spec:supply_worst``).
   * - C6
     - The pair's even-harmonic channel charge flows into vtc, and without capacitance at vtc it would
       move vtc by hundreds of millivolts at twice the oscillator frequency.
     - medium
     - vtc leaves ``sigtide_bias`` on a 12.8 pF MIM, which holds the harmonic to about 1/60, and every
       oscillator run takes vtc from the bias's own output.
     - Oscillator bench with vtc from ``sigtide_bias``; the bias comment gives the estimate. No bench
       prints vtc's content at twice the oscillator frequency.
   * - C7
     - R C1 puts the filter's slow pole near 63 kHz, so a settling run that starts 5 mV off on C1 needs
       5.5 us to come within 5 ps, which does not fit the loop bench's CPU share.
     - medium
     - The settling run starts within 1.7 mV of its settled level, from the calibration-path preset.
     - Loop bench at every corner: drift windows 0.09 to 0.51 mV and 9.8 to 12.7 CPU minutes on the
       filter's runs.
   * - C8
     - vbias now biases both pairs, so its frequency gain rises by about half and with it its share of
       the ripple table.
     - low
     - Carried in the measured supply paths, since the supply runs move vbias with the pair on the tank.
     - Supply bench.
   * - C9
     - A PTAT current into a resistor alone gives 4.5 mV/K times the absolute temperature, so vtc cannot
       reach 0.40 V at -40 C without a level subtracted.
     - low
     - vtc is a level from vref plus a current that crosses zero near 27 C, so every code pivots there.
     - vtc bench at every corner and code, and ``vtc_filter``. Under the kit's mismatch vref moves vtc out
       of range at code 3 in 17 of 20 samples (pending ``vtc_mismatch``).
   * - C10
     - The pair's extracted Q (at least 21) is above its schematic's (12.4 at ff_cold), so the two
       netlists differ.
     - low
     - Traced (note on the varactor body): on the first drawing at ff_cold the schematic's 13.9 becomes 20.5
       with the extraction's lossless wiring capacitance and 25.2 with one kit body network per finger, which is
       the extracted figure. Neither netlist carried the p-well path, which DR37 now adds.
     - ``tcomp_q`` on the extracted pair and ``tcomp_body_q`` with the p-well path.
   * - C11
     - The logic's ports still had a 4-bit pump trim and no slope code.
     - low
     - icp_trim[4:0] with reset code 12 and vtc_trim[1:0], in the ports, STATUS and VTC_TABLE.
     - ``tests/rtl/tb_registers.sv`` reads the reset values.
   * - C12
     - Drift at both temperature ends in every band and code would cost about 20 core-minutes.
     - low
     - The bench measures only the bands that reach 2.75 to 2.85 GHz at 0.80 V, each at its table code.
     - The oscillator bench's CPU minutes and the total that ``.ci/run`` prints.
