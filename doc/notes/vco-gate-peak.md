# Varactor gate peak above 1.98 V at ff_cold

With 2 pF coupling capacitors and 120 um varactors, the vco bench measured a gate peak of 2.04 V at ff_cold (schematic, band 5 to 6). vbias is 1.356 V there and the tank swing is 0.72 to 0.75 V single-ended, against 0.66 to 0.72 V at tt.

- Cause: the tank is voltage-limited, and the lvt core is strongest at ff_cold, so the swing is largest where the replica threshold, and hence vbias, is highest. The gate sees about 0.86 of the tank swing through 2 pF.
- Fix: the coupling capacitors are 1.12 pF (23.3 um square) and the varactors 136 um wide, which keeps Kvco near 80 MHz/V. The gate now sees about 0.75 of the swing. The peak is largest at vctrl = 1.20 V, where the varactor is depleted and divides least, and in band 15, where the swing is largest.
- Cost: the smaller gate swing narrows the tuning window, so the Kvco deviation over 0.40 to 1.20 V rose from about 24% to about 30% at tt. The two rows pull against each other until the swing spread between ss_hot and ff_cold is reduced.

## Gate minus vctrl

The oxide of the varactor sees the gate minus vctrl, since source, drain and p-well are all on vctrl, so the 1.98 V rule is held on that difference and the absolute gate peak is printed beside it (Design review of the architecture, DR14). That freed the coupling to rise. The coupling capacitors are now 4.05 pF (45 um square) with 92 um varactors, so the gate sees 0.94 of the tank swing. The difference peaks at vctrl 0.40 V, where it is vbias minus 0.40 V plus the gate swing. Its largest values and the absolute peaks from the oscillator bench are in the design note. The absolute peak goes above 1.98 V at ff_cold, ss_cold and tt in the upper bands, with no oxide above 1.68 V.
