# Low bands at ss_hot short of swing

With the 800 um tail, band 0 at ss_hot had 0.38 V of single-ended swing and 0.35 V of varactor gate swing, and its Kvco deviation over 0.40 to 1.20 V was 39% against the specification's 30% (benches/vco_tb.sp at ss_hot, schematic). Swept over every band, the deviation fell by about 1.3 points a band and bands 0 to 7 were above 30%.

## Cause

At ss_hot the lowest bands are current-limited, not voltage-limited. The tank's parallel resistance falls with the frequency and with the loss of the closed bank switches, whose gates reach only vreg. The tail sits near 0.1 V in triode, so the core drew 2.7 mA at ss_hot however much the mirror asked for.

## Fix

The tail was widened from 800 to 2000 um at the same length and finger width. Band 0 at ss_hot now has 0.45 V of swing and 28% of Kvco deviation, and the core draws 3.15 mA there and 3.45 and 3.56 mA at tt and ff_cold. Bank switches 1.5 times wider gave 0.41 V and shortened the band step, so they were left as they were. The trials are in the note on how the oscillator swing is held.

The tail gate's capacitance grows with the tail, so the 50 kohm gate filter now settles with a time constant of about 0.45 us in place of 0.18 us (estimated from the gate area).
