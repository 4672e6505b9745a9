# Centring the tuning window on the middle tap

The sequencer trims the pump from the slope of the tap half (0.55 to 0.80 V or 0.80 to 1.05 V) that holds the lock point. With the replica of sigtide_vbias at 0.1 uA/um, the oscillator's slope peaked near 0.76 V, so the upper half fell off much faster than the lower one. Under the upper half's trim the gain then spread about 1.3 to 1 between the half's ends, which is most of the loop gain ratio that the filter has to live with.

The window's centre is vbias less the varactor's large-signal threshold, so it moves with the replica's current density. We cut the replica from 200 to 64 um at the same 20 uA (0.31 uA/um), which lifts vbias by about 50 mV.

## Runs

One band run of 11 vctrl levels in band 7 at tt, through `signoff sim` with a scratch bench entry that calls `oscillator.run_band` (bank, varactor pair and compensation pair extracted, first drawn oscillator, other blocks schematic). Slopes in MHz/V between neighbouring levels:

| replica | gate bias | 0.44 V | 0.60 V | 0.76 V | 0.84 V | 1.00 V | 1.16 V |
|---|---|---|---|---|---|---|---|
| 200/0.5 um | 0.539 V | 67.2 | 83.8 | 88.7 | 87.0 | 76.4 | 52.3 |
| 64/0.5 um | 0.590 V | 59.6 | 79.7 | 88.3 | 87.8 | 80.4 | 61.5 |

The peak slope is unchanged and now sits at the middle tap, and the band's frequencies fall by 5 to 7 MHz, which the bank's fixed capacitor takes back. The gate-to-channel peak rises by about 50 mV, well inside the oxide rating at every corner (row vco_varactor_oxide).

Worked on the committed tuning curves scaled to the finer bank and the stronger varactor, the gain ratio over the operating points fell from 1.31 to 1.23 at ss_hot with a 4/64 acceptance extension, and from 1.26 to 1.19 with 2/64 (model/loop.py's rules, estimate outside the benches).

## Second setting, on the drawn finer bank

On the extracted runs of the finer bank and the stronger varactor, the 0.31 uA/um replica left band 0 at ss_hot with a slope from 0.40 to 0.53 V of 0.67 of its band mean, and kvco_flatness read 33.2% there against 30 (29.1% before). The window sits highest at ss_hot, so we moved it down again: the replica is now 147.2/0.5 um in 64 fingers of the varactor's 2.3 um, 0.14 uA/um at 20 uA. kvco_flatness then read 21.1, 23.9 and 17.2% at tt, ss_hot and ff_cold (oscillator bench, circuits of 7e98399), and the slope's peak sits near 0.75 V in the lock bands (note on the finer bank).
