# Pump current for the stronger varactor

The oscillator's main varactor is now 1.25 times as strong, so the nominal Kvco that the pump trim aims at rises from 80 to 105 MHz/V. We keep the loop product of 110 uA x 80 MHz/V, so the pump's current at the reset code 12 falls to 83.8 uA and the trim law becomes Icp = 83.8 uA x (40 + icp_trim) / 52. The reset code stays near the middle of the 5-bit range.

## Design

Only the output sources and their cascodes in sigtide_cp changed (xmp_up, xmp_upc, xmn_dn and xmn_dnc). Each went from 40 to 31 fingers of its old width, so the output is 31/40 = 0.775 of the old current. The reference, the trim DAC and the trimmed mirrors are unchanged, so every bias point, the current density in the sources and the cascode headroom are those of the 110 uA pump. One DAC unit is now 1.63 uA of output.

The ratio is 0.775 and not 80/105 = 0.762 for two reasons:

- The 40-finger pump read 108.2 uA at code 12 and tt rather than 110 uA, so 31 fingers land on 84.0 uA there, 0.2% over 83.8 uA.
- Whole fingers of the mirrors' own width keep the sources matched to the mirrors. Narrower fingers do not (see below).

## First attempt: narrowed fingers

We first kept 40 fingers and narrowed them to 0.762 (15.24 um for the p source, 7.62 um for the n source and p cascode, and the n cascode in 30 fingers of 5.08 um to stay in the model bin of the mirror's cascode). Icp at code 12 was 82.3 uA at tt, but the worst Up/Dn mismatch grew from 1.13 to 1.44% at tt, from 2.17 to 2.49% at ss_hot and from 2.59 to 2.87% hot with low R and C (4.94% against 4.97% at ff_hot, ff_cold not run).

- Cause: inside a model bin a narrower finger carries less current per micron. In a DC check (scratch deck, not kept, same gate voltage and 0.15 V or 0.30 V across each device), 7.62 um nfet_01v8 fingers at 2 um length carry 0.34 to 0.60% less per micron than the mirror's 10 um fingers, and 15.24 um pfet_01v8_lvt fingers 0.15 to 0.26% less than the mirror's 20 um ones. The n side loses more, so up over dn rose by 0.2 to 0.35%, in the direction the pump already erred.
- Fix: 31 whole fingers, as above. The same DC check gives 30 n fingers of 10 um within 0.02% of the mirror's current per micron.

## Results

From benches/pfd_cp_tb.sp with each corner's header, schematic, avdd at 1.71 V. The 40-finger figures were rerun on the commit before this change.

| figure | tt | ss_hot | ff_cold | ff_hot | hot, low R and C |
|---|---|---|---|---|---|
| Icp at code 12, 0.80 V | 84.0 uA (108.2) | 70.4 uA (90.5) | 100.0 uA (128.8) | 92.5 uA (118.9) | 92.8 uA (119.3) |
| Icp at code 0 | 64.6 uA | 54.1 uA | 76.9 uA | 71.1 uA | 71.3 uA |
| Icp at code 31 | 114.9 uA | 96.3 uA | 136.7 uA | 126.6 uA | 127.1 uA |
| code 0 and 31 against code 12 | 0.769, 1.367 | 0.769, 1.369 | 0.769, 1.368 | 0.769, 1.370 | 0.769, 1.370 |
| worst Up/Dn mismatch, 0.40 to 1.20 V | 1.16% (1.13) | 2.20% (2.17) | 1.26% (1.37) | 4.78% (4.97) | 2.63% (2.59) |
| where | 1.20 V | 0.40 V | 1.20 V | 0.40 V | 0.40 V |
| offset at 0.80 V | 3.6 ps | -13.3 ps | 10.6 ps | 14.6 ps | 0.5 ps |

Figures in parentheses are the 40-finger pump's. The mismatch moves by -0.19 to +0.04 points, and the ss_hot, ff_hot and hot low R and C corners still miss the 2% budget, as before. The pulse widths, settle_pct (under 0.004%) and the disabled pump's charge are unchanged.

Calibration does not use the output sources, because both steering pairs are off while cal_en is high. benches/cal_tap_tb.sp at tt and the calibration part of benches/pfd_cp_tb.sp at tt and ss_hot print the same figures before and after the change. With the LDO in place at tt, vctrl is 15.9 and -15.2 mV off 3 us after the change to lo and hi, and it is not inside 10 mV of either tap by then.
