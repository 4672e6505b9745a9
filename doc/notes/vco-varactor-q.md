# Varactor Q under 10 after the coupling was raised

With the coupling capacitors at 4.05 pF and the gate resistors kept at about 2.3 kohm, the varactor bench of the drawn-block configuration (signoff sim signoff/sigtide_varactor.toml varactor, schematic) gave a differential Q of 6.4 to 20.7 at ff_cold and 7.3 to 23.0 at tt over 0.40 to 1.20 V, against at least 10. The varactor of 1.12 pF coupling and 5 kohm had given 12.6 to 64.6 at ff_cold.

- Cause: each gate resistor goes to vbias, which is an AC ground, and the gate node is tied to the tank through a capacitor far larger than the varactor. The resistor then sits almost directly across the tank, in parallel with the varactor's 65 to 170 fF, and it sets the Q wherever the varactor is depleted (vctrl 1.00 to 1.20 V).
- Fix: the gate resistors are 8.4 kohm (res_high_po, l = 9 um). The same bench deck, run directly with the corner headers, gave Q of 14.2 to 54.8 at ff_cold and 16.3 to 60.8 at tt.
- Cost: the gate mean now settles with a time constant of about 35 ns after start-up. The oscillator bench still reads from 15 to 20 ns. Short runs read at 115 to 120 ns gave frequencies 0.7 to 1.0 MHz higher at tt and 1.8 to 2.7 MHz higher at ss_hot, with Kvco within 0.7 MHz/V. Part of that is vbias itself, which is kicked by the gates' charge shift and recovers through its 12 kHz filter.
