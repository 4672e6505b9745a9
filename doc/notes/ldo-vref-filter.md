# Reference filter in the LDO

vreg carried about 230 nV/rtHz at 1 MHz at ss_hot, and about three quarters of that power was the bias block's vref, multiplied by the regulator's gain of 1.8. Through the oscillator's 118 to 151 MHz/V of pushing it was worth 3.8 to 4.0 ps of random jitter on its own (note on the jitter budget). We put a low-pass on vref at the LDO's input pair, inside sigtide_ldo, so that the amplifier sees a quiet copy of it.

| device | size | purpose |
|---|---|---|
| xrq0 to xrq9 | res_high_po_0p35, 10 x 170 um | about 1.7 Mohm in series from vref to the input gate (vref_quiet) |
| xcq | cap_mim_m3_1, 70 x 70 um | 9.8 pF to avss, about 30 times the input device's gate, so the pair's kickback is taken there |

The corner is about 9.5 kHz at tt, 7.3 kHz at ss_hot and 12.5 kHz at ff_cold. The resistor's own noise is about 210 nV/rtHz at 125 C below the corner and about 3 nV/rtHz at vreg at 1 MHz. With the filter, vreg at ss_hot carries 54 nV/rtHz at 1 MHz and 137 nV/rtHz at 100 kHz (the budget's regulator deck, run by hand).

## Start-up

The bias block shares ldo_en with the LDO, and the sequencer first raised ldo_en only after its first bias wait, so the filter had 84.5 us before calibration. vreg then settled to 1% 90, 118 and 69 us after en at tt, ss_hot and ff_cold and was still 54 mV low at ss_hot when calibration started, which is about 6.5 MHz of drift after calibration against 3 MHz.

- First fix, taken out: a bypass switch across the resistor string, opened by a slow ramp from the LDO's own bias. It settled vreg within 0.4 mV, but at ff_cold the ramp node, which carries only tens of nA, stopped the model bench's oscillator decks from finding their operating point by source stepping. The model bench then chose band 1 instead of band 2, and a Kvco deck was still in its operating point after 7 CPU minutes.
- Kept: the sequencer raises ldo_en at the start of its first bias wait, as the architecture's sequence has it (the wait is for the bias and the LDO). The filter then has 16640 reference cycles (166 us, over seven time constants at ss_hot) before calibration. benches/bias_ldo_tb.sp reads vreg at that time: 0.3, 2.2 and 0.02 mV below its final value at tt, ss_hot and ff_cold.

## Loop-gain reading

The testbench applied its loop-gain stimulus on vref. Behind the filter only about 1e-4 of it reaches the input pair at the 17 to 43 MHz unity-gain frequency, so the stimulus now goes straight onto vref_quiet through a capacitor that is 1 uF in the loop-gain run and 1 fF in every other analysis.

## LDO figures

benches/bias_ldo_tb.sp with the project's .spiceinit, schematic, after the change:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rejection at 1 MHz, 3 and 7 mA | 35.6, 33.6 dB | 29.9, 24.9 dB | 38.9, 38.0 dB |
| rejection at 3 MHz, 3 and 7 mA | 26.9, 24.9 dB | 21.3, 16.5 dB | 30.4, 29.5 dB |
| rejection at 50 MHz, 3 and 7 mA | 19.8, 13.7 dB | 19.5, 11.3 dB | 18.2, 14.0 dB |
| phase margin, 3 and 7 mA | 51.8, 54.7 deg | 58.3, 72.4 deg | 48.0, 47.5 deg |
| vreg within 1% after en | 90 us | 118 us | 69 us |

Before the change the rejection at 1 MHz was 33.7, 32.1 dB (tt), 29.1, 24.4 dB (ss_hot) and 35.8, 35.2 dB (ff_cold), and the phase margins were the same.
