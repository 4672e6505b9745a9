# Calibration taps loaded by the filter

In calibration the pump is off and vctrl must sit on one of the LDO's ladder taps (vcal_lo, vcal_mid, vcal_hi). The first pump did this with a transmission-gate mux straight from the tap to out. Each tap change then charged C2 and, through the filter's 18 kohm, C1 from the ladder itself, about 100 uA at first and about 14 uA for several hundred ns after. vcal_mid is the LDO's feedback tap, so the regulator moved vreg to hold it.

benches/cal_tap_tb.sp runs that case with sigtide_bias, sigtide_ldo and sigtide_vbias in place, the varactors on vctrl at their bias point and 4 mA on vreg. It steps the taps mid, lo, hi, mid at 1, 4 and 7 us. With the first pump at tt (schematic) vreg swung from +290 mV to -347 mV around its 1.451 V, and vcal_mid from +146 mV to -315 mV.

## Fix

The taps now only see gates. In calibration the replica buffer, which normally holds the dump node at out, takes the selected tap as its input, and the output gate joins out to the dump node, so the buffer charges the filter from avdd.

- A transmission gate on cal_en_b feeds out to the buffer input in normal operation, and one on cal_en feeds the mux output instead.
- The output gate (32 um n, 64 um p) now joins out to dump instead of the mux output.
- The mux gates are down to 1 um n and 2 um p, since they carry no DC current.

Normal operation is unchanged apart from the small gate between out and the buffer input. The pump figures after the change are in the note on settled pump charge.

## Results

From benches/cal_tap_tb.sp, schematic. Settling is the time after the tap change at which vctrl last leaves a 10 mV band around the tap. vreg moves only for about 20 ns after each tap change, while the buffer input's gate charge is shared with the tap, and its level after the sequence is unchanged.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vreg, most positive and negative excursion | +24.7 / -19.2 mV | +23.9 / -16.3 mV | +27.3 / -22.8 mV |
| vcal_mid, most positive and negative excursion | +29.8 / -44.3 mV | +22.9 / -39.6 mV | +37.5 / -59.9 mV |
| settling to lo, 0.80 to 0.55 V | 1318 ns | not within 3 us | 946 ns |
| settling to hi, 0.55 to 1.05 V | 1076 ns | 1771 ns | 720 ns |
| settling to mid, 1.05 to 0.80 V | 392 ns | 501 ns | 314 ns |
| vctrl error 3 us after the change, lo / hi / mid | 7.8 / -3.9 / 1.0 mV | 12.4 / -7.1 / 1.2 mV | 7.3 / -2.4 / 1.6 mV |

At ss_hot vctrl stays 12 mV above the lo tap, so it never enters the band there. The architecture's budget for calibration settling is 0.5 us, and it is met only on the step to mid at tt and ff_cold. The buffer is a single-stage pair of OTAs, and with the 18 kohm as its load its loop gain is about 10, so a tap step leaves about a tenth of itself on vctrl, decaying with the filter's own time constant (about 0.5 us). At lo only the p-input OTA has headroom, and at hi only the n-input one, which halves the gain there. Meeting 0.5 us needs a buffer with more gain in calibration, such as a second stage enabled by cal_en.

benches/pfd_cp_tb.sp, whose taps are sources behind 2.5 kohm and whose pump runs on 1.71 V, gives the same picture (schematic). Settling to lo, hi and mid takes 1337, 1312 and 370 ns at tt and 879, 1010 and 279 ns at ff_cold. At ss_hot hi takes 1790 ns and mid 494 ns, and lo never comes within 10 mV of its tap.
