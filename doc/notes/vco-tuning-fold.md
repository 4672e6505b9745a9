# Tuning curve folds over at ff_cold (open)

The lock band's tuning curve was read at 19 points from 0.35 to 1.25 V with `band_points` of model/oscillator.py (the oscillator in place, with its LDO, bias, vbias and real next stages, creep taken off), on the oscillator with the 2000 um tail, schematic with estimated wire loads. Local slopes between neighbouring points, in MHz/V:

| vctrl | 0.37 | 0.47 | 0.57 | 0.67 | 0.77 | 0.88 | 0.98 | 1.08 | 1.18 | 1.23 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, band 7 | 58 | 71 | 81 | 88 | 89 | 86 | 82 | 71 | 53 | 44 |
| ss_hot, band 10 | 53 | 67 | 79 | 88 | 91 | 89 | 81 | 70 | 52 | 41 |
| ff_cold, band 2 | 83 | 85 | 81 | 76 | 69 | 53 | 27 | 3 | -26 | -39 |

- At tt and ss_hot the gain peaks near 0.8 V and falls to about 55 MHz/V at 0.40 and 1.20 V, so the local gain at the ends of the compliance range is about 30 to 35% under the band's mean slope. The block testbench's seven-point segments (133 mV each) average this away and read 17 to 20%.
- At ff_cold the frequency peaks near 1.1 V and falls above it. A loop locked there would have its gain reversed.
- Cause, as far as read from the figures: the gate of each varactor swings about 0.65 V around vbias at ff_cold, so with vctrl near 1.2 V its lowest point sits about 0.5 V under the channel and the device reaches its accumulation side, whose capacitance rises again as vctrl rises. At tt and ss_hot the smaller swing reaches only the flat depletion region at the ends, which is the sag.
- The fold was not seen by benches/vco_tb.sp, which reads 15 to 20 ns after start with stand-in loads.

Not fixed. The ways out are a gate bias that keeps the lowest gate voltage above the accumulation side at ff_cold (a smaller coupling there, which costs swing at ss_hot), or a narrower gate swing spread between the corners, which is the amplitude question of the swing options note. The oscillator bench's kvco_flatness row and the model bench at ff_cold carry it.
