# Core without current at ss_cold with a pfet_01v8 pair

While the cross-coupled pair was being shrunk to cut its swing-dependent capacitance, a pair of nfet_01v8_lvt 40/0.15 um and pfet_01v8 160/0.15 um looked best at tt, ss_hot and ff_cold. Run at ss_cold in band 0 and band 3 at vctrl 0.40 V, the same core drew 0.04 mA from vreg and did not oscillate (short oscillator runs of 30 ns, schematic).

- Cause: the core has vreg 1.45 V to share between the NMOS gate-source voltage, the PMOS source-gate voltage and the tail. pfet_01v8 at ss and -40 C needs about 0.2 V more than pfet_01v8_lvt to conduct, so at the common mode the pair settles to, neither pair is on and there is no gain to start from.
- The smaller lvt pairs fail more softly. nfet_01v8_lvt 30/0.15 um with pfet_01v8_lvt 80/0.35 um drew 0.53 mA at ss_cold and reached only 0.05 V of swing in band 0 after 30 ns, and 0.11 V at ss_hot.
- Fix: the PMOS pair stays pfet_01v8_lvt, at its shortest modelled length of 0.35 um, and the pair is no smaller than nfet_01v8_lvt 40/0.15 um with pfet_01v8_lvt 120/0.35 um. That pair reaches 0.53 V of swing in band 0 at ss_cold and 0.34 V at ss_hot with the full tail, and 0.50 and 0.28 V with the tail at 60% (schematic, same runs).

The lowest bands at ss_hot remain the weakest case of the oscillator, because the closed bank switches add loss there. They are checked by the oscillator bench at ss_hot, which sweeps band 0.
