# S22 over mismatch, attempt 3: more damping at o

The damping rppd from o to vdd, which lowers the first output resonator's Q, was lowered from 1.2 kohm to 800 and to 600 ohm, so that S22 depends less on Q3's output admittance.

Over 30 mismatch samples at tt on the schematic the worst samples read S22 of -9.39 dB (800 ohm) and -9.38 dB (600 ohm), against -10 dB, while S21 fell by 0.8 and 1.5 dB. The row still missed, at a cost in gain, so the damping went back to its tuned value (now 1.4 kohm).
