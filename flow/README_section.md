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
| ref_clk outputs (prdata, pready, lock, lol, band, icp_trim, cal_en, cal_sel and the enables) | 3.0 ns max and 0 ns min before ref_clk |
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
