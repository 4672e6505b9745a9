# Pump current for the loop model

The model bench reads Icp from the detector and pump together, with sigtide_bias, sigtide_ldo and sigtide_vbias around them and the output held at the operating point through 10 ohm. Icp is the charge of a cycle in which the reference leads by 1 ns, less that of a cycle in which it lags by 1 ns, over 2 ns.

The first version of the bench held the lead at +1 ns in one run and at -1 ns in another, as benches/pfd_cp_tb.sp does. The pump then dumps about 1 ns of current every cycle with nothing to cancel it, and the replica buffer must carry that average as a steady error (see the note on dump node charge).

- Cause: at ss_hot and 0.40 V the buffer runs out of range with the reference lagging. The dump node sat 78 mV above out after 24 cycles, and Icp settled at 107.7 uA. It was still falling by about 0.1% a cycle after 10 cycles (schematic, model bench pump deck at trim code 6).
- Fix: one run a point, with the divided clock alternately 1 ns behind and 1 ns ahead of the reference, so the dump node carries no average current, as in lock. The same point reads 113.9 uA, steady to 0.1% from the third cycle on, and the dump node moves 0.06 mV over the last two cycles (schematic). At tt and 0.80 V the two methods agree within 1% (134.5 and 135.6 uA).

The bench reads the last two pairs of cycles of a 10-cycle run and fails when they differ by more than 0.3%. It prints the dump node's change over the last two cycles as dump_drift_*_mv.

A lead of 0.25 ns gave 138.7 uA at tt and 0.80 V against 134.5 uA at 1 ns (held leads, schematic), so the pump's gain rises about 3% for the smallest phase errors. We keep 1 ns because in lock the modulator moves the divided edge by several oscillator periods of 0.36 ns.
