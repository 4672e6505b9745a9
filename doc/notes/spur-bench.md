# Reference spur bench

The spur bench (`model/spur.py`, bench spur in signoff/sigtide.toml) puts the PFD, the pump and the loop filter at lock and reads the 100 MHz component of vctrl. It takes the oscillator's gain from a short oscillator run in the same bench and computes the spur as narrow-band FM. Each sideband relative to the carrier is Kvco x V100 / (2 x 100 MHz), with V100 the amplitude of the vctrl component at the reference frequency.

## Oscillator run

The oscillator (sigtide_vco with its coil, core, varactors and bank) runs with sigtide_bias, sigtide_ldo and sigtide_vbias, and with its next stages on the tank: the CML buffer into 100 fF a side, the divider buffer driving the first TSPC divider cell, and the retimer. vctrl is held at 0.55, 0.80 and 1.05 V through 1 kohm, one 20 ns run each, and the frequency is read over the last 10 ns. The lock band is the loop bench's preset band for the corner (7, 10 and 4 at tt, ss_hot and ff_cold). The lock vctrl is where a quadratic through the three points meets 2.793 GHz, and Kvco is that quadratic's slope there. If the target is outside 0.45 to 1.15 V the next band is tried, three bands at most.

## Pump at lock

The PFD, pump (trim 6), filter and the varactors on vctrl are driven as in the loop. The reference is a 0 to vdd pulse with 100 ps edges through 50 ohm into the PFD's own input buffer. The divided clock is a 0 to 1.45 V pulse with 100 ps edges through 500 ohm and 15 fF. vreg, vref, ib_cp and the taps come from sigtide_ldo and sigtide_bias. The varactors' tank side is held at the tank's common mode (0.71 V), so vctrl sees them at their bias point without the swing.

The static phase offset is found with vctrl held at the lock voltage through 100 ohm. The net charge a cycle is read over two cycles (16 to 36 ns) at phase 0, at the phase that 135 uA would need plus 20 ps, and then at two secant steps. The last reading gives the residual, which must stay within 5 ps of pump current. The first cycle (6 to 16 ns) is read too, and the slope of net charge against phase must agree within 5% between the two windows. Then the hold is released and vctrl runs free on the filter from the lock voltage for 76 ns. V100 is fitted from 36 to 76 ns with an offset, a ramp and the second and third harmonics, in two halves, and the larger half is taken.

All runs use trap with at most 10 ps steps. With 50 ps steps the net charge at tt did not even rise with phase, and 20 ps moved the static offset by 2 ps and V100 by a factor of 2.

## Results

Schematic, trim 6. The corners are from `signoff sim signoff/sigtide.toml spur --samples 0`. The mismatch samples are `model/spur.py` at tt on signoff's tt header with its mismatch switch on and seeds 1 to 10, run one at a time. With seed 1 the oscillator gain matched signoff's own first sample to the last digit, so the mismatch draw is the same.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -105.1 | -93.3 | -96.5 |
| V100 | 11.1 uV | 44.5 uV | 30.0 uV |
| Kvco at lock | 100.5 MHz/V | 97.4 MHz/V | 100.2 MHz/V |
| lock band, vctrl | 7, 0.624 V | 10, 0.647 V | 4, 0.586 V |
| static phase offset | -18.8 ps | -0.2 ps | -28.6 ps |
| net charge slope near lock | 136.3 uA | 117.7 uA | 167.0 uA |
| CPU time | 1.21 min | 1.09 min | 1.19 min |

Mismatch samples at tt, band 7:

| seed | ref_spur_dbc | V100 | Kvco | lock vctrl | static offset | CPU time |
|---|---|---|---|---|---|---|
| 1 | -80.8 | 175.4 uV | 104.3 MHz/V | 0.590 V | 30.8 ps | 1.17 min |
| 2 | -98.5 | 30.0 uV | 79.3 MHz/V | 1.025 V | -18.6 ps | 1.49 min |
| 3 | -104.8 | 13.9 uV | 82.5 MHz/V | 1.117 V | 16.0 ps | 1.54 min |
| 4 | -76.4 | 246.5 uV | 122.4 MHz/V | 0.471 V | 98.4 ps | 1.27 min |
| 5 | -84.7 | 117.4 uV | 99.7 MHz/V | 0.724 V | -3.3 ps | 1.57 min |
| 6 | -83.8 | 95.3 uV | 135.3 MHz/V | 0.519 V | 53.2 ps | 1.39 min |
| 7 | -90.3 | 75.5 uV | 81.3 MHz/V | 1.060 V | -27.3 ps | 1.38 min |
| 8 | -77.4 | 194.5 uV | 139.3 MHz/V | 0.502 V | -41.9 ps | 1.64 min |
| 9 | -124.5 | 1.5 uV | 80.9 MHz/V | 0.940 V | 6.9 ps | 1.36 min |
| 10 | -102.8 | 10.1 uV | 142.6 MHz/V | 0.565 V | -66.8 ps | 1.82 min |

The worst sample reads -76.4 dBc, 34 dB under the specification's -42 dBc and 28 dB under its -48 dBc stretch row, without a bleed current. The ten samples took 14.6 CPU minutes, about 1.4 a sample against the architecture's 1, and each corner about 1.2 against 2. At lock the up and dn pulses overlap for about 600 ps, so what reaches vctrl is the difference of two nearly equal charges at most about 100 ps apart.

The lock vctrl of the samples spans 0.47 to 1.12 V in band 7, because mismatch moves the oscillator's frequency as well. The bench keeps the corner's band, as long as the target falls inside 0.45 to 1.15 V.
