# Preset read before the oscillator settles

The figures of this note are from the oscillator before its varactor coupling was raised to 0.94, unless stated. The first loop bench preset vctrl from 20 ns calibration runs, and at tt the loop then locked about 80 mV below the preset (2.5 us closed loop, schematic). That is about 7 MHz of frequency error at the start.

- Cause: the oscillator is far from settled 20 ns after its start. A 500 ns calibration-mode run at tt in band 7 on the 0.80 V tap (schematic) read 2.8076 GHz over 10 to 20 ns and 2.8125 GHz over 480 to 490 ns, still rising by 0.5 MHz every 100 ns. The same run at ss_hot in band 10 rose by 5.4 MHz. Two states move:
  - The varactor gate bias (then 4.2 kohm to vbias with 1.1 pF of coupling) was within about 1 mV of vbias from 30 ns on. The present varactor, with 8.4 kohm and 4.1 pF, settles with a time constant of about 35 ns.
  - The gate of the 4 mA tail device in sigtide_vco_core is kicked up by about 30 mV as the tank swing builds, because the tail node's mean moves and the tail's gate-drain capacitance couples it onto the gate. It returns through the 44.6 kohm gate resistor with a time constant of about 250 ns, and the frequency follows it at about 0.57 MHz per mV. The kick depends on where the tank starts: with the tank nodes started at the core's own DC common mode (0.79 V instead of 0.71 V) it was 9 mV in a 100 ns run.
- Fix in the bench: the three calibration points of the chosen band are read from 80 to 90 ns, after the gate bias settles, and only the band search reads early. The taps move by about 8 mV in the first 30 ns while the LDO takes up the oscillator's current, so the read takes the mean vctrl of its own window, not the tap's nominal voltage. The tail-gate recovery is a property of the oscillator and is not waited out, because it would take about 1 us a run.

The preset row (preset_error_mv, at most 30 mV) compares the preset with the locked vctrl of the settling run, whose oscillator is the calibration curve itself. It therefore checks the preset rule and the loop's static offsets, not the oscillator drift after the read. That drift is printed by the run in lock. lock_freq_offset_ppm is the mean output frequency over its ten reference cycles from 120 ns, started at the locked vctrl, and lock_preset_error_mv is the same offset divided by Kvco, the vctrl error of the preset as the transistor oscillator sees it at that time. The oscillator goes on speeding up after that, so the preset error against a transistor loop settled for microseconds would be larger still.

With the present oscillator, lock_preset_error_mv was 21.2 mV at tt, 26.9 mV at ss_hot and -68.3 mV at ff_cold (loop bench, schematic).
