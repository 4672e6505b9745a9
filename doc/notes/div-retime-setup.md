# Divider: setup of the TSPC sampling flop in the retimer

## Problem

At tt the MMD output reached the retimer flop about 110 ps after a retimer clock edge, which is off the middle of the 357 ps sampling interval. We tried to centre it by delaying d inside the retimer, first with three inverters and then with one long-channel inverter (L = 0.35 um). Both versions divided correctly at tt and ff_cold, but at ss_hot and ss_cold q stayed low.

The cause is the first stage of the TSPC flop. Its output node can only be pulled up while the clock is low, through the data PMOS and the clock PMOS in series. At ss_hot on 1.45 V that takes more than 100 ps, so the rising internal node needs a much longer setup than the falling one, and the flop missed the pulse once its setup distance fell to about 90 to 100 ps. The long-channel inverter also stretched the pulse by up to 180 ps, because its pull-up is much weaker than its pull-down with d at 1.8 V.

## Fix

The d input keeps a single minimum-length inverter, and the stage-1 PMOS of both retimer flops were widened from 1.5 um to 2.5 um. The d edge is left early in the interval on purpose, because the flop's hold requirement is small and its setup requirement is large. The setup and hold distances printed by benches/div_tb.sp are measured from the inverter output (node db) to the retimer clock (node ck) at half of vreg.

At ss_cold this was still not enough. The note "Divider path at ss_cold" gives the flop's measured needs and the later changes (4 um first stages, the clock one stage later).
