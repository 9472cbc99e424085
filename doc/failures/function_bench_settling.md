# Function bench read the tone before the bias had woken

The first function bench read the tone 12 ns into the run. The stage currents were still rising at that point, because the PMOS mirror gates slew from vdd after power-down, so the gain it printed was not that of the biased amplifier. The collector currents settle about 200 ns after pd is released. The bench now ramps the supply over 10 ns and releases pd at 50 ns through 1 kohm. The tone starts once the bias has settled (first at 1 us, now at 500 ns, see the note on the function bench's damping).

Two deck problems showed up on the way. Card `.meas` lines that took their window from `.param` expressions failed to parse, so the measures moved into the control section, where the window comes from the time vector. A deck with both a `.tran` card and `run` in its control section ran the transient twice in `ngspice -b`, so the function and selftest decks end their control sections with `quit`.
