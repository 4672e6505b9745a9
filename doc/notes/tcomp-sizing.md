# Compensation pair sizing

The LC oscillator's frequency at fixed vctrl falls about 31 to 45 MHz from -40 to 125 C in the bands that hold the spread, and the band placement allows 3 MHz. sigtide_tcomp is a small varactor pair on the tank whose source, drain and p-well sit on vtc, a voltage from sigtide_bias that rises with temperature. As vtc rises, the pair's gate-to-channel bias falls, its capacitance falls and the frequency rises. The slope of vtc has a 2-bit trim (0.85, 1.00, 1.15 and 1.30 times the code 1 slope), and the sequencer sets it from the calibrated band.

The pair is sized so that with the band's code, at most 3 MHz is left in every band that reaches 2.75 to 2.85 GHz at 0.80 V, at the tt, ss and ff models with each corner's supply.

| part | size |
|---|---|
| varactors xvarp, xvarn | nfet_01v8, w = 56.8 um, l = 0.5 um, 16 fingers of 3.55 um |
| coupling xcp, xcn | cap_mim_m3_1, 35 by 35 um |
| gate bias xrp, xrn | res_high_po_0p35, l = 12 um (about 11 kohm) |
| bank's fixed capacitor xcfix | cap_mim_m3_1, 17.65 by 17.65 um (18.9 um before the pair) |

## Slope code per band

The table is committed as model/fits/vtc_trim.txt, one line of band and code each, and the benches read it from there. The finer bank and the stronger varactor renumbered the bands and moved the drift, so the table was set again from the oscillator bench's drift runs (note on the finer bank). Bands 0, 1 and 14, 15 reach the spread range in no corner and take the code of their neighbours. The sections below describe the sizing on the first drawn bank and varactor, with its own band numbers.

| band | 0 to 6 | 7 to 15 |
|---|---|---|
| vtc_trim code | 1 | 2 |

## Sizing runs

model/tcomp_sizing.py runs the oscillator as the vco bench holds it (bias, LDO and gate bias at temperature, real next stages, vctrl through 200 ohm and the loop filter) with vtc held by a source through 10 kohm and the bias's 12.8 pF output capacitor. Each point is one run of 42.5 ns (trap, 7 ps steps, about 50 a cycle) at vctrl 0.80 V, read over its last 2.5 ns. The runs went through `signoff sim` with a bench entry for the script, so the bank, the varactor pair and the compensation pair are extracted and the other blocks are schematics. Each corner ran its own process and supply (1.8, 1.71 and 1.89 V) at -40, 27 and 125 C.

vtc from the bias (schematic, tt) is 0.596 V at 27 C for every code, and 0.351, 0.306, 0.261 and 0.216 V at -40 C and 0.990, 1.057, 1.124 and 1.191 V at 125 C for codes 0 to 3. At ss_hot and ff_cold the code 1 ends are 0.304/1.046 V and 0.309/1.074 V (bench tcomp_temp), and the other codes are scaled about 0.596 V by their slope ratio. The drift for a code is read from each temperature's points by a quadratic through the nearest three.

### First pair: 48 um in 12 fingers, 32 um MIMs

This was the provisional drawing, with the fixed capacitor at 17.8 um. Frequency in MHz at vctrl 0.80 V:

| corner | band | -40 C, 0.30 V | -40 C, 0.45 V | -40 C, 0.70 V | 27 C, 0.55 V | 27 C, 0.70 V | 27 C, 0.85 V | 125 C, 0.70 V | 125 C, 1.05 V | 125 C, 1.30 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 2753.84 | 2759.01 | 2770.16 | 2747.35 | 2754.03 | 2760.73 | 2732.83 | 2747.17 | 2752.82 |
| tt | 6 | 2784.01 | 2789.36 | 2800.83 | 2777.36 | 2784.24 | 2791.07 | 2762.34 | 2776.99 | 2782.75 |
| tt | 7 | 2814.21 | 2819.79 | 2831.55 | 2807.38 | 2814.45 | 2821.46 | 2791.82 | 2806.80 | 2812.71 |
| tt | 8 | 2847.79 | 2853.58 | 2865.63 | 2840.82 | 2848.03 | 2855.20 | 2824.66 | 2839.96 | 2846.02 |
| ss_hot | 8 | 2766.42 | 2771.88 | 2783.83 | 2758.71 | 2765.85 | 2773.03 | 2741.75 | 2756.86 | 2762.38 |
| ss_hot | 9 | 2800.53 | 2806.22 | 2818.48 | 2792.53 | 2799.90 | 2807.25 | 2774.88 | 2790.34 | 2796.01 |
| ss_hot | 10 | 2836.17 | 2842.10 | 2854.74 | 2827.96 | 2835.52 | 2843.01 | 2809.57 | 2825.36 | 2831.17 |
| ss_hot | 11 | 2872.99 | 2879.12 | 2892.16 | 2864.42 | 2872.20 | 2879.91 | 2845.22 | 2861.36 | 2867.35 |
| ss_hot | 12 | 2911.40 | 2917.84 | 2931.27 | 2902.61 | 2910.58 | 2918.46 | 2882.59 | 2899.09 | 2905.21 |
| ff_cold | 0 | 2710.15 | 2714.89 | 2725.06 | 2705.06 | 2711.19 | 2717.34 | 2692.71 | 2706.05 | 2711.76 |
| ff_cold | 1 | 2733.99 | 2738.88 | 2749.34 | 2728.81 | 2735.08 | 2741.40 | 2716.12 | 2729.70 | 2735.55 |
| ff_cold | 2 | 2759.82 | 2764.87 | 2775.53 | 2754.52 | 2760.89 | 2767.36 | 2741.41 | 2755.28 | 2761.27 |
| ff_cold | 3 | 2785.12 | 2790.26 | 2801.24 | 2779.61 | 2786.23 | 2792.80 | 2766.15 | 2780.33 | 2786.42 |
| ff_cold | 4 | 2813.79 | 2819.15 | 2830.42 | 2808.23 | 2814.99 | 2821.74 | 2794.29 | 2808.76 | 2815.00 |

Drift from -40 to 125 C in MHz, at vtc held at 0.70 V and with vtc from the bias at each code (codes 2 and 3 reach below the lowest point at -40 C):

| corner | band | vtc 0.70 V | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|---|---|
| tt | 5 | -37.33 | -10.23 | -6.64 | -3.43 | -0.60 |
| tt | 6 | -38.49 | -10.68 | -7.00 | -3.70 | -0.79 |
| tt | 7 | -39.73 | -11.20 | -7.40 | -3.98 | -0.95 |
| tt | 8 | -40.97 | -11.74 | -7.82 | -4.29 | -1.14 |
| ss_hot | 8 | -42.08 | -13.55 | -9.81 | -6.51 | -3.64 |
| ss_hot | 9 | -43.60 | -14.32 | -10.46 | -7.03 | -4.04 |
| ss_hot | 10 | -45.17 | -15.06 | -11.08 | -7.54 | -4.44 |
| ss_hot | 11 | -46.94 | -16.01 | -11.91 | -8.26 | -5.05 |
| ss_hot | 12 | -48.68 | -16.85 | -12.61 | -8.81 | -5.46 |
| ff_cold | 0 | -32.35 | -7.08 | -3.67 | -0.61 | 2.10 |
| ff_cold | 1 | -33.22 | -7.34 | -3.85 | -0.70 | 2.10 |
| ff_cold | 2 | -34.12 | -7.69 | -4.09 | -0.86 | 2.03 |
| ff_cold | 3 | -35.09 | -7.99 | -4.34 | -1.05 | 1.88 |
| ff_cold | 4 | -36.13 | -8.34 | -4.57 | -1.17 | 1.87 |

The pair is too small: even code 3 leaves 3.6 to 5.1 MHz at ss_hot.

### Second pair: 64 um in 16 fingers, 37 um MIMs

The fixed capacitor was 17.45 um. Frequency in MHz at vctrl 0.80 V:

| corner | band | -40 C, 0.20 V | -40 C, 0.30 V | -40 C, 0.40 V | -40 C, 0.60 V | 27 C, 0.60 V | 125 C, 0.60 V | 125 C, 0.95 V | 125 C, 1.10 V | 125 C, 1.25 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 2745.40 | 2747.97 | 2751.82 | 2762.38 | 2746.67 | 2726.05 | 2745.80 | 2753.12 | 2758.18 |
| tt | 6 | 2775.29 | 2777.97 | 2781.95 | 2792.84 | 2776.63 | 2755.38 | 2775.58 | 2783.04 | 2788.23 |
| tt | 7 | 2805.25 | 2808.00 | 2812.13 | 2823.37 | 2806.66 | 2784.66 | 2805.37 | 2813.01 | 2818.37 |
| tt | 8 | 2838.40 | 2841.32 | 2845.61 | 2857.19 | 2840.01 | 2817.32 | 2838.49 | 2846.31 | 2851.80 |
| ss_hot | 8 | 2760.33 | 2762.96 | 2767.06 | 2778.54 | 2760.80 | 2737.14 | 2758.21 | 2765.77 | 2770.77 |
| ss_hot | 9 | 2794.17 | 2796.96 | 2801.24 | 2813.02 | 2794.69 | 2770.20 | 2791.77 | 2799.51 | 2804.60 |
| ss_hot | 10 | 2829.59 | 2832.50 | 2836.92 | 2849.15 | 2830.20 | 2804.79 | 2826.86 | 2834.78 | 2840.04 |
| ss_hot | 11 | 2866.08 | 2869.16 | 2873.82 | 2886.38 | 2866.74 | 2840.34 | 2862.96 | 2871.06 | 2876.48 |
| ff_cold | 1 | 2723.66 | 2726.03 | 2729.59 | 2739.37 | 2725.63 | 2707.28 | 2725.66 | 2732.76 | 2737.97 |
| ff_cold | 2 | 2749.18 | 2751.63 | 2755.28 | 2765.30 | 2751.17 | 2732.37 | 2751.14 | 2758.37 | 2763.72 |
| ff_cold | 3 | 2774.14 | 2776.66 | 2780.45 | 2790.74 | 2776.21 | 2756.89 | 2776.08 | 2783.46 | 2788.93 |
| ff_cold | 4 | 2802.47 | 2805.07 | 2809.00 | 2819.59 | 2804.70 | 2784.75 | 2804.37 | 2811.92 | 2817.54 |
| ff_cold | 5 | 2828.85 | 2831.53 | 2835.58 | 2846.44 | 2831.13 | 2810.63 | 2830.70 | 2838.41 | 2844.17 |

Drift from -40 to 125 C in MHz:

| corner | band | vtc 0.60 V | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|---|---|
| tt | 5 | -36.33 | -1.86 | 2.71 | 6.84 | 10.53 |
| tt | 6 | -37.46 | -2.10 | 2.60 | 6.84 | 10.64 |
| tt | 7 | -38.71 | -2.36 | 2.47 | 6.84 | 10.75 |
| tt | 8 | -39.87 | -2.60 | 2.38 | 6.90 | 10.94 |
| ss_hot | 8 | -41.40 | -4.88 | -0.12 | 4.13 | 7.88 |
| ss_hot | 9 | -42.82 | -5.37 | -0.46 | 3.93 | 7.80 |
| ss_hot | 10 | -44.36 | -5.84 | -0.79 | 3.73 | 7.73 |
| ss_hot | 11 | -46.04 | -6.49 | -1.26 | 3.43 | 7.59 |
| ff_cold | 1 | -32.09 | 0.51 | 5.00 | 9.10 | 12.83 |
| ff_cold | 2 | -32.93 | 0.39 | 4.98 | 9.19 | 13.01 |
| ff_cold | 3 | -33.85 | 0.28 | 4.99 | 9.31 | 13.23 |
| ff_cold | 4 | -34.84 | 0.15 | 4.99 | 9.43 | 13.46 |
| ff_cold | 5 | -35.81 | 0.02 | 4.98 | 9.53 | 13.66 |

The frequency sensitivity to vtc at vctrl 0.80 V, over every band and corner, is 24 to 31 MHz/V from 0.20 to 0.30 V, 36 to 47 MHz/V from 0.30 to 0.40 V and 49 to 63 MHz/V from 0.40 to 0.60 V at -40 C, and 53 to 65 MHz/V from 0.60 to 0.95 V, 47 to 54 MHz/V from 0.95 to 1.10 V and 33 to 38 MHz/V from 1.10 to 1.25 V at 125 C. The C-V curve flattens at both ends of the range, in strong inversion when cold and near depletion when hot, and each code moves the drift by about 4.5 MHz. With this pair ff_cold sits at code 0 and ss_hot at code 1, but tt falls between two codes and is left with 1.9 to 2.7 MHz.

### Chosen pair: 56.8 um in 16 fingers, 35 um MIMs

The drift without compensation hardly depends on the pair, and each code's compensation grows with the pair's size, so the drift at a code is taken as the held-vtc drift plus a scale times the second pair's compensation. The worst band at its best code, with band 5 shared by ff_cold and tt and band 8 by tt and ss_hot, is 2.38 MHz at a scale of 1, 2.29 MHz at 0.95 and 1.78 to 1.85 MHz at 0.885 to 0.89. The pair was drawn at 0.8875 of the second (56.8 um, with the MIM scaled so the coupling ratio stays), and the fixed capacitor at 17.65 um gives up its mean capacitance.

With the 40 ns reads, the second pair's runs scaled by 0.8875 gave, at codes 1 for bands 0 to 5, 2 for 6 to 10 and 3 for 11 to 15, in MHz:

| corner | bands and drift |
|---|---|
| ff_cold | 1 to 5 at code 1: 0.82, 0.71, 0.62, 0.51, 0.39 |
| tt | 5 at code 1: -1.69; 6 to 8 at code 2: 1.85, 1.71, 1.63 |
| ss_hot | 8 to 10 at code 2: -0.99, -1.34, -1.68; 11 at code 3: 1.55 |

The vco bench on that table (40 ns reads, schematic with the bank and both pairs extracted) gave 1.88, 1.75 and 1.66 MHz in bands 6 to 8 at tt and -0.92, -1.26 and -1.65 MHz in bands 8 to 10 at ss_hot, within 0.1 MHz of the scaled figures.

## Settled drift

Every run above read the frequency 40 ns after the start, as the vco bench did. A run of 160 ns, read in 3 ns windows, shows that vreg is still recovering from the oscillator's start-up then, from below when cold (1.420 V at 10 ns, 1.441 V at 40 ns, 1.444 V settled at tt) and from above when hot (1.484, 1.462 and 1.458 V), and the frequency follows it. The drift read at 40 ns is therefore low. Chosen pair, vtc from the bias, frequency in MHz (bands 6, 9 and 3 at their codes of the first table, code 2 at tt and ss_hot and code 1 at ff_cold):

| corner | band | read at | -40 C | 125 C | drift |
|---|---|---|---|---|---|
| tt | 6 | 40 ns | 2776.393 | 2778.305 | 1.91 |
| tt | 6 | 80 ns | 2775.827 | 2778.886 | 3.06 |
| tt | 6 | 155 ns | 2775.767 | 2778.935 | 3.17 |
| ss_hot | 9 | 40 ns | 2793.817 | 2792.593 | -1.22 |
| ss_hot | 9 | 80 ns | 2791.103 | 2793.027 | 1.92 |
| ss_hot | 9 | 155 ns | 2790.847 | 2793.148 | 2.30 |
| ff_cold | 3 | 40 ns | 2777.712 | 2778.354 | 0.64 |
| ff_cold | 3 | 80 ns | 2777.655 | 2778.725 | 1.07 |
| ff_cold | 3 | 155 ns | 2777.639 | 2778.727 | 1.09 |

To save CPU, the bands of one code were first stepped in one run a temperature, 15 ns apart. At tt this read +1.88, +2.80 and +6.05 MHz in bands 6 to 8 against +1.88, +1.75 and +1.66 MHz from runs of their own, since the bank settles differently cold and hot after a band change, so every band keeps runs of its own. Runs of drift alone with the read at 25, 40, 80 and 160 ns gave -0.19, +1.88, +3.07 and +3.18 MHz in band 6 at tt. The 40 ns reads are 1.30, 3.52 and 0.45 MHz low at tt, ss_hot and ff_cold, and the vco bench now reads the drift at 100 ns. The drift without compensation is low by the same amounts, since the recovery comes from the LDO and not from the pair, so the figures of 32 to 49 MHz in the tables above are about 31 to 45 MHz settled.

With those offsets added to the second pair's runs scaled by 0.8875, the first table (codes 1, 2 and 3) left up to 2.9 MHz (band 8 at tt), and the codes were set again. A pair of 0.80 of the second would leave 1.46 MHz at best against 1.84 MHz for the drawn one, which was not worth a redraw at this stage. Expected settled drift at the chosen codes, in MHz:

| corner | bands and drift |
|---|---|
| ff_cold | 1 to 5 at code 1: 1.27, 1.16, 1.07, 0.96, 0.84 |
| tt | 5 to 8 at code 1: -0.39, -0.62, -0.87, -1.08 |
| ss_hot | 8 and 9 at code 1: -1.25, -1.71; 10 and 11 at code 2: 1.84, 1.38 |

## Oscillator bench with the pair

`signoff sim signoff/sigtide.toml vco --corner C` on commit 99ad7ec (bank, varactor pair and compensation pair extracted, other blocks schematic with estimated wire loads), with vtc from the bias at each band's code and the drift read at 100 ns. The figures before are from the clean-clone run of dd2bfe9, without the pair.

| row | limit | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|---|
| range_low, band 0 at 0.40 V (GHz) | at most 2.75 | 2.589 / 2.582 | 2.480 / 2.499 | 2.700 / 2.674 |
| range_high, band 15 at 1.20 V (GHz) | at least 2.85 | 3.137 / 3.127 | 3.023 / 3.058 | 3.245 / 3.199 |
| band_overlap (MHz) | at least 14 | 29.7 / 29.3 | 26.9 / 24.8 | 32.0 / 31.1 |
| kvco_flatness, worst band (%) | at most 30 | 25.3 / 28.3 | 29.5 / 30.9 | 22.5 / 25.4 |
| vco_varactor_oxide (V) | at most 1.98 | 1.554 / 1.545 | 1.423 / 1.423 | 1.627 / 1.619 |
| vco_switch_oxide (V) | at most 1.98 | 1.607 / 1.598 | 1.548 / 1.547 | 1.631 / 1.623 |
| vco_tcomp_oxide (V) | at most 1.98 | / 1.692 | / 1.723 | / 1.695 |
| vco_band_margin (MHz) | at least 0 | -69.7 / 7.49 | -74.7 / 3.05 | -64.6 / 11.23 |
| varactor gate, absolute peak (V) | | / 2.016 | / 1.889 | / 2.099 |
| CPU of the bench (min) | | 13.1 / 21.1 | 12.4 / 19.7 | 14.0 / 22.0 |

Drift from -40 to 125 C at 0.80 V after compensation, in MHz:

| corner | band, code, drift | vtc at -40 and 125 C |
|---|---|---|
| tt | 6, 1, -0.76; 7, 1, -0.98; 8, 1, -1.17 | 0.307 and 1.059 V |
| ss_hot | 8, 1, -1.38; 9, 1, -1.79; 10, 2, +1.88 | 0.259 (code 2) and 1.113 V (code 2) |
| ff_cold | 2, 1, +1.18; 3, 1, +1.11; 4, 1, +0.98; 5, 1, +0.85 | 0.310 and 1.076 V |

The worst band is within 1.9 MHz at every corner, against 3 MHz. The lock band is 7 at 0.672 V at tt, 9 at 0.826 V at ss_hot and 4 at 0.649 V at ff_cold.

- At tt the band ends moved down 7 to 10 MHz with the fixed capacitor cut to 17.65 um. At ss_hot they are 19 to 35 MHz higher and at ff_cold 26 to 46 MHz lower, because the pair now takes out most of the change from 27 C.
- kvco_flatness grew by 3.0 points at tt, 1.4 at ss_hot, where it misses 30% in band 0, and 2.9 at ff_cold. A band 0 run on its own at ss_hot (no lead or creep correction) read 28.5% with vtc from the bias and 28.7% with vtc held at 0.596 V, so the pair's hot bias is not the cause, and the bench's 30.9% comes with its lead and creep corrections. The cause is not found yet.
- The pair's gates reach 1.72 V above vtc at worst, in the -40 C drift runs where vtc is lowest.
- Each run's curves.txt carries the largest drift in the header that model/oscillator_fit.py reads: -1.17, +1.88 and +1.18 MHz at tt, ss_hot and ff_cold.
- The first bench run, on the first code table with the drift read at 40 ns, gave band_margin 6.07 and 2.44 MHz and CPU 16.6 and 15.3 minutes at tt and ss_hot. The two runs a band at 102.5 ns now cost 4.2 minutes at tt, and the band runs took about 12% longer than in that run on the shared machine.

## Pair on vtc, cold and hot

benches/tcomp_temp_tb.sp (bench tcomp_temp in signoff/sigtide.toml, about 2 s of CPU for three corners) runs sigtide_bias at slope code 1 with the drawn pair on vtc, vbias held at 1.30 V and vreg at 1.45 V, and prints the pair's differential capacitance at 2.8 GHz at -40 and 125 C. Row tcomp_fall asks 40 to 80 fF of fall.

| corner | vtc at -40 / 125 C | C at -40 / 125 C | fall |
|---|---|---|---|
| tt | 0.306 / 1.057 V | 123.9 / 71.9 fF | 52.0 fF |
| ss_hot | 0.304 / 1.046 V | 124.5 / 71.4 fF | 53.0 fF |
| ff_cold | 0.309 / 1.074 V | 123.1 / 71.8 fF | 51.2 fF |

The fault tests/faults/vtc_slope_inputs_swapped.patch swaps the inputs of the bias's slope amplifier. vtc then falls from 1.44 to 1.57 V cold to about 0.1 V hot, the fall reads -53.6 to -58.9 fF and the row fails at every corner.
