# Reference spur bench

The spur bench (`model/spur.py`, bench spur in signoff/sigtide.toml) puts the PFD, the pump and the loop filter at lock and reads the 100 MHz component of vctrl. It takes the oscillator's gain from a short oscillator run in the same bench and computes the spur as narrow-band FM. Each sideband relative to the carrier is Kvco x V100 / (2 x 100 MHz), with V100 the amplitude of the vctrl component at the reference frequency.

## Oscillator run

The oscillator (sigtide_vco with its coil, core, varactors and bank) runs with sigtide_bias, sigtide_ldo and sigtide_vbias, and with its next stages on the tank: the CML buffer into 100 fF a side, the divider buffer driving the first TSPC divider cell, and the retimer. vctrl is held at 0.55, 0.80 and 1.05 V through 1 kohm, one 20 ns run each, and the frequency is read over the last 10 ns. The lock band is the loop bench's preset band for the corner (7, 10 and 4 at tt, ss_hot and ff_cold). The lock vctrl is where a quadratic through the three points meets 2.793 GHz, and Kvco is that quadratic's slope there. If the target is outside 0.45 to 1.15 V the next band is tried, three bands at most.

## Pump at lock

The PFD, pump (trim 6), filter and the varactors on vctrl are driven as in the loop. The reference is a 0 to vdd pulse with 100 ps edges through 50 ohm into the PFD's own input buffer. The divided clock is a 0 to 1.45 V pulse with 100 ps edges through 500 ohm and 15 fF. vreg, vref, ib_cp and the taps come from sigtide_ldo and sigtide_bias. The varactors' tank side is held at the tank's common mode (0.71 V), so vctrl sees them at their bias point without the swing.

The static phase offset is found with vctrl held at the lock voltage through 100 ohm. The net charge a cycle is read over two cycles (16 to 36 ns) at phase 0, at the phase that 135 uA would need plus 20 ps, and then at two secant steps. The last reading gives the residual, which must stay within 5 ps of pump current. The first cycle (6 to 16 ns) is read too, and the slope of net charge against phase must agree within 5% between the two windows. Then the hold is released and vctrl runs free on the filter from the lock voltage for 76 ns. V100 is fitted from 36 to 76 ns with an offset, a ramp and the second and third harmonics, in two halves, and the larger half is taken.

All runs use trap with at most 10 ps steps. With 50 ps steps the net charge at tt did not even rise with phase, and 20 ps moved the static offset by 2 ps and V100 by a factor of 2.

## Results

Schematic, trim 6. The corners are from `signoff sim signoff/sigtide.toml spur --samples 0`, and the mismatch samples are the same command's runs at tt with mismatch on and seeds 1 to 10, one at a time.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -105.1 | -93.3 | -96.5 |
| V100 | 11.1 uV | 44.5 uV | 30.0 uV |
| Kvco at lock | 100.5 MHz/V | 97.4 MHz/V | 100.2 MHz/V |
| lock band, vctrl | 7, 0.624 V | 10, 0.647 V | 4, 0.586 V |
| static phase offset | -18.8 ps | -0.2 ps | -28.6 ps |
| net charge slope near lock | 136.3 uA | 117.7 uA | 167.0 uA |
| CPU time | 1.21 min | 1.09 min | 1.19 min |

SAMPLES_TABLE

The spur stays more than 30 dB under the specification's -42 dBc and its -48 dBc stretch row at every corner and sample, without a bleed current. At lock the up and dn pulses overlap for about 600 ps, so what reaches vctrl is the difference of two nearly equal charges a few tens of picoseconds apart.

The lock vctrl of the samples spans 0.47 to 1.12 V in band 7, because mismatch moves the oscillator's frequency as well. The bench keeps the corner's band, as long as the target falls inside 0.45 to 1.15 V.
