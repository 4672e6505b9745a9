# Varactor p-well path

Both varactor pairs (sigtide_varactor and sigtide_tcomp) are nfet_01v8 devices in deep n-well with source, drain and p-well on the control net. Near the top of the control range the channel is depleted, and the gate's charge is imaged in the p-well under it. That current reaches the control net only through the p-well to the taps, so the p-well's resistance is in series with the varactor's capacitance where the capacitance is smallest. Neither netlist holds it (Design review of the architecture, DR37).

- Cause: the kit's nfet_01v8 model (rbodymod = 1) gives every instance five fixed 50 ohm body resistors, 25 ohm from the channel to the body terminal whatever the device's size. The schematic's one instance a side gets 25 ohm. Magic extracts every finger as its own device, so the extraction gets one network a finger (25/nf ohm a side) and no p-well resistance. The p-well in deep n-well is about 3.8 kohm per square, and the previous drawing tapped it on one edge only, 0.40 um below fingers 4 um (varactor pair) and 3.55 um (compensation pair) long.
- Fix: both pairs are redrawn in short fingers with a tap row below the diffusions and one above the gate bar, joined by a tap down each outer side and by metal 1 on the centre line. The main pair is also 1.25 times as strong (DR36). A bench of our own sets the body resistors of every device from the drawn path and checks Q against the same bar of 10.
- Check: rows varactor_body_q and tcomp_body_q in the two cell configurations.

## Redraw

| pair | width a side | fingers | coupling MIM | gate resistor | cell |
|---|---|---|---|---|---|
| sigtide_varactor | 115 um (was 92) | 50 of 2.3 um (was 23 of 4 um) | 50.33 um square, about 5.1 pF | res_high_po_0p35 l = 7, 7.9 kohm at tt | 6783 um2 |
| sigtide_tcomp | 56.8 um | 40 of 1.42 um (was 16 of 3.55 um) | 35 um square | res_high_po_0p35 l = 12 | 3753 um2 |

The coupling MIMs grow with the varactor and the gate resistors shrink by the same factor, so the gate still sees 0.94 of the swing and the resistor's share of the loss is kept. The lower tap row is 0.30 um from the diffusion, and the upper one 0.74 um (the 0.16 um gap to the poly bar, the bar, and the implant space). The gate strap's landing on the bar is 0.38 um tall, so the upper row fits over it.

## Estimate

The sheet is the kit's p-well resistor in deep n-well, sky130_fd_pr__res_iso_pw. Its sheet is sw_pw_rs in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice` (3816 ohm), `parameters_res_high.spice` (4850 ohm) and `parameters_res_low.spice` (2800 ohm) at corner_factor 1. The older library carries the same nominal as rspwres in `libs.tech/ngspice/r+c/res_typical__cap_typical.spice`. The model in `continuous/models_resistors.spice` adds a temperature term (vvt 3.531e-3/K and ut 7.238e-6/K2 about 30 C) and a term of 0.0302/V for the deep n-well's reverse bias, which here is vreg 1.45 V less the control voltage. The sheet at 1.20 V is then 3804 ohm at tt, 6845 ohm at ss_hot and 2224 ohm at ff_cold.

Each finger owns a stripe of p-well one finger pitch (0.83 um) wide. Its body current leaves the channel evenly along the finger's width L and splits between the tap rows at distances a and b beyond its ends. Taking the mean potential over the channel per unit current, the path is

    R = Rs / pitch * ((a + L/2) (L/2 + b) / (a + L + b) - L/6)

which is L/12 for taps right at both ends and a + L/3 for one row only. The fingers of a side are in parallel.

| drawing | squares a finger | path a side at 1.20 V, tt / ss_hot / ff_cold |
|---|---|---|
| varactor pair, one tap row (4 um fingers) | 2.088 | 345 / 621 / 202 ohm |
| compensation pair, one tap row (3.55 um fingers) | 1.908 | 454 / 816 / 265 ohm |
| varactor pair, short fingers | 0.527 | 40.1 / 72.1 / 23.4 ohm |
| compensation pair, short fingers | 0.432 | 41.1 / 73.9 / 24.0 ohm |

The estimate leaves out the thinner p-well under the n+ strips and the field oxide, which raises the path, and the outer side taps and the spreading below the surface, which lower it.

## How the bench applies it

The kit's sky130_fd_pr__nfet_01v8 subcircuit passes only the geometry to its BSIM4 device, and an ideal resistor in the cell would fail LVS. benches/varactor_body.py therefore sets the five body resistors of every varactor device by `alter` (rbpb, rbpd, rbps, rbdb and rbsb, each twice the device's share of the path, which gives the path from the channel to the body terminal) and reads them back. It finds the devices in the netlist it is given: the fingers of the extraction in `signoff run`, each with the full finger path, and the schematic's two devices under `signoff sim --schematic`, each with the path a side. signoff refuses a command that does not read the netlist it hands over, so the rows judge the extraction. The schematic is the safer figure, because the extraction adds lossless wiring capacitance at the gates.

## Results

Lowest Q over the control range (vctrl 0.40 to 1.20 V, vtc 0.20 to 1.20 V) at 2.8 GHz, vbias 1.30 V and vreg 1.45 V. Every run is benches/varactor_body.py (or benches/varactor_tb.sp and benches/tcomp_tb.sp for the kit's network on the extraction, which give the same figures). "Kit network" leaves the body resistors at the kit's 50 ohm. The one-row drawing is commit cd5823f, the short fingers commit 963cf9d. The lowest Q is at 1.20 V except where marked.

| pair and drawing | netlist | body | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| varactor pair, one tap row | schematic | kit network | 16.28 | 20.94 | 14.24 |
| varactor pair, one tap row | schematic | p-well path | 3.56 | 4.15 | 4.42 |
| varactor pair, one tap row | extracted | kit network | 34.85 | 42.60 | 29.75 (1.10 V) |
| varactor pair, one tap row | extracted | p-well path | 5.22 | 5.91 | 6.46 |
| varactor pair, short fingers | schematic | kit network | 14.87 | 19.18 | 13.03 |
| varactor pair, short fingers | schematic | p-well path | 11.84 | 11.02 | 13.39 |
| varactor pair, short fingers | extracted | kit network | 37.44 | 45.40 | 32.09 (1.10 V) |
| varactor pair, short fingers | extracted | p-well path | 17.36 | 15.73 | 19.67 |
| compensation pair, one tap row | schematic | kit network | 15.98 | 20.33 | 13.87 |
| compensation pair, one tap row | schematic | p-well path | 3.80 | 4.16 | 4.74 |
| compensation pair, one tap row | extracted | kit network | 29.54 | 36.07 | 25.21 (1.10 V) |
| compensation pair, one tap row | extracted | p-well path | 5.72 | 6.05 | 7.12 |
| compensation pair, short fingers | schematic | kit network | 16.15 | 20.46 | 14.03 |
| compensation pair, short fingers | schematic | p-well path | 14.09 | 14.48 | 14.15 |
| compensation pair, short fingers | extracted | kit network | 32.95 | 39.84 | 28.21 (1.10 V) |
| compensation pair, short fingers | extracted | p-well path | 22.40 | 22.32 | 22.56 |

On the schematic with the path, from the corner headers of build/corners outside signoff, the short-finger pairs give 10.90 and 13.62 at ss_cold, 14.82 and 16.41 at ff_hot, 11.24 and 14.10 at cold_high_rc, and 13.98 and 15.47 at hot_low_rc (varactor pair first).

The varactor pair has little margin. On the schematic with the path scaled by 1.5, its lowest Q is 8.47 at ss_hot and 8.42 at ss_cold (7.00 and 6.89 with twice the path), while the compensation pair keeps 11.90 and 11.46 (10.14 and 9.90). The oscillator bench uses the extracted pairs with the kit's network, so its tank Q is about twice what the path allows until its decks set the body resistors in the same way.

## Extracted against schematic Q of the compensation pair

On the one-row drawing (56.8 um in 16 fingers) at ff_cold the extraction gave 25.2 and the schematic 13.9. Both causes are now measured on that schematic (benches/varactor_body.py, vtc 0.20 to 1.20 V):

| schematic run at ff_cold | lowest Q | C at 1.20 V |
|---|---|---|
| as drawn, kit network | 13.87 | 41.6 fF |
| with the extraction's 25 wiring capacitors | 20.52 | 60.0 fF |
| with those capacitors and one kit network a finger | 25.21 (1.10 V) | 60.0 fF |
| extracted netlist, kit network | 25.21 (1.10 V) | 60.0 fF |

The wiring (about 18.5 fF of differential capacitance at the gates, to avss and to vtc) adds susceptance without loss, and the 16 networks in parallel cut the body resistance 16 times. Together they give the extracted figure exactly. The wiring is real and stays in the extracted rows. The networks a finger are the kit's assumption, which the p-well path now replaces on every finger.
