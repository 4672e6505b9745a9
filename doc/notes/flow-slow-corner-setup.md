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
| ACCEPT_EXTEND | 27 | extension (19/64 of span), kvco_ok, the trim slope |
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

The bench is still above the 8 CPU minutes that we aim at, since CI's last clean-clone runs took 161.3 and 146.6 of its 180 core-minutes without it. Cutting the routing iterations is not an option while they are needed to reach zero violations. The next steps are to find what the 1,816 first-pass violations are and to avoid the antenna repair, whose second pass repeats pin access.
