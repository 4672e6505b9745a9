# Reference filter in the LDO, tried and taken out

We tried a low-pass on vref at the LDO's input pair, inside sigtide_ldo, to take the bias block's noise off vreg. It was commit c860673 on branch ldo and was reverted in the next commit, because the model bench at ff_cold no longer found its operating point. The circuit on the branch is the LDO as it was before.

## Design

| device | size | purpose |
|---|---|---|
| xrq0 to xrq9 | res_high_po_0p35, 10 x 170 um | about 1.7 Mohm in series from vref to the input gate |
| xcq | cap_mim_m3_1, 70 x 70 um | 9.8 pF to avss, about 30 times the input device's gate |
| xbs | pfet_01v8_lvt 2/0.5 um, n-well on vref | shorts the resistor string at start-up |
| xbr | pfet_01v8_lvt 0.42/20 um, gate on pb | charges the switch gate (ramp) from the LDO's own 20 uA bias |
| xbc | cap_mim_m3_1, 22 x 22 um | 1 pF on ramp |
| xbd | nfet_01v8 0.42/0.15 um, gate on enb | holds ramp at ground while en is low |

The corner is about 9.5 kHz at tt, 7.3 kHz at ss_hot and 12.5 kHz at ff_cold, from the resistor and capacitor corners and temperature. The resistor's own noise is 210 nV/rtHz at 125 C below the corner and about 3 nV/rtHz at vreg at 1 MHz. The capacitor takes the input pair's kickback (note on vref kickback) instead of the bias block's 100 kohm filter.

## Start-up with the filter alone

The bias block shares ldo_en with the LDO, so the filter starts charging only when the LDO is enabled, and the sequencer starts calibration 8448 reference cycles (84.5 us) later. With the filter alone, vreg settled to 1% 90, 118 and 69 us after en at tt, ss_hot and ff_cold (benches/bias_ldo_tb.sp with a 250 us start-up run, schematic), and it was still 19.6, 54.0 and 5.0 mV low when calibration started. At -121 MHz/V of pushing, 54 mV at ss_hot moves the chosen band about 6.5 MHz after calibration, against a drift allowance of 3 MHz.

The bypass fixed this. The ramp rises at 16 to 24 mV/us over the corners, so the switch opens slowly 30 to 40 us after en and is off with its gate at 1.5 to 1.9 V when calibration starts. vreg then settled to 1% in 20, 24 and 17 us and was 0.37, 0.40 and 0.13 mV low at the start of calibration.

## Loop-gain reading behind the filter

The testbench applied its loop-gain stimulus on vref. Behind the filter, only about 1e-4 of it reaches the input pair at the 17 to 43 MHz unity-gain frequency, and the bypass switch's junction and overlap capacitances couple about as much into the loop. Reading vcal_mid against the filtered node gave phase margins 2 to 14 deg too high. A stimulus put straight onto the filtered node through a 1 uF capacitor (1 fF in every other analysis) gave the phase margins of the unfiltered LDO to within 0.01 deg at every corner and load.

## Why it was taken out

The oscillator decks of the model bench start from a transient operating point with initial conditions on the tank. At ff_cold (-40 C) source stepping failed on every deck with the bypass, which left ramp at 0.29 V and vreg 61 mV low after ngspice's transient operating point. The model bench then chose band 1 instead of band 2, and its Kvco deck at 0.75 V was still in its operating point after 7 CPU minutes, so the run was stopped. The same find-band deck with the filter alone, or with the LDO as it was, converges by source stepping. The ramp node carries only tens of nA, so it is nearly floating in the operating point.

The filter alone converges but leaves vreg 54 mV low at the start of calibration at ss_hot, so neither version was kept. Either of these would let the filter return:

- a ramp node with a stiff final level, for example a ramp that drives the switch through two inverters and is pulled to avdd by the second inverter's output once it has switched;
- the bias and LDO enabled at the start of the first BIAS_WAIT, which gives the filter alone 166 us, more than six time constants at ss_hot, and needs no bypass.
