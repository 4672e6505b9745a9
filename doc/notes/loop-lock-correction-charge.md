# Correction sign in the run in lock

With the bank and varactors extracted, the loop bench failed at ss_hot because "vctrl stepped against the divider lag in 1 of 10 reference cycles". The ten cycles on transistors had lags of -150 to -950 ps, all with the divided edge early, and the last cycle's lag of -150 ps came with a vctrl step of +0.13 mV.

The pump had done the right thing. Nine pulses in a row had taken charge off C2, so vctrl sat well below the voltage on C1 and relaxed toward it through the zero resistor, about 6 mV in the few nanoseconds between the two windows that the step is read from. A pulse of 150 ps moves only about 17 fC, which is 10 mV on C2, and the relaxation hid it. Meanwhile C1 fell by 0.8 mV a cycle.

The check now reads the filter's net charge across each pulse, C2 times the step of vctrl plus C1 times the step of the node above C1, with C1 and C2 as the loop bench measures them at the corner. Charge moving between the two capacitors leaves that sum alone. On the same ss_hot waves every cycle then moves charge against its lag, -15.5 fC for the 150 ps cycle and -93 fC for the 950 ps one. A reversed pump still fails every judged cycle (tests/test_measure.py).
