# Loop filter bench

The filter bench (benches/loop_filter_tb.sp, bench `filter`) reads the drawn loop filter's elements from the impedance at vctrl. A source at 0.80 V drives vctrl through 100 kohm, standing in for the pump in tri-state, and a 0.8 pF capacitor stands in for the oscillator's varactors, well and wiring, as the model bench fits them. An .ac sweep runs from 1 kHz to 100 MHz at ten points a decade.

The fit is done in the deck:
- The shunt capacitance at vctrl is the susceptance at 100 MHz over the angular frequency, where the series branch is R alone.
- What is left of the admittance at 50 kHz, near the zero, is the series branch, whose real part is R and whose reactance gives C1.
- A second pass takes the series branch's small share of the 100 MHz susceptance off the shunt capacitance.
- The MIM part of C2 is the shunt capacitance less the 0.8 pF load. The zero is 1 / (2 pi R C1), and the pole is that of R with C1 in series with the whole shunt capacitance, as the loop sees it.

The deck also prints the largest relative error of the fitted network against the simulated impedance over the sweep, which stays under 0.003%.

## Row

The row `filter_pole` holds the pole within 1.35 to 2.55 MHz. The design gives 1.41 MHz at ss_hot, where R and C are both high and the model bench's lowest phase margin was 52.4 deg, and 2.44 MHz at ff_cold. The window is about 4% wider than that range on each side. This allowance has not been run on the model bench.

The fault that draws C2 twice its length now fails this row in place of the model bench's phase margin. The model bench still catches it at ss_hot (41.5 deg), but at about 24 CPU minutes for the three corners, where the filter bench takes about 3 CPU seconds.

## Runs

`signoff sim signoff/sigtide.toml filter --corner C --out build/signoff/cpufilter/C`, schematic (the filter has no layout). The patched figures come from the same command on a copy of the tree with tests/faults/loop_filter_c2_length.patch applied.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| R (kohm) | 21.92 | 26.19 | 18.35 |
| C1 (pF) | 150.8 | 168.8 | 133.8 |
| C2, MIM part (pF) | 3.229 | 3.618 | 2.860 |
| zero (kHz) | 48.1 | 36.0 | 64.9 |
| pole (MHz) | 1.850 | 1.411 | 2.435 |
| pole over zero | 38.4 | 39.2 | 37.5 |
| pole with the C2 length fault (MHz) | 1.051 (missed) | 0.795 (missed) | 1.397 (met) |
| CPU of `signoff sim`, ngspice included (s) | 1.2 | 1.1 | 0.9 |

The tt figures match the design (22 kohm, 150 pF, 3.2 pF of MIM, zero at 48 kHz and pole at 1.85 MHz), and the MIM part of C2 is 0.9% over 3.2 pF because of the units' perimeter. The zero at 36 to 65 kHz matches the model bench's fits.
