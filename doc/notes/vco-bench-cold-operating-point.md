# No operating point at -40 C

The drift run of the vco bench at -40 C with the tt models (the whole oscillator deck with bias, LDO, gate bias and next stages, schematic) found no operating point, and so did the band runs at ff_cold. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back on had not converged after 6 CPU minutes, when the run was stopped.

- What was run: the same deck as an operating point alone, at -40 C. It failed with or without the tank's initial condition, with `itl1=1000`, with gmin at 1e-10, with abstol at 1e-8 and with vntol at 1e-5. An operating point at 27 C followed by `option temp=-40` and a second operating point failed as well, so the 27 C solution is no help as a starting point.
- Fix in the bench: `rshunt=1e12` (1 Tohm from every node to ground) lets the operating point converge at -40 C, with vreg at 1.445 V at tt. The shunt draws at most about 2 pA, far below every bias current, and every run of the bench carries it.
- Open: the block that loses its operating point was not isolated, since the blocks cannot be cut out of the deck without leaving nodes with no DC path. ff_cold is a sign-off corner, so every bench that starts the oscillator deck from an operating point at -40 C meets the same failure.
