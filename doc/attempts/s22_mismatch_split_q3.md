# S22 over mismatch, attempt 2: Q3 as several instances

Q3 (npn13G2, Nx 8) was split into two Nx 4 instances and, separately, into four Nx 2 instances, each a separate instance in the netlist, so that Q3's area error averages over several draws instead of one.

Over 30 mismatch samples at tt on the schematic the worst samples read S22 of -8.88 dB (two instances) and -7.69 dB (four instances), against -10 dB. Q3's own area draw is therefore not what moves S22. The split was not kept.
