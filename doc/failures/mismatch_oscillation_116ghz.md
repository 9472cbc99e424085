# Input oscillation near 116 GHz over mismatch

With every RF MIM on the kit's RF model, Q3's bypass split into eight small units and the new coil models, nominal K at ff_cold was 20 on the schematic. Over 30 mismatch samples at ff_cold one sample still read |S11| of 1.02 at 116 GHz, with K of -6.0, and after a first repair another read K of -1.6 at 117 GHz. The mode sits in the main stage, near the half-wave frequency of its feedback line. Its samples had ordinary stage currents, so it is the small-signal spread of the HBTs that tips the loop over, not the bias.

We tried four repairs on the schematic with estimated wire loads, each judged by least K over the same 30 samples at ff_cold and by S21 at ss_hot.

| Repair | Least K | S21 at ss_hot (dB) |
|---|---|---|
| none | -6.0 (10 samples) | 11.52 |
| 10, 15, 20 ohm rppd in series with the feedback line | -1.6, 5.8, 11.2 | 10.60 at 20 ohm |
| 25 to 40 ohm rppd shunted by a 15 to 20 pH coil, line shortened | -9.4 | 11.64 |
| 500 ohm or 1 kohm rppd across Ly | -12.2, -11.3 | 11.13, 11.33 |
| 250 to 500 ohm rppd across Lx | 15.0 to 3.2 | 11.15 to 11.40 |

A resistor in the feedback path works but costs 0.9 dB at ss_hot, because it acts on the feedback at 60 GHz as much as at 116 GHz. The shunted resistor gives the gain back, but the coil adds phase to the loop and the mode returns. Damping at y does nothing, which rules out Q2. A 300 ohm rppd from x to vdd, across Lx, lowers the Q of the main collector's tank, held least K at 10.0 and cost 0.26 dB at ss_hot, so we kept it and left the feedback path without a resistor.
