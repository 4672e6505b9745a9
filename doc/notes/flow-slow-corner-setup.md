# Flow: slow-corner setup

The stock OpenROAD flow now routes sigtide_logic with no violation and meets setup and hold at both corners with the 5% derate. The worst setup slack is 0.24 ns at ss_100C_1v60 and the worst hold slack 0.085 ns at ff_n40C_1v95, from `signoff sim signoff/sigtide.toml flow --corner tt` on commit efdceff, which took 12.0 CPU minutes.

## What failed

The first flow run (commit 2925dd7) routed with no violation and met hold at both corners, but the worst setup slack at ss_100C_1v60 with the 5% derate was -7.69 ns. Two groups of paths failed:
- On div_clk, synthesis mapped the 24-bit adders of the MASH accumulators and the triangle profile as ripple-carry chains of maj3 cells, about 0.7 ns a bit at the slow corner. The worst path (residue1 to residue2) missed by 7.7 ns.
- In the sequencer, `count` was written at the end of the high-tap window on the same edge that entered ACCEPT, and ACCEPT then formed span, the 19/64 extension, both band edges, their ratios (x 28), both spread comparisons and the trim product in one ref_clk cycle. The worst path, from count_low to trim_sum, missed by 6.5 ns.

With both fixed, a third path showed up after the clock tree in the next flow run, which was stopped there. The lock detector's second synchroniser stage sat on the falling ref_clk edge, so the Gray-to-binary conversion into div_count had half a cycle, and it missed by 0.48 ns.

## Changes

Adders. Writing a prefix adder in the RTL is not enough, because ABC rewrites the tree back into the smaller ripple chain (seen in a synthesis-only run, residue2 still -10 ns before placement). rtl/sigtide_adder.sv is a Kogge-Stone adder whose prefix levels carry the keep attribute, so ABC has to map each level on its own. The MASH uses three of them, and the profile uses one for its ramp (down is the sum with the inverted step and a carry in) and two for its centre. The centre is now the inverse of 800 steps, which is exact because the top is all ones and 800 steps stay below 2^23.

Sequencer. The acceptance arithmetic is spread over three new states that register their results, since the counts hold still until the decision:

| state | STATUS.state | registers |
|---|---|---|
| ACCEPT_SPAN | 26 | count_high, span, both halves, above_mid |
| ACCEPT_EXTEND | 27 | extension (RANGE_EXTENSION 64ths of span), kvco_ok, the trim slope |
| ACCEPT_EDGES | 28 | both band edges, 135 x slope and 10 x slope |
| ACCEPT | 18 | decision, with the edge ratios and the spread compares |

The new states are added after FAIL, so every value that STATUS.state reported before is unchanged. The decision comes three reference cycles later than before, with the same cause codes, bands and trims. The other wide sums and compares of the sequencer (window count, 28 x count, the compare error and its compare with the best, the search compare, the spread targets and the trim loop) use sigtide_adder too. Before placement they were 0.5 to 5 ns short as well, behind the acceptance path. The ratio of each count is now registered with the count.

Lock detector. The second stage of the Gray synchroniser takes the rising ref_clk edge. A sample taken on a falling edge still reaches div_count on the same rising edge as before, so div_count is unchanged cycle for cycle, and the conversion has a whole cycle. The first stage keeps half a cycle to settle.

The modulator's output and the profile were compared with the old RTL over 400,000 div_clk cycles with random fractions, steps and enables, and the lock detector's outputs over 300,000 ref_clk cycles, with no difference.

Floorplan. The core utilisation is 30% (was 40%), the placement density 0.45 (was 0.60), and detailed placement leaves one free site beside each cell. The design area after synthesis grew from 52,800 to 63,100 um^2 with the kept adders and the new registers.

Global routing. flow/fastroute.tcl replaces the platform's layer settings. It keeps the 0.2 reduction on every layer but takes 0.6 of met1 and 0.4 of met2, so the guides use met3 and met4 (15% and 11% of their capacity, against 3% and 4% before).

## Results

| figure | commit 2925dd7 | commit caca1ef | commit efdceff |
|---|---|---|---|
| route_violations | 0 | 0 | 0 |
| setup slack, slow | -7.69 ns | 0.42 ns | 0.24 ns |
| setup slack, fast | 2.91 ns | 2.91 ns | 2.89 ns |
| hold slack, slow | 0.29 ns | 0.33 ns | 0.27 ns |
| hold slack, fast | 0.098 ns | 0.12 ns | 0.085 ns |
| CPU time of the flow bench | 28.6 min | 13.7 min | 12.0 min |
| of which detailed routing | 21.4 min | 9.8 min | 8.4 min |

Commit caca1ef has the RTL changes and the sparser floorplan, and efdceff adds the global routing layer settings.

On caca1ef the repair after the clock tree found no setup violation and inserted 43 hold buffers.

## Stock alternatives tried

With the platform's full-adder map (the default), the adders became chains of fa cells and the sequencer path was worse (-19 ns before placement, against -7 ns without the map), so the map stays off. With SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL, the adders became Han-Carlson prefix trees and the MASH path nearly closed before placement (-0.5 ns), but the sequencer path stayed at about -22 ns and global routing stopped with DRT-0307, since the kept operator modules' supply pins landed on signal nets. The repair after global routing stopped OpenROAD with DRT-9419, so the flow still skips it (SKIP_INCREMENTAL_REPAIR) and repairs setup and hold after the clock tree only.

## Run time

The flow runs on one thread. At 40% utilisation most of its time went to pin access, which OpenROAD runs once in global routing and again in each detailed routing pass (3.4 to 3.7 min each), and to detailed routing, which began with 3,827 violations and needed a second pass after an antenna repair. With the sparser floorplan and the free site beside each cell, pin access takes 1.2 to 1.3 min, detailed routing starts from 2,827 violations and is clean after six iterations, and no antenna repair is needed, so the second pass is gone. Detailed routing still took 9.8 of the 13.7 minutes (8.1 of them in the six iterations), and global routing 1.7.

With met1 and met2 derated in global routing (efdceff), detailed routing starts from 1,816 violations and is clean after five iterations in 4.6 min. Three antenna diodes are then inserted, and the second pass takes another 2.2 min, most of it pin access. The bench took 12.0 CPU minutes, 8.4 of them in detailed routing and 1.7 in global routing.

The same floorplan without the free site took 2.9 min of pin access in global routing and 3.0 min in each detailed routing pass, and its detailed routing needed an antenna repair and a second pass. It took 22.9 CPU minutes in all, so the free site is what shortens pin access.

### Pin access and antenna repair

CI's run on commit 0a5e873 (same flow and RTL as 6c2487a) took 16.3 CPU minutes. Detailed routing took 705 s of them: 74 s of pin access, five iterations from 2,116 violations (442 s), and a second pass of 155 s, with its own pin access, after three antenna diodes were inserted. Global routing took 108 s, 77 s of it pin access.

We changed three things, each measured with `bash flow/run.sh`:
- Detailed routing takes the access points that pin access in global routing stored (`-no_pin_access`), which saves about 80 s. A diode inserted after detailed routing has no access point, and the router stopped on an assertion in its guide processing when it met one. The antenna passes after detailed routing therefore run in flow/drt_antennas.tcl, where each further pass runs pin access again.
- Global routing takes 0.8 of met1 and 0.5 of met2 (was 0.6 and 0.4). The first detailed routing pass starts from 1,383 violations instead of 2,125 and took 337 s instead of 425 s without pin access. At 0.9 and 0.6 it started from 1,593 and took 461 s.
- The antenna repair after global routing inserts diodes only, with a 35% margin (flow/grt_antennas.tcl). Two of the three nets that failed after detailed routing in the CI run had a layer jump from global routing that the detailed router had not kept.

Antenna violations are still found after detailed routing, one to three nets in every run, so the second pass stays. The failing nets are long nets from a placement buffer to mux and nand inputs, and every one failed the met3 side-area ratio (498 and 583 against 400 on two of them). The check after global routing saw the met3 piece at the failing input still joined to the driver's diffusion, which raises the limit to 2,778, while the detailed route reached the driver only through met4. A ratio margin does not cover this change of topology. With margins of 20%, 35% and 50%, 2, 1 and 1 nets were left.

Pin access takes 75 to 90 s on the same input, and the time goes to the 246 unique cell and orientation pairs, not to the 8,762 instance groups. Allowing vias in pins on met1 only cut it to 72 s but left 5 pins with no access point, so it was not kept.

| run | first pass | second pass | flow CPU | setup, slow | hold, fast |
|---|---|---|---|---|---|
| CI, commit 0a5e873 | 451 s | 155 s | 16.3 min | | |
| utilisation 40%, density 0.55 | 438 s | yes | 17.4 min | 0.131 ns | 0.085 ns |
| met1 and met2 0.9 and 0.6, 20% margin | 461 s | 219 s | 16.0 min | 0.070 ns | 0.099 ns |
| 0.8 and 0.5, 50% margin | 536 s | 190 s | 17.1 min | 0.181 ns | 0.094 ns |
| 0.8 and 0.5, 50% margin, two free sites | 382 s | 186 s | 14.6 min | 0.122 ns | 0.089 ns |
| 0.8 and 0.5, 20% margin | 369 s | 235 s | 14.9 min | 0.174 ns | 0.094 ns |
| 0.8 and 0.5, 35% margin (kept) | 340 s | 196 s | 14.0 min | 0.189 ns | 0.094 ns |

Every run in the table routed with 0 violations and left no antenna violation. The first and second pass columns are the detailed routing times without the first pin access. Note that the CPU time of a stage varied by 10 to 15% between runs on the same input with the load on the machine, and the late routing iterations differ a lot between settings (a stubborn-tile iteration took 173 s in the 50% run), so differences under a minute are not significant.

The bench is still well above the 9 CPU minutes that CI's budget needs. The three full routing iterations cost about 100 s each whatever the violation count, and the antenna pass after detailed routing adds 190 to 235 s, 85 s of it pin access. Cutting iterations or skipping that repair is not an option. Avoiding the second pass needs a repair before detailed routing that does not rely on the driver's diffusion for long nets.
