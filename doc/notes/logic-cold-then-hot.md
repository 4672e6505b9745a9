# Loop calibrated cold leaves the compliance range when hot

The logic bench's cold_then_hot case and the cold_hot run of model/spread.py calibrate the model at -40 C on the tt fit with the spread on, then warm it to 125 C at 1 C every 0.2 us. The model's oscillator drifts -0.24 MHz/C, so the band chosen cold (band 6, lock near 0.79 V) falls about 40 MHz by 125 C. That is more than the band's 29 MHz from 0.80 to 1.20 V, and vctrl runs to 1.71 to 1.80 V while lock is still asserted. A window then misses its count, lol is set, and with auto_cal the sequencer calibrates again at the new temperature and locks.

The DRIFT_MARGIN reset of 4 counts (5.5 MHz) covers the 3 MHz of drift in the band placement budget, not the 40 MHz that the oscillator bench measures over temperature. No fix is in the logic yet. The cause is the oscillator's frequency drift at fixed vctrl, which is the open vco_band_margin row, and the case stays in the logic bench as a listed miss until that drift is cut or the margin is raised to cover it.

## Attempts

1. DRIFT_MARGIN at the measured drift. With 29 counts (40 MHz over 1.37 MHz a count) written before enable, every calibration ends in cal_fail with cause 3, no band fits, at the tt fit (lock_tt and cold_then_hot) and at the ss_hot fit (lock_ss_hot). A copy of benches/logic/logic_tb.sv with that one register write was run outside the project (not committed). A band spans about 60 MHz over 0.40 to 1.20 V, and the spread's 14 MHz plus twice 40 MHz does not fit in it.

2. Less drift in the model. The same case on copies of the tt fit with the oscillator's drift at a half and at a quarter of the measured figure (20 and 10 MHz over 165 C) still fails: vctrl reaches 1.23 V while warming at a half, and at a quarter the hot triangle runs from 0.98 to 1.26 V. A band is accepted with 5.5 MHz of margin at each spread end, so the drift after calibration must stay inside the placement budget's 3 MHz, or the margin must grow by the drift, which attempt 1 shows no band can give.

No third attempt has been made in the logic. The drift is the oscillator's (row vco_band_margin), and the logic cannot hold vctrl inside the compliance range over 165 C without a band change while locked, which the architecture does not have.

## With the compensation

The fix is sigtide_tcomp on the tank, driven by vtc, with a 2-bit slope trim that the sequencer sets from the calibrated band through VTC_TABLE. The model now reads each band's drift from the fit (osc_drift_hz_per_c_0 to _15), and DRIFT_MARGIN resets to 13 counts of the 8192-cycle Kvco window, 4.4 MHz, for the 3 MHz of drift and 1.4 MHz of count error (doc/notes/logic-trim-and-compensation.md).

The logic bench (signoff sim signoff/sigtide.toml logic --corner tt, on commit 9990a35) runs the case three ways on the tt fit:
- cold_then_hot, on the fit as committed. It still holds the single -40 MHz drift, so the case misses its 5 checks (vctrl 0.704 to 1.80 V) until the fits are made from the vco bench's drift in every band with the compensation.
- cold_then_hot_budget, with -3 MHz in every band, the placement budget's residual (not a measurement). It passes, with vctrl 0.826 to 1.058 V while warming and the hot triangle held.
- cold_then_hot_uncompensated, with the old -40 MHz in every band. It must fail, and it does, with the 5 checks above.

On the fits made from the oscillator bench with the compensation pair (signoff sim signoff/sigtide.toml vco at tt, ss_hot and ff_cold on commit 9723705, each measured band's drift between -0.15 and +2.27 MHz), cold_then_hot passes its 15 checks, and so do lock_tt, lock_ss_hot and lock_ff_cold (model/logic_bench.py with those four cases on commit 65e2b50). cold_then_hot_uncompensated still fails as it must.
