# Comparator decisions on the extracted core: one gmin stepping a sweep

The decisions bench finds the comparator's trip point for each stage and edge on the extracted core. The first draft ran one `dc` sweep of the fault current for each of the six, and every sweep began with the same gmin stepping as a plain operating point. A 15-point sweep at tt took 1.6 s of CPU, of which the first point took 1.2 s. ngspice starts each `dc` analysis from junction guesses (MODEINITJCT) and not from the last solution, and in test mode the unbiased HBTs send that first Newton solve into NaN in the self-heating limiter and then into dynamic gmin stepping. A `.nodeset` would not help, because the junctions are initialised the same way, and starting the sweep in normal mode and stepping test_en up cost two gmin steppings instead of one.

The bench now runs one sweep of an index source through all six segments, with the selects and the fault currents as behavioural sources of that index, so each point starts from the one before. A second sweep of the same kind places six fine points inside the step where cmp changed, which costs one more gmin stepping. The deck also sets `noopiter`, because the plain Newton attempt of the operating point repeats the one that the sweep's first point has just failed (about 100 iterations saved in each sweep). A session now takes about 930 iterations at tt, about 195 of them in each of the two gmin steppings.

Two traps met on the way, each silent. `alter vstart0 dc = $&startfine[0]` leaves the source as it was without an error, so the deck copies every element into a scalar first. A parameter expression in braces goes into a B source as text, so `{pitch}*x-{fault+pitch}` became `0.07*x-0.35+0.07` and moved the coarse grid by 14%. The deck's B sources keep every braced expression in parentheses.

The first sign-off run of all 120 samples lost one, sample 6 at ss_hot. Its test-mode point failed dynamic gmin stepping, true gmin stepping and source stepping on a singular matrix, and ngspice's transient fallback ran past the bench's 3-minute time-out. The deck now sets `rshunt=1e9`, which puts 1 Gohm from every node to ground. That is 1 nA at 1 V against 45 uA in a sense string, and the same sample then converged in 6.5 CPU-seconds with all 42 decisions right. Keeping the reference nodes alive with 1 uA each also converged, but it touched the circuit, so it was not kept.
