# Bank switches over their oxide rating

The first bank drove its switch gates and its hold level from avdd. An open switch had its gate at 0 V and both terminals held at avdd through the bias resistors, with the tank swing coupled onto them through the MIMs. The oscillator testbench saw 2.45 V from gate to terminal at tt in band 7 and 2.63 V at ff_cold in band 15 (schematic), against 1.98 V. The same drivers put avdd onto the tank, at -1.6 MHz/V at ss_hot in band 10 and +4.5 MHz/V at tt in band 15, worth about 3.9 ps of ripple jitter at ss_hot.

## Fix

- The bit inverters run on vreg, through a filter described below. A b input from 1.8 V logic (up to 1.89 V) is then 0.44 V above the PMOS source at most, which keeps it off.
- The open switches' terminals sit at a hold level of 9/13 of vreg (1.00 V at 1.45 V), from a res_high_po divider of equal segments and a 4 pF MIM inside the cell. The second inverter of each bit runs on that level. The terminals then swing between about 0.35 and 1.72 V, so the switch stays off and its oxide sees at most 1.72 V.
- A closed switch has its gate at the inverter's supply and its terminals at 0 V. With 1.45 V of gate drive in place of 1.71 to 1.89 V, code 0 lost about a fifth of its Q (37.7 against 47.6 at tt, 23.9 against 28.7 at ss_hot). The switches were widened by a third (16 um a weight), and the MIMs and the fixed capacitor were resized so that the end codes keep their capacitance.

## Results

Bank alone, `signoff sim signoff/sigtide_capbank.toml capbank --schematic`, differential at 2.8 GHz:

| corner | step between adjacent codes | Q, worst code | code 0 | code 15 |
|---|---|---|---|---|
| tt | 36.5 to 37.7 fF | 47.2 | 1252 fF | 699 fF |
| ss_hot | 40.0 to 42.1 fF | 30.1 | 1411 fF | 785 fF |
| ff_cold | 31.4 to 35.1 fF | 74.8 | 1101 fF | 618 fF |

With the bank in the oscillator (24 ns transient runs of the vco testbench's tank and loads in a trial deck not kept in the project, with the bank's vreg on a source of its own, bands 0, the lock band and 15, vctrl 0.80 V and 1.20 V, schematic), the largest voltage from gate to drain or source was:

| corner | open switch | closed switch |
|---|---|---|
| tt | 1.69 V | 1.48 V |
| ss_hot | 1.65 V | 1.50 V |
| ff_cold | 1.72 V | 1.48 V |

Every bit was within 0.04 V of these figures. The terminals of a closed switch dip to -0.05 V at worst, which leaves its junctions off. At the crossings the open switch saw 1.69 V (ss_cold) and 1.66 V (ff_hot). With vreg at 1.52 V, as the LDO gives it with vref 5% high, the hold rises to 1.07 V and the tank swing grows, and the open switch at ff_cold in band 15 saw 1.82 V.

The same runs at tt put every band within 2.5 MHz of the frequency it had with the first bank, with 31.6 MHz of band step at 2.8 GHz.

A code change that opens every bit at once charges their MIMs to the hold level from the filter capacitor. In a run of the bank alone with the tank nodes held at 0.72 V, the hold fell from 1.00 to 0.69 V and was back to 0.93 V 3 us later (tt, schematic). The open switches then sit lower, which eases their stress, and the frequency in the first microseconds after a band change reads a few MHz low.

## Supply path left

vreg still reaches the tank through the bank in two ways. Each was measured in the same runs as the frequency change between 1.40 and 1.50 V on that path alone, with the other held at 1.45 V:

| corner, band | drive path | hold path | both |
|---|---|---|---|
| tt, band 7 | -5.3 MHz/V | +2.6 MHz/V | -2.8 MHz/V |
| ss_hot, band 10 | -6.9 MHz/V | +4.3 MHz/V | -2.8 MHz/V |
| ff_cold, band 4 | -2.6 MHz/V | +0.9 MHz/V | -1.4 MHz/V |
| tt, band 15 | 0 | +7.1 MHz/V | +7.0 MHz/V |
| ss_hot, band 0 | -12.3 MHz/V | 0 | -12.3 MHz/V |

- The gate voltage of the closed switches sets the bank's loss, and with it the tank swing, which the core turns into frequency. Frequency falls as vreg rises. This path shrinks with the core's swing-to-frequency sensitivity.
- The hold level sets the open switches' junction capacitance, so frequency rises with vreg.

With the hold filtered and the drivers on bare vreg, the two paths cancelled at DC but not above the hold filter's pole, which left about -5.8 MHz/V at ss_hot in band 10 at 0.7 MHz, twice the DC figure. The bit inverters therefore run on a drive level that is vreg through a filter with the same pole (225 kohm and 4 pF). Both paths are then cut to about a fifth at 0.7 MHz (-0.6 MHz/V at ss_hot in band 10, -2.6 MHz/V in band 0), and the LDO's rejection divides that again before it reaches avdd. When every bit closes at once the drive level falls to 1.33 V and is back within 10 mV after 3 us (tt, bank alone).
