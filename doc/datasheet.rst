Sigtide datasheet
=================

Sigtide is a fractional-N charge-pump PLL delivered as hard IP for SKY130 at 1.8 V. It multiplies a
100 MHz reference by 27.86 to just under 28 and gives 2.786 to 2.8 GHz on a CML output, with an
optional 0.5% down-spread in a 31.25 kHz triangle for a serial-link transmitter. It calibrates its
own band and loop gain at start-up, reports lock and loss of lock, and is programmed over APB.

The oscillator is a complementary cross-coupled LC tank on a regulated 1.45 V rail. It tunes with
large-swing nfet_01v8 inversion varactors in deep n-well, whose gates take 0.94 of the tank swing, so
the cycle-averaged tank capacitance and with it the frequency move linearly with the control voltage
although the varactor's C-V curve is a step. The gate bias follows a replica of the varactor's
threshold, which keeps the tuning window centred on the pump's compliance range over process and
temperature. The tank's capacitance still grows with temperature, so a smaller pair of the same
varactors has its channel on vtc, a PTAT voltage from the bias whose slope the sequencer sets for the
calibrated band, and holds the frequency at fixed control voltage within about 2.3 MHz from -40 to
125 C in every band that holds the spread. A 4-bit MIM bank places 16 bands over the corners. A MASH 1-1-1 modulator drives a
multi-modulus divider of four 2/3 cells (16 to 31), and the divided edge is retimed on the tank.

::

   ref_clk -> PFD -> pump -> loop filter -> vctrl -> VCO (coil, core, varactors, tcomp, 4-bit bank) -> CML -> clk_out_p/n
               ^              ^ icp_trim, cal                ^ vreg from the LDO, vtc from the bias |
               |                                                                        v
            div_clk <- retimer <- MMD 16..31 <- divider buffer <------------------------+
               |                   ^ p[3:0]
               v                   |
     logic on div_clk: MASH 1-1-1, triangle profile, divider control
     logic on ref_clk: sequencer, band search, Kvco measurement, lock detection, registers

Every figure in this datasheet names the run that made it and says whether it comes from the model,
from the schematic or from an extracted layout. The capacitor bank, the varactor pair and the
temperature-compensation pair are drawn and every bench simulates their extracted netlists. The other blocks are simulated on the schematic
with estimated wire loads. Random jitter and phase noise are estimates from .noise results and
simulated sensitivities, since ngspice has no periodic noise analysis.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply avdd and dvdd
     - 1.71 to 1.89 V
   * - supply ripple on avdd
     - 20 mV amplitude, 100 kHz to 50 MHz
   * - junction temperature
     - -40 to 125 C
   * - reference
     - 100 MHz CMOS clock
   * - output
     - 2.786 to 2.8 GHz, CML, 100 fF a side
   * - corners judged
     - tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V, -40 C, low R and C)

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - avdd, avss
     - supply
     - analog supply, 1.8 V
   * - dvdd, dvss
     - supply
     - logic supply, 1.8 V
   * - ref_clk
     - in
     - 100 MHz CMOS reference
   * - clk_out_p, clk_out_n
     - out
     - CML output, 2.786 to 2.8 GHz
   * - rst_n
     - in
     - asynchronous reset, released on ref_clk
   * - psel, penable, pwrite, paddr[5:0], pwdata[31:0]
     - in
     - APB, on ref_clk
   * - prdata[31:0], pready
     - out
     - APB, no wait states
   * - lock
     - out
     - 16 successive windows of 32 reference cycles with exactly 32 divided cycles
   * - lol
     - out
     - sticky loss of lock

Operation
---------

Software writes the configuration and then sets CTRL.enable. The sequencer waits BIAS_WAIT reference
cycles for the bias, turns on the regulator with vctrl held at the 0.80 V calibration tap, waits
SETTLE_WAIT, enables the oscillator and waits BIAS_WAIT again while the swing references settle. The
divider runs at 28 with the modulator off while a binary search over 256-cycle windows and a compare
of the best band and both neighbours over 2048 cycles pick the band closest to the target. The band
is counted over 8192 cycles at the 0.55, 0.80 and 1.05 V taps. Its range is the span of the outer
tap counts, and it is accepted only if both ends of the
spread, moved inward by DRIFT_MARGIN, fall inside that range. icp_trim is set from the slope of the
tap half that holds the lock point, so that Icp times that slope matches 83.8 uA at 105 MHz/V.
From the compare on, vtc_trim holds the entry of VTC_TABLE for the band being counted, and a count
window starts no sooner than 8192 reference cycles after vtc_trim changes, because vtc settles with
a 23 us time constant. The code of the calibrated band is therefore in force through its tap counts
and stays so. The loop is then closed at the centre ratio with the modulator on, and once lock is
declared the triangle starts if CTRL.spread_en is set. A write to VTC_TABLE while locked reaches
vtc_trim at once.

A failed step sets STATUS.cal_fail with a cause code, opens the loop and holds until CTRL.enable is
cleared. A loss of lock sets lol, and with CTRL.auto_cal set the sequencer recalibrates without the
bias waits.

.. list-table::
   :header-rows: 1

   * - cause
     - meaning
   * - 0
     - none
   * - 1
     - dead oscillator: no divided edge within 255 reference cycles, a zero count, or a handshake
       time-out with no divided edge
   * - 2
     - handshake time-out with the divided clock running (127 reference cycles for each phase)
   * - 3
     - no band holds both ends of the spread, after the neighbour was tried
   * - 4
     - Kvco outside KVCO_LIMITS, or a tap half without a positive slope
   * - 5
     - no lock within LOCK_WAIT reference cycles of closing the loop

Registers
---------

32-bit registers at byte addresses, no wait states.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 8 10 10 38

   * - register
     - address
     - field
     - bits
     - reset
     - access
     - meaning
   * - CTRL
     - 0x00
     - enable
     - 0
     - 0
     - RW
     - start the sequence, clear to power down
   * -
     -
     - auto_cal
     - 1
     - 1
     - RW
     - recalibrate after a loss of lock
   * -
     -
     - spread_en
     - 2
     - 0
     - RW
     - down-spread once locked
   * - STATUS
     - 0x04
     - lock
     - 0
     - 0
     - RO
     - lock output
   * -
     -
     - lol
     - 1
     - 0
     - RO, W1C
     - sticky loss of lock, cleared by writing 1
   * -
     -
     - cal_done
     - 2
     - 0
     - RO
     - loop closed and locked
   * -
     -
     - cal_fail
     - 3
     - 0
     - RO
     - calibration failed
   * -
     -
     - cause
     - 7:4
     - 0
     - RO
     - cause code
   * -
     -
     - state
     - 12:8
     - 0
     - RO
     - sequencer state
   * -
     -
     - band
     - 19:16
     - 8
     - RO
     - capacitor bank code, a higher code is a higher frequency
   * -
     -
     - icp_trim
     - 24:20
     - 12
     - RO
     - pump trim, Icp = 83.8 uA x (40 + icp_trim) / 52
   * -
     -
     - vtc_trim
     - 26:25
     - 1
     - RO
     - slope trim of vtc for the calibrated band
   * - FRACTION
     - 0x08
     - fraction
     - 23:0
     - 15602811
     - RW
     - fixed fraction with the spread off (ratio 27.93)
   * - SPREAD_STEP
     - 0x0C
     - step
     - 12:0
     - 1468
     - RW
     - fraction step a divided cycle, 1600 steps a ramp, top at 0xFFFFFF
   * - BIAS_WAIT
     - 0x10
     - cycles
     - 15:0
     - 8192
     - RW
     - bias wait in reference cycles, taken twice at start-up
   * - SETTLE_WAIT
     - 0x14
     - cycles
     - 15:0
     - 256
     - RW
     - wait after each tap or band change
   * - LOCK_WAIT
     - 0x18
     - cycles
     - 15:0
     - 16384
     - RW
     - time-out for lock after the loop closes
   * - DRIFT_MARGIN
     - 0x1C
     - counts
     - 5:0
     - 13
     - RW
     - margin at each spread end in counts of the 8192-cycle window (0.34 MHz a count)
   * - KVCO_LIMITS
     - 0x20
     - min
     - 7:0
     - 113
     - RW
     - lowest 0.55-to-1.05 V count difference over 8192 cycles
   * -
     -
     - max
     - 15:8
     - 199
     - RW
     - highest count difference
   * - TAP_COUNTS
     - 0x24
     - low
     - 13:0
     - 0
     - RO
     - count over 8192 cycles at 0.55 V of the last band counted
   * -
     -
     - high
     - 27:14
     - 0
     - RO
     - count at 1.05 V
   * - MID_COUNT
     - 0x28
     - mid
     - 13:0
     - 0
     - RO
     - count at 0.80 V
   * - VTC_TABLE
     - 0x2C
     - code of band n
     - 2n+1:2n
     - 0xAAAA9555
     - RW
     - vtc slope trim for each band, the measured table: code 1 in bands 0 to 6 and 2 in 7 to 15

Performance
-----------

.. include:: datasheet_rows.rst

The filter is set for the modulator's kick on vctrl (22 kOhm, 150 pF and 3.2 pF of MIM, with Icp =
83.8 uA x (40 + icp_trim) / 52), so random jitter and spread tracking are met at every corner. With
the finer bank the band acceptance window ends at the outer taps, the loop gain ratio is at most 1.34
with the trim step, a count and vref's spread carried, and the bandwidth is at least 1.35 MHz at every
operating point. Supply ripple misses at
tt and ss_hot, where the core's pushing from vreg (about -120 MHz/V) meets the regulator's weakest
rejection and the narrower loop rejects less of it. A part calibrated at -40 C and warmed to 125 C now
keeps vctrl inside 0.70 to 0.94 V in the model, since the compensation pair holds the drift. Each miss
is listed in ``signoff/pending`` with its figures and the attempts so far.

Plots
-----

Each plot is drawn by ``make datasheet`` (doc/datasheet.py) from the run folders of the sign-off run
that the table above names, and its caption names the bench.

.. figure:: plots/tuning.png

   Tuning curves of the 16 bands over the pump's compliance range at the three corners, from the vco
   bench with the bank and varactor pair extracted. The shaded strip is 2.75 to 2.85 GHz.

.. figure:: plots/lock_tt.png

   Settling run of the loop bench at tt: the control voltage and the divider's lag at each reference
   edge, from a preset 0.3 ns off in phase. The oscillator and divider are behavioural, fitted to the
   transistor oscillator's calibration points, and every other block is on transistors.

.. figure:: plots/phase_noise.png

   Phase noise of each source at the output, at the operating point with the most random jitter, from
   the model bench's budget. These are estimates from .noise results and simulated sensitivities.

.. figure:: plots/ripple_jitter.png

   Peak-to-peak jitter for 20 mV of sinusoidal ripple on avdd, worst operating point at each
   frequency, from the model bench fed by the supply-to-frequency transfer of the transistor blocks.

.. figure:: plots/sigtide_capbank.png

   The capacitor bank as drawn by layout/sigtide_capbank.py.

.. figure:: plots/sigtide_varactor.png

   The varactor pair as drawn by layout/sigtide_varactor.py.

.. figure:: plots/sigtide_tcomp.png

   The temperature-compensation pair as drawn by layout/sigtide_tcomp.py.

Drawn blocks
------------

The capacitor bank, the varactor pair and the temperature-compensation pair set the tuning, so they are
drawn and every bench simulates them extracted (capacitance only, by Magic). The coil stays a pi model.
Each drawn block has a configuration of kind analog with its own rows, DRC in the kit's KLayout deck
and Magic's full rules, and LVS by Magic and netgen. The areas are from ``signoff run`` on each
block's configuration at commit 65e2b50, which passed on all three, and the wiring capacitance from the
blocks' layout notes.

.. list-table::
   :header-rows: 1

   * - cell
     - script
     - area
     - wiring capacitance
     - DRC, LVS
   * - sigtide_capbank
     - layout/sigtide_capbank.py
     - 14,971 um2
     - 725 fF
     - no error, match
   * - sigtide_varactor
     - layout/sigtide_varactor.py
     - 6,783 um2
     - 768 fF
     - no error, match
   * - sigtide_tcomp
     - layout/sigtide_tcomp.py
     - 3,753 um2
     - 440 fF
     - no error, match

The drawn cells add about 110 fF across the tank, most of it the bank's wiring and the metal beside
each MIM, so the bank's fixed capacitor was cut from 20.3 to 18.9 um a side to keep the bands where the
schematic placed them. It was then cut to 17.65 um to give up the compensation pair's mean
capacitance. With the finer bank (0.7 of the first unit) and the main varactor 1.25 times as strong it
was set again on extracted oscillator runs, to 19.0 um, which centres the bands between ss_hot and
ff_cold with 61 to 74 MHz of coverage beyond 2.75 and 2.85 GHz. Kvco flatness stays about 1% worse than on the schematic, because the coupling MIM's
bottom plate on the varactor gate takes about 1% of the gate swing.

The compensation pair is drawn by the varactor pair's own drawing function with its channel on vtc
(nfet_01v8, 56.8 um in 40 fingers at 0.5 um, with 35 um coupling MIMs). Both pairs are drawn in short
fingers with p-well taps on both sides, so the p-well path stays near 40 to 74 ohm a side, and rows
varactor_body_q and tcomp_body_q hold their Q with that path on every finger.

Logic implementation
--------------------

sigtide_logic is synthesised for sky130_fd_sc_hd and placed and routed by the kit's stock
OpenROAD flow (flow/run.sh), timed at the library's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) corners with a 5% derate. The kit has no Liberty view at 1.71 V and 125 C, so the slow corner is
taken at the lower supply. The constraints hold ref_clk at 10 ns and div_clk at 8.547 ns (117 MHz),
and p[3:0] stable within 4 ns of div_clk's rising edge, since the MMD samples it late in its cycle.
Only the synchronised crossings carry exceptions. The rows route_violations, setup_slack and
hold_slack in the table above give the flow's result.
