# Flow: slow-corner setup

The stock OpenROAD flow routes sigtide_logic with no violation and meets hold at both corners, but the worst setup slack at ss_100C_1v60 with the 5% derate is -7.69 ns. The fast corner has 2.91 ns of setup slack. The final report gives a shortest period of 16.5 ns for ref_clk and 16.2 ns for div_clk, against 10 and 8.547 ns.

Two groups of paths fail:
- In the sequencer, `count` is written at the end of the high-tap window on the same edge that enters ACCEPT, and ACCEPT then forms span, the 19/64 extension, both band edges, their ratios (x 28) and both spread comparisons in one ref_clk cycle. The decision drives `cause`, `slope`, `trim_sum`, `trim_code` and the state. The worst such path, from count_low through the acceptance decision to trim_sum, misses by 6.5 ns.
- On div_clk, synthesis maps the 24-bit adders of the MASH accumulators and the triangle profile as ripple-carry chains of maj3 cells, about 0.7 ns a bit at the slow corner. The worst (residue1 to residue2) misses by 7.7 ns. The modulator's RTL already keeps one adder on each path, so this is a question of adder architecture rather than of logic depth.

We tried two stock alternatives. With the platform's full-adder map (the default), the adders become chains of fa cells and the sequencer path is worse (-19 ns before placement, against -7 ns without the map), so the map is turned off. With SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL, the adders become Han-Carlson prefix trees and the MASH path nearly closes before placement (-0.5 ns), but the sequencer path stays at about -22 ns and global routing stops with DRT-0307, since the kept operator modules' supply pins land on signal nets. The repair after global routing also stopped OpenROAD with DRT-9419, so the flow skips it (SKIP_INCREMENTAL_REPAIR) and repairs setup and hold after the clock tree only.

No fix is in place. The RTL was left as it is, since synthesis proceeds. Closing the slow corner needs the acceptance arithmetic spread over two or three sequencer states (the counts do not change during ACCEPT), and prefix adders for the 24-bit accumulators, either from synthesis or written in the RTL.
