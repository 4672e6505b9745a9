# Divider path

The divider path turns the tank swing into the divided clock div_clk. The divider buffer (sigtide_div_buffer, on avdd) squares the tank signal for the MMD. The MMD (sigtide_mmd, on avdd) is a chain of four 2/3 cells, the first in TSPC logic at 2.8 GHz (sigtide_div_cell_tspc) and the other three a smaller copy of it (sigtide_div_cell) whose count flop drives the next cell's clock directly. The retimer (sigtide_div_retime, on vreg) has its own clock buffer from the tank and samples the MMD output, so the divided edge is timed on vreg by a tank edge and does not depend on the modulus or on avdd.

## Operation

- Both buffers couple the tank through 50 fF MIM capacitors into inverters that bias themselves through about 37 kOhm of res_high_po. The divider buffer follows the inverter on inp with one driver. The retimer clock is taken from inp through four inverters, so the sampling edge comes one stage after the MMD's own clock edge and the MMD output arrives early in the sampling interval. The unused inverter of each buffer balances the tank load.
- Each 2/3 cell divides its clock by 2. When modin is high and p is 1 it holds its count output low for one extra clock at the edge that raises modout, so it divides by 3 once in that output cycle. The last cell has modin tied high, and the ratio is 16 + 8 p3 + 4 p2 + 2 p1 + p0.
- The MMD output `out` is the first cell's modout, high for one VCO cycle once per division cycle.
- The retimer samples `out` on the rising edge of its clock, which follows the rising tank crossing of `inp`. A sampling flop gives qa, and an output flop on the same clock gives q = `out` or qa, so q is high for two VCO cycles. The output flop's pull-down also needs qa low, which keeps q from dipping at the middle edge of its pulse.

## Interface

| item | value |
|---|---|
| divided edge | rising edge of q |
| q levels | 0 to vreg, high for two VCO cycles (about 680 ps) |
| q delay after the retimer clock edge | 115 to 174 ps over the corners and crossings |
| q load in the testbench | dfrtp_1 CLK on vreg, buf_2 input, 10 fF wire |
| d load in the testbench | retimer input plus 10 fF wire |
| tank load | one 50 fF MIM capacitor per side for each buffer, in series with an inverter gate |
| small-signal input capacitance at 2.8 GHz | 0.8 to 1.7 fF a side (divider buffer), 3.1 to 3.3 fF a side (retimer), small-signal .ac at the self-bias point in a scratch deck (not kept) at tt, ss_hot and ff_cold, on the earlier buffers and not repeated since |

The cells read their p bits just before the MMD output pulse that opens the cycle they lengthen. Counted in VCO cycles back from the first-cell clock edge that raises `out`, p0 is read at that edge, p1 two cycles earlier, p2 six cycles earlier and p3 fourteen cycles earlier. In benches/div_tb.sp the first-cell clock edge that raises `out` comes 0.60 ns before q rises at tt (p_read_to_q_ns), and 0.55 to 0.67 ns over the other corners and crossings. A p change after q is therefore never seen by the cycle that q opens. With the 4 ns that the divider control is given after q, p2 is read in time for every ratio from 24 up, with about 1.5 ns to spare at 24. p3 is read in time only from ratio 28 up, which is enough in the loop because p3 is always 1 there. A ratio sequence that toggles p3 is not supported.

The MMD has no reset. In scratch runs at tt the first divided period after start-up was 25.2 VCO cycles at ratio 27, so a count window must not open on the first divided edge. The testbench measures the last full period of each static run for this reason.

## Results

All figures are from the schematic, benches/div_tb.sp run outside signoff with the kit's ngspice settings, with a 2.8 GHz differential sine of 0.6 V peak a side around 0.7 V through 100 Ohm. The five static ratios 16, 24, 27, 28 and 31 divided exactly at every corner in the table. The changing-ratio run steps the ratio through 24 to 31 from a counter on div_clk, with p changing 1.6 to 2.5 ns after q, and showed no period error. The timing figures are from the ratio 27 run and are the distances between the d edges at the flop input (node db, inverted) and the retimer clock edges, at half of vreg. ss_cold, ff_hot and the two passive crossings (tt devices with high R and C at -40 C, and with low R and C at 125 C, both at 1.8 V) are the crossings of the specification.

| corner | avdd mA | vreg mA | setup ps | hold ps | d clear of previous edge ps | d clear of next edge ps | q delay ps | q width ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.46 | 0.24 | 275 | 155 | 87 | 200 | 137 | 669 | 249 |
| ss_hot | 0.44 | 0.24 | 214 | 211 | 146 | 147 | 156 | 680 | 193 |
| ff_cold | 0.48 | 0.23 | 312 | 118 | 50 | 237 | 119 | 666 | 215 |
| ss_cold | 0.40 | 0.21 | 250 | 196 | 110 | 162 | 174 | 649 | 280 |
| ff_hot | 0.47 | 0.26 | 243 | 164 | 119 | 191 | 115 | 686 | 291 |
| tt, high R and C, -40 C | 0.44 | 0.22 | 290 | 146 | 72 | 209 | 145 | 657 | 257 |
| tt, low R and C, 125 C | 0.49 | 0.25 | 256 | 165 | 106 | 190 | 133 | 684 | 222 |

The avdd current is the divider buffer and MMD. The vreg current is the retimer and its clock buffer, without the PFD flop. The flop's own needs, from a sweep of the retimer alone, are 170 ps of setup and 45 ps of hold at ss, 1.71 V and -40 C, 120 ps of setup at ss, 1.71 V and 125 C, and 100 ps of setup and 35 ps of hold at ff, 1.89 V and -40 C. A d edge just after a clock edge is never taken by it. The note "Divider path at ss_cold" gives the sweep and the changes that it led to. The retimer rows of signoff/sigtide.toml hold these distances over -40 to 125 C and 1.71 to 1.89 V at each corner.

The CPU times were taken with other simulations sharing the machine.
