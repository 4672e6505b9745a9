# Divider: retimer clock swing at ss_cold

## Problem

The retimer clock buffer started as a copy of the divider buffer (PMOS twice the NMOS width) on vreg. At ss_cold (ss, 1.71 V, -40 C) with vreg at 1.45 V its self-biased stages settled near 0.62 V and the driver output reached only 1.14 V at 2.8 GHz. The pull-up was too weak to finish each edge within half a period.

## Fix

The PMOS of the first two stages were widened to 2.5 um and 3 um, the second-stage NMOS to 1.2 um, and the driver to 5 um and 2 um. The clock now reaches 1.38 V at ss_cold and 1.53 to 1.56 V (including overshoot) at the other corners, and q divides correctly at all five corners. The retimer then draws about 0.28 mA from vreg at tt.

The buffer has since been cut to three inverters from inn (3 um and 1.2 um in the first two, 5 um and 2 um in the driver) to lower the loop's device count. The swing at ss_cold has not been checked on this version.

The present buffer takes the clock from inp through four inverters (3 and 1.2 um in the first three, 5 and 2 um in the driver). In benches/retime_tb.sp at ss, 1.71 V and -40 C the retimer clock swings from -0.10 to 1.53 V. Over every corner and temperature of that bench its low stays between -0.10 and -0.04 V and its high between 1.53 and 1.59 V (schematic, `signoff sim signoff/sigtide.toml retime`).
