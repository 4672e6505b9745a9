# Oscillator with the drawn bank and varactors

Once the bank and the varactor pair were drawn, every bench of signoff/sigtide.toml simulates their extracted netlists (capacitance only). The estimated wire loads on vctrl and vbias came out of sigtide_vco, since those nets reach only the varactor cell, and the parent now carries only the part of the varactors' two well junctions that the extraction does not hold (note on the drawn varactor pair).

## What moved

The drawn cells add about 110 fF across the tank. Most of it is the bank's wiring and the met4 over met3 that Magic counts beside each MIM (37 fF at the fixed capacitor alone), and about 26 fF is the varactor pair's gate wiring and plate edges. With the schematic's fixed capacitor every band fell 67 MHz at the bottom of the range and 135 MHz at the top at tt. The lowest bands at ss_hot lost swing with the frequency, since the current-limited tank's amplitude goes with the coil's parallel resistance, and kvco_flatness reached 30.24% at ss_hot against 30%.

The fixed capacitor was therefore cut from 20.3 to 18.9 um a side (824 to 714 fF), which puts the bands back where the schematic had them.

| corner | schematic, 20.3 um | extracted, 20.3 um | extracted, 18.9 um |
|---|---|---|---|
| tt, range | 2.579 to 3.141 GHz | 2.512 to 3.006 GHz | 2.589 to 3.137 GHz |
| tt, kvco_flatness | 24.3% | 25.9% | 25.6% |
| ss_hot, range | 2.463 to 3.014 GHz | 2.405 to 2.893 GHz | 2.480 to 3.023 GHz |
| ss_hot, kvco_flatness | 28.2% | 30.2% | 29.2% |
| ff_cold, range | 2.698 to 3.265 GHz | 2.623 to 3.115 GHz | 2.700 to 3.245 GHz |
| ff_cold, kvco_flatness | 21.6% | 23.2% | 23.3% |
| lock band (tt, ss_hot, ff_cold) | 7, 10, 2 | 10, 13, 6 | 6, 10, 2 |

The schematic column is the clean-clone CI run of commit 425a49b. The extracted columns are `signoff sim signoff/sigtide.toml vco --corner C` on the working tree before and at commit 16bb5e8, and the last one is also what the committed model fits come from (`make model-curves model-fits`).

Kvco flatness stays about 1% worse than on the schematic at the same frequencies. The gate node now carries 33 fF of the coupling MIM's bottom plate to the substrate and 12 fF to vctrl, which takes about 1% of the gate swing and narrows the tuning window by as much. At ss_hot the margin is 0.8% in band 0, which lies far below the spread and is never locked. Turning the coupling MIMs over would move that plate to the tank, where it costs only band placement.

## CPU

The extracted cells hold every finger as its own device (46 varactor fingers, 60 switch fingers) and about 300 capacitors, and the oscillator bench took 17.2, 19.0 and 20.4 CPU minutes at ss_hot, tt and ff_cold with eight runs sharing the machine, against 12.8 to 15.6 on the schematic.
