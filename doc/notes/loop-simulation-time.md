# Loop simulation time

The loop bench must finish in 15 CPU minutes a corner, and its `minutes` in signoff/sigtide.toml is at least three times what it takes, so that a machine 1.8 times slower still passes. The first bench, a 2.5 us transistor loop from a 1 ns phase error, took 23 to 33 CPU minutes a corner in clean-clone sign-off runs, and on a machine with 2.0 GHz Xeon cores it had not finished after its 45 minutes.

## What a step costs

The whole transistor PLL has about 414 MOSFETs. It runs at the 7 ps maximum step (50 steps an oscillator cycle), with about four Newton iterations a step and about 1 ms to load the matrix for each iteration, so device evaluation sets the cost. A 150 ns calibration-mode run at tt took 22,421 accepted and 2,367 rejected steps, 93,729 iterations and 96 s of load time out of 143 s.

- The clean-clone sign-off runs took about 0.64 CPU seconds for each ns of loop time at tt.
- On the shared 8-core machine, under a load of about 8, the same deck took 1.3 to 1.5 CPU seconds a ns (68 s for a 50 ns calibration run, 142 s for 100 ns). CPU time therefore doubles when the machine is full, and every figure below says which it was.
- Driving p[3:0] from fixed levels instead of the co-simulated RTL changed a 20 ns run from 36.3 to 37.3 s, so d_cosim adds nothing measurable.
- Looser tolerances saved less than 10% in earlier runs, and device bypass made the run 17 times slower. KLU is kept.

## Why a single run does not fit

The lock rows need 1 us of settled loop after the pull-in. With an accurate preset and a 0.3 ns start, the loop itself pulls in within about 0.5 us. The transistor oscillator does not settle that fast. After a cold start its frequency at fixed vctrl rises by about 5 MHz over the first 500 ns and is still moving (see the note Preset read before the oscillator settles), which vctrl must follow. For the vctrl drift row to stay under 5 mV, the two 0.5 us windows must begin about 600 ns after the start, so a single run needs about 1.6 us of loop. That is about 17 CPU minutes at 0.64 s a ns before any calibration, and over 35 on the shared machine. The bench therefore uses the two-run method (see the note Loop bench in two runs).

## Cost of the bench

The bench prints its own CPU time (cpu_minutes, ngspice and Python together). About two thirds of it is transistor time: 395 ns of calibration runs and the 235 ns run in lock, at 7 ps steps. The 2.0 us settling run costs about as much as 200 ns of the transistor deck.

| corner | cpu_minutes | machine load | run |
|---|---|---|---|
| tt | 13.47 | about 3 to 8 on 8 cores | `signoff sim signoff/sigtide.toml loop --corner tt`, schematic |
| tt | 13.40 | the same, run beside it | `make loop`, schematic |
| ss_hot | 10.66 | about 5, beside the ff_cold run | `signoff sim signoff/sigtide.toml loop --corner ss_hot`, schematic |
| ff_cold | 13.26 | about 5, beside the ss_hot run | `signoff sim signoff/sigtide.toml loop --corner ff_cold`, schematic |

The bench's `minutes` is 60, at least three times the largest of these. At the 0.64 s a ns of the quiet clean-clone runs the same bench would take about 7 minutes.
