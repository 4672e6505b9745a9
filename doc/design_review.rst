Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked from the
requirements and the plan alone. A second reading of the plan and the specification later added three
cases (R1 to R3 below). The first transistor loop was then reviewed, which gave DR11 to DR25, and the
block work that followed found F1 to F6. Each finding keeps its failing case, its severity, the fix taken and the test or run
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
     - The supply bench prints rejection and every path at every corner, and the model bench sweeps the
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
     - The supply bench at ss_hot runs the LDO at 1.69 V with vref 5% high and prints vreg (1.522 V) and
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
     - ``benches/vco_tb.sp`` prints swing-to-frequency and pushing. The supply bench prints each path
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
       the supply bench prints the bank's path (under 0.05 MHz per volt of avdd).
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
     - The supply bench prints the junction's path (under 0.05 MHz per volt of avdd).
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
     - The supply bench (core path through the LDO), and the oscillator bench's drift and row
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
     - The supply bench's product of .ac transfers and sensitivities disagrees with its direct 50 MHz run
       at ss_hot (0.04 against 3.2 MHz/V), because the .ac at the DC point does not hold the oscillating
       load near the LDO's crossover.
     - medium
     - The direct run is printed beside the product. The 100 kHz to 1 MHz figures, which set the row,
       come from the product alone.
     - Supply bench (note on the supply bench).
   * - F6
     - In the spur bench's ten mismatch samples at tt, vreg spans 1.24 to 1.76 V, so vref moves about 15%
       with device mismatch, which moves the taps, the window centre and every vref/R current with it.
     - high
     - None yet. The bandgap's offset has not been analysed.
     - The spur bench's mismatch samples print vreg (pending ``vref_mismatch``).
