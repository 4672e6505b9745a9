# Pump fault no longer caught by the spur bench (fixed)

The fault tests/faults/cp_dump_switch_source.patch puts the source of the pump's up dump switch on avdd. On the first spur bench the patched copy printed -30.7, -31.4 and -29.9 dBc at tt, ss_hot and ff_cold, against the -42 dBc row (schematic).

- What changed: after the oscillator and bank changes and the spur bench's new band search, the patched copy at tt stops in the phase search, because its net charge falls as the divider lags more. The bench treats that as a reversed detector and exits with an error, which signoff does not count as a catch (`signoff run`, faults check, from a clean clone).
- The design under the fault is plainly broken, but the fault check needs a failing figure, not a stopped bench. The bench would have to print the spur of a loop that cannot lock, which it cannot compute honestly.
- What stands in: tests/faults/retime_clock_from_inn.patch, caught by the retimer setup row. The pump fault stays listed in signoff/pending until a pump slip that leaves the detector's sign alone is chosen.

- Since the loop filter became 27 kohm, 18 pF and 0.8 pF (note on the loop bandwidth), the spur bench prints a figure on the patched copy again: -23.8 dBc at ss_hot and -25.4 to -23.8 dBc over the three corners in the clean-clone run of `.ci/run` on the commit that widened the loop, so signoff reports the fault caught by ref_spur and its pending row is gone. Why the bench no longer stops was not analysed.
