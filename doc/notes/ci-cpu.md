# CI CPU

## With the finer bank and merged fingers

The redrawn varactor pairs have 180 extracted fingers against 78, and on the first extracted runs they made the oscillator bench take 25 to 31 CPU minutes a corner. The benches now simulate fingers with the same terminals, model and size as one instance with m set to their count, which is the same circuit (note on the finer bank). In `signoff run signoff/sigtide.toml` on the circuits of 7e98399 (one run on this machine, before the clean-clone CI run) the benches took:

| bench | tt | ss_hot | ff_cold | total |
|---|---|---|---|---|
| vco | 12.6 | 11.7 | 14.3 | 38.6 |
| loop | 7.7 | 7.2 | 8.7 | 23.6 |
| model, with the supply runs | 6.3 | 6.0 | 6.6 | 18.9 |
| spur, nominal | 0.9 | 0.9 | 1.0 | 2.9 |
| spur, ten mismatch samples at tt | 10.2 | | | 10.2 |

The README gives the total of the clean-clone CI run.

## With the compensation pair

The clean-clone run of `.ci/run` on commit 0a5e873 took 229.5 core-minutes against the 180 that CI allows, where the run on dd2bfe9 took 178.0. Each bench prints its own CPU, and the figures below are from that run's folders (build/signoff/sigtide/spec/BENCH/CORNER/command.log).

| bench | tt | ss_hot | ff_cold | total |
|---|---|---|---|---|
| vco | 21.6 | 19.5 | 24.5 | 65.6 |
| loop | 15.7 | 14.2 | 16.4 | 46.4 |
| model | 10.5 | 10.4 | 10.9 | 31.8 |
| spur, nominal | 2.2 | 2.0 | 2.2 | 6.4 |
| spur, ten mismatch samples at tt | 18.9 | | | 18.9 |
| supply | 5.0 | 4.3 | 4.1 | 13.4 |
| logic (no corner) | 9.2 | | | 9.2 |
| flow (no corner) | 16.3 | | | 16.3 |

These add up to 208 minutes. The faults (436 s of wall time, most of it the spur bench again at three corners), the build, the tests and the short benches make up the rest.

- The oscillator bench grew by about 8 minutes a corner. The compensation pair's 32 extracted fingers slow every band run, and each band that holds the spread adds two drift runs of 102.5 ns. A read fitted to the recovery from 62.5 ns runs saved about 1.6 minutes a corner but found no settled value in band 3 at ff_cold, so it was not taken.
- The loop bench grew by about 3 minutes a corner, and the model bench by about 2.5, with the pair on the tank and the wider set of operating points.
- The flow grew from 12.0 to 16.3 minutes with the 5-bit trim and the slope-code table.
- The C2 fault is judged by the filter bench's filter_pole row in about a second a corner. Judged by the model bench's phase margin it would cost about 30 more minutes.

No cut has been made yet. The oscillator bench's 16 band runs take 13 to 15 minutes a corner by themselves, and their 40 ns start is about 30% of each, so that is the first place to look, with a run that shows the same figures.
