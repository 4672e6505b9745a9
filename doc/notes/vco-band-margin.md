# Bands too narrow for the temperature drift (open)

The vco bench holds each band's range over 0.40 to 1.20 V against what band placement needs: the larger step to a neighbour at 0.80 V, the 14 MHz spread, and twice the sum of the -40 to 125 C drift and the 1.4 MHz count error. The row (vco_band_margin, at least 0 MHz) is missed at every corner, on the schematic:

| corner | drift, -40 to 125 C, band 8 at 0.80 V | range of band 0 | smallest margin |
|---|---|---|---|
| tt | -40.2 MHz | about 55 MHz | -68.5 MHz |
| ss_hot | -40.2 MHz | about 50 MHz | -73.1 MHz |
| ff_cold | -41.2 MHz | about 59 MHz | -65.8 MHz |

The figures are from `signoff sim signoff/sigtide.toml vco` after the oscillator and bank redesigns were merged.

- Cause: the drift at fixed vctrl is about 41 MHz, against the 3 MHz that the architecture's placement budget allows. The tank is voltage-limited, and the frequency moves 190 to 310 MHz per volt of single-ended swing (vco.swing_to_freq_mhz_per_v, vreg moved by a pull on the LDO's feedback tap), so the swing's change with temperature is a frequency input of its own. This is the case of DR21.
- The need is dominated by the drift term (about 85 MHz), so no band range near 64 MHz can meet it. Either the drift after calibration must be cut to a few MHz, or the band search must recalibrate over temperature, which changes the row's definition and is not for the bench to decide.
- The Kvco row misses at ss_hot in band 0 only (32.1% against 30%), where the single-ended swing falls to 0.38 V and the window narrows. The lock band at ss_hot (band 10) has 23.0%.

## With the compensation pair

The drift is the tank's capacitance at fixed swing and gate bias, not the swing (the note on the compensation pair sizing has the split). With sigtide_tcomp on the tank and vtc from the bias at each band's slope code, the bench reads the drift in every band that reaches 2.75 to 2.85 GHz at 0.80 V, each band in runs of its own at -40 and 125 C read after 100 ns, and the row is met at every corner:

| corner | bands measured | drift, -40 to 125 C | smallest margin |
|---|---|---|---|
| tt | 6 to 8 | -0.15 to -0.60 MHz | 8.72 MHz |
| ss_hot | 8 to 10 | -1.39 to +2.27 MHz | 2.31 MHz |
| ff_cold | 2 to 5 | +1.66 to +1.94 MHz | 9.97 MHz |

The figures are from `signoff sim signoff/sigtide.toml vco --corner C --out build/signoff/fit_vco_C` on commit 9723705, with the bank, the varactor pair and the compensation pair extracted. The same runs made the committed fits.
