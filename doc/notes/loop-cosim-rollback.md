# Co-simulation out of step in the settling run

The first settling deck drove the behavioural MMD of benches/behavioural with a 2.8 GHz d_osc, both in one d_cosim with the divider control RTL, as the behavioural loop does. Beside the transistor PFD and pump, the run at tt logged 146 "XSPICE time is behind vtime" messages and Icarus "time reversal" errors in 1.6 us (schematic).

- Cause: d_cosim cannot step Icarus back when ngspice rejects a time step. The transistor PFD and pump make ngspice reject steps near every edge, and with a 2.8 GHz clock in the co-simulation an oscillator edge falls inside almost every rejected step. The behavioural loop has no transistors and rejected none.
- Fix: the oscillator and the divider are one d_osc running at f(vctrl)/(16 + p), so only the 100 MHz divided clock enters d_cosim, as in the transistor deck. The same run then logged no such message. p changes 400 ps after each divided edge, so the first 400 ps of each cycle run at the previous ratio. That error is a first difference of 1/(16 + p) and does not move the mean phase.

## Modulator start-up

In the same deck the divided periods after the reset release at 5 ns were 28 oscillator cycles five times (reset synchroniser and configuration handshake) and then 27 five times (the modulator's pipeline filling), before the modulator's sequence started at about 110 ns. With the loop closed at 40 ns, the divider's lead grew from 0.3 to 1.8 ns over those five short periods and vctrl fell 250 mV before the loop recovered. Both loop runs now close the loop at 120 ns.
