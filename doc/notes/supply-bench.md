# Supply-to-frequency bench

The supply bench (`model/supply.py`) gives the oscillator's frequency deviation per volt of avdd ripple, path by path, at each corner. It runs inside the model bench, which prints its figures under `supply_` (the row supply_worst reads `model.supply_worst_mhz_per_v`) and takes the total transfer from the same runs for the ripple jitter. It ran as a bench of its own until the two benches were found to make the same runs, about 5 CPU minutes a corner each. `python model/supply.py --corner C` still runs it alone.

## Circuit

The bench holds the oscillator path exactly as in sigtide_pll: avdd through 50 mohm, sigtide_bias, sigtide_ldo, sigtide_vbias, the oscillator (coil, core, varactor, bank), sigtide_cml with 100 fF a side, sigtide_div_buffer into sigtide_mmd at ratio 28 and sigtide_div_retime, sigtide_pfd, sigtide_cp and sigtide_loop_filter. pfd_en is low, so up and dn are inactive and the pump is in tri-state with cp_en high. The band is the one nearest 2.793 GHz at 0.80 V in the oscillator bench (7 at tt, 11 at ss_hot, 3 at ff_cold), and the bench prints the frequency it runs at.

The bench works on a copy of sigtide_pll and sigtide_vco made from the circuit files when it runs. In that copy every oscillator leaf gets its own supply node, and the next stages and the oscillator ports (vctrl, vbias, ib) are fed through a series source each, 0 V except when that group is moved. The copy adds two bench elements:

- vctrl is held at 0.80 V at DC through 100 H, which stands for the loop at DC only. Above 2 kHz the filter alone holds vctrl, so the bench reports the open-loop deviation and the model applies the loop's error transfer.
- The divider ratio bits are at mid-supply at the operating point and take their levels (ratio 28) at 0.5 ns. With the levels on them and no clock, sigtide_mmd has no DC state at ff_cold and the operating point did not converge. For the same reason the .ac copy leaves sigtide_mmd out and ties mmd_out low through 1 Mohm. The MMD sits on avdd and no .ac transfer of the bench runs through it.
- The p-well to deep n-well junction of the varactors is not in the schematic (see loop-varactor-well-diode.md), so the copy adds its capacitance at bias, 0.25 pF from vctrl to the varactor's vreg pin, as an estimated parasitic. The copy adds nothing once sigtide_varactor or sigtide_vco holds an element between vctrl and vreg, and it then takes that element onto the varactor's vreg node.

## Method

A direct transient at 100 kHz would need 10 us of a 2.8 GHz oscillator, so each path is taken as a product of two measurements:

- Sensitivity: one 16 ns oscillator run from the operating point, then one more for each port group with that group moved (20 mV for the core, vctrl and vbias; 50 mV for the bank and the other vreg leaves; 100 mV for the next stages; 0.4 uA into ib). The frequency and every port's value are read over 8 to 16 ns, and the sensitivities come from solving the moves together, so a move that also shifts vreg through the LDO is accounted for. Every run starts from its own operating point, so the slow bias networks are settled at the start and only the start-up is common to all runs.
- Transfer: .ac of the same circuit at its operating point, from 10 kHz to 200 MHz at 50 points a decade, gives each port's value per volt of avdd. A second sweep, driven at the varactor's vreg pin, splits the vctrl ripple into the junction's part and the pump's part. A third, driven at ib, gives the core's current per unit of ib, which weights the ib path with the core's own tail filter.

| path | port | transfer |
|---|---|---|
| core | vreg pin of the core | vreg from the LDO |
| swing | ib current into the oscillator | sigtide_bias, through the core's tail filter |
| bank | vreg pin of the bank | vreg from the LDO |
| vbias | varactor gate bias | sigtide_vbias and its filter |
| pump | vctrl | the pump's coupling from avdd into the filter |
| junction | vctrl | vreg through the p-well junction into the filter |
| vreg_other | vreg pins of the other oscillator leaves and the retimer | vreg from the LDO |
| loads | avdd of the CML, divider buffer and MMD | avdd |

The sum is the complex sum of the paths. The CML delay per volt of avdd is printed on its own (cml_delay_ps_per_v), because it moves the output phase and not the tank frequency.

The product is checked against a direct transient with 50 mV of 50 MHz ripple on avdd, read over one ripple period after 8 ns. The base run is extended to the same length and subtracted cycle by cycle, so the start-up of the oscillator and of the LDO drops out of the fit. The vreg ripple of that run is printed beside the .ac rejection.

The budget row supply_worst takes the sum's magnitude, divides it by the ripple frequency over 1 MHz above 1 MHz, and takes the worst from 100 kHz to 50 MHz against 0.7 MHz/V.

## Limits of the method

- The .ac is taken at the DC operating point, with the core at its balanced point and not oscillating. The direct run's vreg ripple at 50 MHz agrees with the .ac rejection to about 1 dB.
- The sensitivities are quasi-static. A path whose tank effect has its own time constant (the tank amplitude, about 1.5 ns, the CML and divider-buffer input bias, about 10 ns) is taken at its DC sensitivity at every frequency. The ib path is the exception, as it is weighted by the core's tail filter.
- The 8 ns windows hold less than one divider period, and the run-to-run scatter of the frequency is about 20 kHz, which is why the weak groups get the larger moves.

## DR7

At ss_hot the bench also runs the .ac with avdd at 1.69 V and the LDO's vref input 5% above the operating vref (through 1 kohm), and prints vreg and its rejection (dr7_vreg_v, dr7_rejection_1mhz_db, dr7_rejection_worst_db from 100 kHz to 1 MHz).

## Results before the oscillator and bank redesign

Schematic, from `model/supply.py --corner C` run outside signoff with the kit's settings, on the circuits of the first loop (vreg-driven bank without the filtered hold, first core). Figures are MHz per volt of avdd unless stated.

| figure | tt | ss_hot |
|---|---|---|
| oscillator at the bench point | 2.805 GHz, band 7 | 2.803 GHz, band 10 |
| core sensitivity to vreg | -178.5 MHz/V | -155.6 MHz/V |
| Kvco at 0.80 V | 94.4 MHz/V | 96.1 MHz/V |
| varactor gate bias sensitivity | -95.5 MHz/V | -96.5 MHz/V |
| bank sensitivity to vreg | -5.0 MHz/V | -5.5 MHz/V |
| next stages on avdd | -0.29 MHz/V | +0.40 MHz/V |
| LDO rejection at 100 kHz, 1 MHz | 41.4 dB, 35.2 dB | 36.0 dB, 30.7 dB |
| core path at 1 MHz | 3.12 | 4.52 |
| pump path at 100 kHz, 1 MHz | 0.24, 0.71 | 0.28, 0.87 |
| sum at 100 kHz, 1 MHz | 1.65, 2.92 | 2.33, 3.68 |
| worst against the budget (supply_worst) | 2.92 at 1 MHz | 3.68 at 1 MHz |
| CML delay per volt of avdd | -1.8 ps/V | -2.2 ps/V |
| 50 MHz check, direct against product | 4.00 at -27 deg, 4.43 at -34 deg | 7.65 at 123 deg, 0.61 at 89 deg |
| DR7 (1.69 V, vref 5% high): vreg, rejection at 1 MHz | | 1.521 V, 23.2 dB |

At ss_hot the 50 MHz check fails: the direct run's vreg carries 26.3 dB of rejection against 36.8 dB from the .ac, so near the LDO's unity-gain frequency the oscillating load is not the balanced core of the .ac. A diagnostic run of the same check at 10 MHz at ss_hot gave 22.4 MHz/V at 179 deg directly against 18.0 MHz/V at 176 deg from the product, with 16.7 dB of vreg rejection against 18.0 dB, so below 10 MHz the product reads about 20% low there.
