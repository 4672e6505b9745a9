# Loop calibrated cold leaves the compliance range when hot

The logic bench's cold_then_hot case and the cold_hot run of model/spread.py calibrate the model at -40 C on the tt fit with the spread on, then warm it to 125 C at 1 C every 0.2 us. The model's oscillator drifts -0.24 MHz/C, so the band chosen cold (band 6, lock near 0.79 V) falls about 40 MHz by 125 C. That is more than the band's 29 MHz from 0.80 to 1.20 V, and vctrl runs to 1.71 to 1.80 V while lock is still asserted. A window then misses its count, lol is set, and with auto_cal the sequencer calibrates again at the new temperature and locks.

The DRIFT_MARGIN reset of 4 counts (5.5 MHz) covers the 3 MHz of drift in the band placement budget, not the 40 MHz that the oscillator bench measures over temperature. No fix is in the logic yet. The cause is the oscillator's frequency drift at fixed vctrl, which is the open vco_band_margin row, and the case stays in the logic bench as a listed miss until that drift is cut or the margin is raised to cover it.
