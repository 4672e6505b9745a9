# Logic: 5-bit pump trim, 8192-cycle Kvco counts and the vtc slope trim

The loop gain ratio over every operating point and corner must stay within 1.4, and the logic carries three of the measures that bring it there: a finer pump trim, longer Kvco counts, and a per-band slope trim for the temperature compensation. The model and the logic bench follow the same laws.

## Design

The pump trim is icp_trim[4:0], with Icp = 83.8 uA x (40 + icp_trim) / 52. The reset code is 12 (83.8 uA), and one code is 1.4 to 2.5% of the current, so no step exceeds 2.5%. The trim reaches 0.77 to 1.37 times the reset current. With the stronger main varactor the nominal Kvco is 105 MHz/V, and 83.8 uA at 105 MHz/V keeps the loop product of 110 uA at 80 MHz/V that the filter is set for.

Kvco is counted at the 0.55, 0.80 and 1.05 V taps over 8192 reference cycles, so one count is 0.34 MHz and the outer taps are about 154 counts apart at 105 MHz/V. The divided-cycle counter stays 12 bits wide. A Kvco window is four 2048-cycle windows back to back, summed in 14 bits, and every part must count, so a dead oscillator still ends in cause 1 although 8192 counts wrap to zero in 12 bits. The band search keeps its 256 and 2048-cycle windows. Every ratio in the sequencer is now in units of 2^-13, so the target of a fraction f is the concatenation of 27 and f[23:11], and a 2048-cycle count is scaled by four before the compare.

The trim is taken from the tap half that holds the lock point. The lock point is above 0.80 V when the target's count exceeds the 0.80 V count. With that half's count difference d, the slope over 0.5 V is 2d, and the code is the nearest to 52 x 153.6 / (2d) - 40, clipped to 0 to 31. 153.6 counts is 105 MHz/V over 0.5 V and 8192 cycles, so Icp times the half's Kvco matches 83.8 uA at 105 MHz/V. The sequencer counts the code up while 15974 >= 2d (79 + 2 n), in 31 steps. The nominal is kept in sigtide_calibration_pkg as the fraction 105 x 4096 / 2800, so that TRIM_LIMIT and the KVCO_LIMITS reset values are exact integer quotients of it.

| constant | value | where |
|---|---|---|
| Icp law | 83.8 uA x (40 + code) / 52 | sigtide_model_pfd_cp.sv, the pump |
| reset code | 12 | sigtide_sequencer.sv |
| nominal Kvco for the trim | 105 MHz/V, 153.6 counts over 0.5 V and 8192 cycles | TRIM_LIMIT = 15974, 104 x 153.6 rounded down |
| Kvco window | 8192 reference cycles, 4 x 2048 | sigtide_sequencer.sv |
| KVCO_LIMITS reset | 113 to 199 counts over 0.55 to 1.05 V | 153.6 x 52/71 rounded up and x 52/40 rounded down |
| range extension | 0 (64ths of the tap span a side, rounded down) | RANGE_EXTENSION in sigtide_calibration_pkg |
| DRIFT_MARGIN reset | 13 counts (4.4 MHz) | 3 MHz of drift and 1.4 MHz of count error |
| VTC_TABLE reset | 0xAAAA9555: code 1 in bands 0 to 6, 2 in 7 to 15 | the measured table of the compensation pair sizing (settled reads) |
| VTC_WAIT | 8192 reference cycles | sigtide_sequencer.sv, 3.5 time constants of vtc's filter |

vtc_trim[1:0] sets the slope of vtc. VTC_TABLE (0x2C) holds two bits a band, band n in bits 2n+1:2n. vtc is a PTAT voltage whose slope pivots at 27 C, so every code gives 0.596 V there, and at 125 C codes 0 to 3 give 0.990 to 1.191 V. The compensation pair moves the oscillator about 50 MHz/V, so at 125 C one code step moves it about 3.4 MHz and codes 0 to 3 span 8.9 MHz. The code must therefore be the band's own while that band is counted, or the lock point leaves the counted one.

The sequencer sets vtc_trim from the table at the start of every count window of the compare and of the Kvco counts, for the band that window counts, and it is never changed during a window. After a change, the next window starts no sooner than VTC_WAIT = 8192 reference cycles later. vtc's output filter has its pole near 7 kHz (23 us), so 82 us is 3.5 time constants and leaves 3% of the step, which is 0.25 MHz for the widest step and under one count of 0.342 MHz. The wait runs beside the settle wait of the window, so it adds nothing when the code holds. The binary search keeps the code in force before it. The chosen band's code is thus in force through its tap counts, the acceptance and the closed loop. While running, vtc_trim follows the entry of the running band, so a write to the table takes effect at once. STATUS reads icp_trim in bits 24:20 and vtc_trim in bits 26:25. TAP_COUNTS and MID_COUNT hold 14-bit counts.

With the measured table and vtc_trim at its reset code 1, a lock in bands 7 to 15 takes one wait. The runs below were made with an earlier table (0xFFEAA555, from drift read 40 ns after start-up), under which a lock in bands 6 to 10 took one wait. A compare that spans a table boundary takes up to three, one at each code change in the compare and one back to the chosen band's code for the Kvco counts. Each wait makes the calibration 7,936 reference cycles longer, so lock_tt is now done after 59,596 cycles (596 us).

The spread centre (0xFFFFFF less 800 steps) and bottom are made by one module, sigtide_spread_centre, which the profile and the sequencer both use, so the logic's band target and the triangle cannot part.

The model's oscillator takes each band's drift from the fit where the file has osc_drift_hz_per_c_0 to osc_drift_hz_per_c_15, and the single osc_drift_hz_per_c otherwise. model/oscillator_fit.py writes them from lines of the form `# drift band N -40 to 125 C X Hz` under the header of the oscillator bench's curves.txt, one for each band, which model/oscillator.py writes for every band its drift run measured. A band it did not measure takes the nearest measured band's drift. Each band's fitted drift is taken at the band's code in the measured table, and the model adds the frequency of the difference from that code:

f = f_fit + S_vtc (vtc(code, T) - vtc(table code, T)), with vtc(code, T) = 0.596 V + r(code) x 4.55 mV/K x (T - 27 C)

with S_vtc = 50 MHz/V and r = 0.85, 1.00, 1.15 and 1.30 for codes 0 to 3, from the compensation pair sizing runs at tt with the schematic bias and the extracted pair. The code's ratio passes a first-order filter of 23 us, so a change during a count shows in it. The filter acts on the ratio rather than on vtc, because the temperature cases warm the model about 10^5 times faster than the part can, and at a fixed temperature the two are the same. The model holds the table of the fits as its own constant, so a case that writes another table to VTC_TABLE runs its bands off their fitted code.

The model also keeps the tank frequency of the two-ellipse period until the band or vctrl moves. lock_ff_cold gives the same log with it and takes 21.6 s of CPU against 25.4 s without.

## Runs

`signoff sim signoff/sigtide.toml logic --corner tt --out build/signoff/logic` on commit 238e7e1, model with the committed fits:

| case | checks | failed | figures |
|---|---|---|---|
| registers | 76 | 0 | STATUS reset 0x02C80000 (icp_trim 12, vtc_trim 1, band 8), VTC_TABLE 0xFFEAA555 |
| lock_tt | 12 | 0 | band 6, code 12, vtc_trim 2, counts 8076 8137 8196, done after 59,596 cycles |
| lock_ss_hot | 12 | 0 | band 10, code 8, vtc_trim 2 |
| lock_ff_cold | 12 | 0 | band 2, code 13, vtc_trim 1 |
| spread_tt | 13 | 0 | band 6, code 12 |
| midway_tt, midway_ss_hot, midway_ff_cold | 14 each | 0 | centre midway between bands 6/7, 9/10 and 2/3 |
| half_low | 16 | 0 | lock at 0.664 V, code 9 from the lower half (the upper gives 12) |
| half_high | 16 | 0 | lock at 0.945 V, code 12 from the upper half (the lower gives 9) |
| trim_low_end | 13 | 0 | varactor span x 1.8, rule -12.6, code 0 |
| trim_high_end | 13 | 0 | varactor span x 0.6, rule 42.2, code 31 |
| vtc_table | 13 | 0 | band 6 takes code 2 from 0xE4E4E4E4 after three waits, then 1 from 0x1B1B1B1B written in lock, lock held |
| hot_code_change | 14 | 0 | band 7 at 125 C, code 3 set before the Kvco counts and 0.009 MHz off settled there, lock point 0.8 counts off the counted line |
| cold_then_hot | 15 | 5 | the tt fit's single drift, -40 MHz: vctrl 0.703 to 1.80 V |
| cold_then_hot_budget | 15 | 0 | -3 MHz in every band: vctrl 0.826 to 1.058 V while warming |
| cold_then_hot_uncompensated | 15 | 5, expected | -40 MHz in every band: vctrl 0.703 to 1.80 V |
| dead_oscillator, no_band, loss_of_lock | 5, 5, 19 | 0 | |

The bench reports 5 failures in 20 cases and 491 s of CPU. The midway cases shift every band's fixed capacitance in a copy of the fit, since a compensated oscillator cannot be moved half a band by temperature. The trim end cases scale the varactor's span about its middle and open KVCO_LIMITS, and their target sits at a band's 0.80 V frequency, because a band with 0.6 times the Kvco holds little else. A full calibration takes 35,300 reference cycles after enable with 64-cycle bias waits when the code holds, and 43,300 with one slope code wait.

hot_code_change calibrates at 125 C with every entry of VTC_TABLE at code 3, written before enable, while vtc_trim leaves reset at 1. Its checks are that vtc_trim changed before the first Kvco window (2,478 cycles after enable, the Kvco counts start at 17,592), that the model's filtered vtc was within one count of its settled value at every Kvco window, and that the lock point read 30 us after lock lies within DRIFT_MARGIN (13 counts) of the target on the line through the tap counts. tests/faults/vtc_code_after_counts.patch restores the old order, with the code set only as the loop closes. On a copy with it, the case fails 3 of its 14 checks. The tap counts are 19.5 counts below the model, the code changes 34,784 cycles after enable, long after the Kvco counts, and the lock point is 16.9 counts off the counted line. A slope code step from 1 to 2 alone at 125 C (lock_ss_hot) moves the counts by about 10, which the tap count check catches but the drift margin does not, so the case uses code 3.

The change adds 39 s of CPU to the bench, 27 s of which is the new case. model/logic_bench.py took 452 s on commit 2663339 and the run above 491 s, each alone at two jobs on the same machine, and side by side at one job each the two took 480 and 530 s. To pay for the waits, the model's oscillator keeps the two-ellipse tank frequency until the band or vctrl moves, which gives the same logs. The case's lock point is read 30 us after lock rather than after five filter time constants, which the old order still fails by 3.9 counts. The fault is not in the sign-off configuration, because one more run of the case would add another 27 s.

cold_then_hot runs on the fit itself, and it will pass once the fits carry each band's compensated drift. cold_then_hot_budget stands in for that fit with the placement budget's 3 MHz in every band (tests/cases/logic_drift_budget.txt, not a measurement). cold_then_hot_uncompensated feeds the old -40 MHz in every band (tests/cases/logic_drift_uncompensated.txt) and must fail. The bench counts it as a miss only if it passes.

The logic with the wider trim, the table and the 14-bit counts goes through the stock OpenROAD flow (`signoff sim signoff/sigtide.toml flow --corner tt`, on the RTL of commit e8b8adc with vtc_trim added to the ref_clk outputs in flow/sigtide.sdc) with no route violation, a worst setup slack of 0.338 ns at the slow corner and a worst hold slack of 0.088 ns at the fast corner, both with the 5% derate. The design area is 68,060 um^2 after synthesis (63,100 before) and 77,322 um^2 after routing. The run took 16.1 CPU minutes, of which detailed routing took 12.0 (8.4 before) and global routing 1.9.

## Attempts

1. The first trim end case at 0.5 times the varactor span failed with cause 3. A band with half the Kvco spans about 32 MHz, and the fixed fraction at 27.93 sat too near its edge for the drift margin. The case now scales by 0.6 and targets a band's 0.80 V frequency.
2. The model's check that the sixteen band drifts come together first named the present and missing fields through a conditional on two string functions, and vvp crashed in that path. The names are now held in variables.
3. The first table order set vtc_trim in CLOSE, after the tap counts. At 125 C a code step then moved the oscillator 3.4 to 8.9 MHz after the band was accepted and its Kvco counted, so the lock point left the counted one, and vtc's 23 us settling would have run into any window started at once. The code is now set at every compare and Kvco window for the band it counts, with VTC_WAIT after each change.
4. The sequencer testbench allowed codes 28 to 30 for a half of 43.9 counts. With the waits the window phase gave 43 counts, for which the rule gives 31. The check now takes the code from the counted half, which must be 43 or 44.
