# Model run time

The real-number model runs every oscillator cycle as events in Icarus: two edges from the oscillator's loop, a step of the filter on each rising edge, and the divider's count. A lock case simulates about 536 us, or 1.5 million cycles, so the cost of a cycle sets the run time of the logic bench and of the model bench's spread runs.

## What a cycle cost

Profiles of vvp (perf, and cachegrind from 115 to 130 us of lock_tt, where calibration runs with the oscillator on) showed where the time went:
- A read of a scalar `real` goes through `%load/real`, which calls vpi_get_value, and that does two dynamic casts whose type comparison falls back to strcmp. It costs about 660 host instructions. A read of a word of a `real` array (`%load/ar`) costs about 80.
- A read of any other scalar variable or net (`%load/vec4`, an index from a variable) also takes a dynamic cast, about 600 instructions.
- A task or function call starts a thread, about 2000 instructions. `$realtime`, `$exp`, `$asin` and `$sqrt` are VPI calls of about 1600 to 2200 each.
- During calibration the filter takes its step with the tap on, which was about 60 scalar reads, two exponentials and a square root each cycle.
- The divided-error monitor shifted a 65-entry and a 64-entry array on every divided edge.

The first 130 us of lock_tt took 25.3 G host instructions, about 175 k a cycle while the oscillator ran.

## Changes

Every change keeps the same arithmetic in the same order, so the model gives the same numbers to the last bit:
- The monitor keeps its edge times and moduli in rings with a running sum of the moduli.
- The filter takes the terms that depend on R, C1, C2 and the tap resistance once (C1 + C2, tau, the shares of each node, A and its eigenvalues). The end value of d and of the tap step are taken when an input changes. The step's operands are words of arrays (`node_v`, `c_f`, `a`, `l`, `e`, `u` and the named words of `step`).
- The oscillator takes the per-band terms of the two-ellipse period once (t_max, t_min, a_max and the two capacitance ratios), copies the band's terms into its cycle array when the band moves, and writes the cycle out in its loop with its values as words of that array. period_s is kept for the testbench's expected frequencies.
- The divider waits out the edges between its three events (the 12th, the 15th and the last) with `repeat` instead of testing its count on every edge.

Two more changes were tried and not kept. Keeping the oscillator's own time in fs instead of calling `$realtime` needs a cast to a 64-bit integer for the rounding, which took as many host instructions as the call. Writing the filter's step out in its rising-edge block instead of calling the task showed no gain in paired runs on the shared machine.

## Results

Each pair was run side by side on the shared 8-core machine, so both saw the same load (about 3 to 6). The model before these changes is that of commit 6c2487a.

| run | before | after | ratio |
|---|---|---|---|
| `model/logic_bench.py --jobs 1`, 20 cases, CPU | 573.9 s | 243.0 s | 2.36 |
| lock_tt alone, CPU | 31.6 s | 14.5 s | 2.18 |
| spread and cold-then-hot runs at tt (`spread.run_spread` on model/fits/tt.txt), CPU | 64.4 s | 27.8 s | 2.32 |
| first 130 us of lock_tt, host instructions (cachegrind) | 25.3 G | 9.8 G | 2.58 |

Every case log of the logic bench is the same line for line before and after, CHECK, CALIBRATION, HOT and WARMED lines and the finish time in fs included, and both records of the spread run are the same byte for byte, so every figure of those runs is unchanged.

## What is left

The logic itself now takes about a quarter of the time, most of it in the gates of the prefix adders that the modulator runs at each divided edge, and the rest is mostly the events of each cycle: two oscillator edges and their threads, the filter's step with its `$realtime` and task call, the divider's wait, and the reads of the oscillator's inputs. That gives about 2.3 times, not the three that the CI budget needs from this bench. A larger gain needs a loop that runs a stretch of cycles in one process without an event each, up to the next edge that the divider or the filter needs, and that starts again whenever an input changes. It would have to step the filter and count the divider's edges itself, so the spread testbench's oscillator phase and the dead-oscillator case, which forces the oscillator's clock, would have to read and stop that loop instead of the clock.
