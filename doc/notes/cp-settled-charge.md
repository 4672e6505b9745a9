# Pump charge read after settling

benches/pfd_cp_tb.sp measures Icp and the Up/Dn mismatch from the charge that the pump delivers each cycle into out, held at 0.40, 0.80 and 1.20 V, with the divider edge 1 ns before, at and 1 ns after the reference. It used to read that charge from 16 to 36 ns, while the dump node was still moving 16 to 21 mV from its operating point. At ss_hot that read 2.20% of mismatch against 2.29% from 116 to 136 ns, and Icp read 2% high.

Every run of the bench now lasts 136 ns and reads the last two cycles, 116 to 136 ns. The two cycles before (96 to 116 ns) are read as well, and the bench prints settle_pct, the largest change of the up or dn current at 0.8 V between the two windows. The pump's supply is 1.71 V at every corner (parameter vpump), the low end of the range, where the architecture sets the 2% mismatch budget. The pulse widths are read on the twelfth cycle.

## Results

From benches/pfd_cp_tb.sp, schematic, after the calibration mux change (see the note on calibration tap load), with avdd at 1.71 V and the reference and divider held at 1.8 and 1.45 V.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at trim 6 | 135.3 uA | 114.0 uA | 160.5 uA |
| up / dn at 0.4 V | 130.2 / 128.8 uA | 109.5 / 107.0 uA | 155.1 / 154.1 uA |
| up / dn at 0.8 V | 135.7 / 135.0 uA | 114.6 / 113.3 uA | 160.6 / 160.3 uA |
| up / dn at 1.2 V | 133.7 / 132.0 uA | 111.9 / 110.3 uA | 160.2 / 157.8 uA |
| worst mismatch over 0.40 to 1.20 V | 1.23% (1.2 V) | 2.35% (0.4 V) | 1.47% (1.2 V) |
| settle_pct | 0.002% | 0.005% | 0.003% |
| trim ratio at code 0 / 15 | 0.700 / 1.451 | 0.699 / 1.454 | 0.700 / 1.451 |
| pulse width up / dn at lock | 595 / 596 ps | 698 / 705 ps | 500 / 499 ps |
| offset at 0.8 V | 4.6 ps | -11.5 ps | 12.3 ps |
| CPU time of the bench | 375 s | 393 s | 511 s |

ss_hot misses the 2% budget at 0.4 V by 0.35 points, as it did before the change (2.29% when read late). Icp at ss_hot and ff_cold follows the res_high_po corner (high and low resistors), as intended, since Icp times the filter resistor is what the loop needs. The calibration settling that the bench also prints is covered in the note on calibration tap load.
