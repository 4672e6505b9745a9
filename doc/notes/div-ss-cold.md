# Divider path at ss_cold

The divider testbench (benches/div_tb.sp) had not reached an operating point at ss_cold (ss, high R and C, 1.71 V, -40 C), so the retimer had not been checked there. Once the bench started, the slow cold corner showed three timing faults in the divider path. All figures below are from the schematic, benches/div_tb.sp run outside signoff with the kit's ngspice settings, at ratio 27 unless stated.

## Operating point

With the tank drive at its mid level every buffer output sits at mid-rail, so the TSPC clock devices are half on and the dynamic nodes of the MMD cells and the retimer float. At ss_cold the direct solution, dynamic gmin stepping and true gmin stepping all failed, and source stepping failed on every run after the first. The run went on only because ngspice fell back to a transient operating point.

The testbench now holds the inputs of both clock buffers at a rail and sets the dynamic nodes to the state that follows (count outputs low, end-of-cycle nodes high, retimer outputs low, the counter flops low). The operating point then converges directly at tt, ss_hot, ss_cold, ff_hot and both passive crossings. At ff_cold it still needs dynamic gmin stepping, which completes. The first divided pulses after the release are start-up and are not measured. The static runs were lengthened from 30 to 36 ns so that ratio 31 keeps two full periods after start-up.

## End-of-cycle flop of the first cell

At ss_cold mb in the first 2/3 cell stayed low for two VCO cycles instead of one. Its first stage (mx) charges through the mb PMOS and the clock PMOS in series during the clock-low half cycle, and with 1.26 and 1.68 um devices it reached only 1.26 V by the next edge. The second stage then discharged slowly, and mb rose to 0.8 V and hung there for a half cycle. The MMD output pulse grew to 774 ps, and the retimer sampled it on two edges (q 1293 ps wide). The periods were still exact, but only just.

The three PMOS of that first stage and its clock PMOS were widened to 2 um, the size of the count flop. mx now reaches 1.76 V at the edge, mb is low for one cycle, and the pulse at the retimer is 454 ps wide at the inverted input.

## Retimer precharge

The second stages of both retimer flops precharge through 1 um PMOS. At ss_cold on 1.45 V that node reached only 1.1 V in a half cycle, so the output pull-down was half on, and q fell from 1.5 V to 0.75 V and stayed there for about 200 ps before it finished. A clock buffer whose threshold is near 0.75 V could count that as two edges. Both precharge PMOS are now 2 um.

## Retimer setup

The sampling flop pulls its first stage up through the data and clock PMOS in series, only while the clock is low. At ss_cold that takes the whole low half cycle, so d must rise before the clock falls. A sweep of a pulse into the retimer alone (scratch deck, not kept) gave these requirements, measured as in the testbench from the inverted d input to the retimer clock at half of vreg:

| case | setup needed (ps) | hold needed (ps) |
|---|---|---|
| ss, 1.71 V, -40 C | 170 | 45 |
| ss, 1.71 V, 125 C | 120 | not reached |
| ff, 1.89 V, -40 C | 100 | 35 |

The hold at ss, 1.71 V and -40 C was swept before the first stages were widened, and the other figures after. A d edge that rises just after a clock edge is never taken by that edge in any of these sweeps.

With the first-stage PMOS at 2.5 um the flop needed about 195 ps at ss_cold, and the bench gave 194 ps, with clock to q already 18 ps longer than normal. Two changes moved it clear:

- The first-stage PMOS of both flops are 4 um, and the d inverter is 2 and 1 um, which brought the requirement at ss_cold to about 170 ps.
- The retimer clock is now taken from inp through four inverters instead of from inn through three. The sampling edge has the same polarity and comes one stage later, about 30 to 40 ps.

The clock-to-q delay at ss_cold is back to 174 ps, and ratio 31, the changing-ratio run and every static ratio divide exactly. The retimer has 35 MOSFETs (33 before) and draws 0.21 to 0.26 mA from vreg (0.16 to 0.19 mA before).

| corner | setup ps | hold ps | d clear of previous edge ps | q delay ps | q width ps |
|---|---|---|---|---|---|
| ss_cold, first version | 193 | 581 | 165 | 175 | 1293 |
| ss_cold, cell 1 and precharge fixed | 194 | 260 | 164 | 184 | 633 |
| ss_cold, final | 250 | 196 | 110 | 174 | 649 |

The retimer's distances over temperature and supply are now rows of their own (retime_setup, retime_hold, retime_clear_before), from benches/retime_tb.sp through signoff. The minimums are the requirements above at ss, 1.71 V and -40 C plus 20 ps for supply ripple, mismatch and the wiring that the schematic leaves out.
