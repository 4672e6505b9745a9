# div_clk into the logic on dvdd

The retimer output q is div_clk. It swings from 0 to vreg (1.45 V) and goes without a level shifter into the divider-clock logic, whose first cell is a sky130_fd_sc_hd__buf_2 on dvdd (1.71 to 1.89 V). A high input 0.26 to 0.44 V below the buffer's supply leaves its input PMOS close to threshold, so we checked the switching and the static current before deciding against a level shifter. The co-simulated logic of the loop bench reads div_clk at a 0.7 V threshold and does not show either effect.

## Testbench

benches/retime_tb.sp loads q with the PFD's dfrtp_1 clock pin on vreg, the buf_2 on dvdd and 10 fF of wire, and the buf_2 drives 20 fF and a dfxtp_1 clock pin. dvdd is the corner's vdd. Three more buf_2 copies sit on their own dvdd sources with the input held at vreg, at 0.95 times vreg (vref 5% low) and at 0 V, and their supply currents give the static cost of the vreg level. The figures are printed by `signoff sim signoff/sigtide.toml retime` at every corner and at -40 and 125 C with 1.71 and 1.89 V, from the schematic.

## Results

Delays run from q at half of vreg to the buffer output at half of dvdd. q is high for two VCO cycles (650 to 690 ps) in a 9.6 ns divided period.

| corner | temp | dvdd | rise delay ps | fall delay ps | q width ps | buffer output width ps | output high V | static current, input at vreg |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 210 | 180 | 657 | 627 | 1.754 | 5 pA |
| tt | -40 | 1.89 | 190 | 148 | 657 | 615 | 1.933 | 14 pA |
| tt | 125 | 1.71 | 185 | 184 | 684 | 683 | 1.745 | 6 nA |
| tt | 125 | 1.89 | 177 | 150 | 684 | 657 | 1.923 | 120 nA |
| ss_hot | -40 | 1.71 | 280 | 299 | 649 | 667 | 1.750 | 5 pA |
| ss_hot | -40 | 1.89 | 245 | 212 | 649 | 616 | 1.931 | 6 pA |
| ss_hot | 125 | 1.71 | 233 | 291 | 680 | 737 | 1.740 | 0.8 nA |
| ss_hot | 125 | 1.89 | 222 | 212 | 679 | 669 | 1.922 | 24 nA |
| ff_cold | -40 | 1.71 | 175 | 144 | 666 | 635 | 1.752 | 6 pA |
| ff_cold | -40 | 1.89 | 162 | 120 | 666 | 623 | 1.929 | 0.4 nA |
| ff_cold | 125 | 1.71 | 167 | 146 | 686 | 665 | 1.742 | 52 nA |
| ff_cold | 125 | 1.89 | 163 | 123 | 687 | 647 | 1.921 | 613 nA |

- Every case switches the buffer rail to rail. The output low stays within 37 mV of ground.
- The pulse width moves by -51 to +57 ps through the buffer, under 0.6% of the divided period. The logic uses only the rising edge.
- The static current with the input at vreg is at most 0.61 uA (ff, 125 C, 1.89 V), and 1.33 uA there with vreg 5% low. At the two corners named for this check it is 0.8 nA (ss_hot) and 0.4 nA (ff_cold). The input is high for only 7% of each divided period, so the average is below 0.1 uA. The same buffer with its input at 0 V leaks 1.8 nA.

The vreg swing is therefore kept, and no level shifter is added to the retimer. The buffer's delay (120 to 300 ps) counts against the 4 ns within which the divider control must drive p after div_clk.
