# S22 over mismatch, the fix: Q3 as five one-emitter instances at a higher density

Attempt 4 (eight one-emitter instances) showed that Q3's size sets S22's spread, but its extra collector capacitance cost 0.8 dB of S21. A Norton equivalent of the core at o, read at the four corners on the extracted core, showed why the output match is hard to hold: the capacitance at o moves from 28 fF at ff_cold to 34 fF at ss_hot, and its parallel resistance from 2.7 to 1.6 kohm at 60 GHz. Q3's junctions are most of that capacitance. With the output network alone, every setting we tried traded S22 at ff_cold (57 GHz edge) against the band's least S21 at ss_hot (64 GHz edge), for example 10.48 dB with S22 of -7.4 dB, or 9.9 dB with -10.5 dB.

So Q3 was made smaller rather than only split. It is now five Nx 1 instances, drawn in a row as in attempt 4, and runs at 0.35 mA an emitter. Its reference stays one Nx 1 device at 0.225 mA, with its 216 ohm emitter rppd (48 mV). Under Ls the DC degeneration fell from 26.6 to 15.4 ohm (28 mV at 1.8 mA), and the difference between the two drops sets the emitters at 1.55 times the reference's density. This does tie the ratio to VT, but only through 7 to 12 mV of the difference, and at tt Q3 reads 1.761, 1.739 and 1.712 mA at -20, 27 and 85 C (extracted, tt deck with the temperature changed by hand), against 1.756 to 1.797 mA for the matched eight-instance design. Five area draws average to about 4.5%. We screened eight, six, five and four instances by removing devices from the extracted netlist and retuning the output network over the nominal corners each time (about 60 Nelder-Mead steps each). The best nominal pairs of least band S21 at ss_hot and worst S22 were 9.91/-10.46 dB (eight), 10.37/-10.87 (six), 10.85/-11.27 (five) and 11.05/-11.46 (four). Five was chosen because four needs 12 ohm of degeneration and moves Q3's current by 7% between the corners.

Q1 and Q2 were split into ten and six one-emitter instances at the same time, for their current spread. The network was then retuned on the drawn core (cell 310.5 by 419.7 um): Lin 60.3 pH, Cin 298 fF, a 50 degree feedback line, 5.3 kohm across Lx, Ls 200 pH, Lo 161.9 pH, Rd 1.13 kohm, Cc 21 fF, Lrf 55.3 pH and Crf 91 fF.

| Extracted core, 30 samples at each corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S22, nominal (dB) | -12.47 | -11.71 | -12.10 | -11.34 |
| Worst S22 over 30 samples (dB) | -11.55 | -10.80 | -11.04 | -10.26 |
| Least S21 57 to 64 GHz, nominal (dB) | 13.95 | 14.03 | 10.96 | 14.88 |
| Worst least S21 over 30 samples (dB) | 13.27 | 13.33 | 10.20 | 14.05 |

These come from copies of signoff's sparams decks of commit 97fc301 run on 23 December 2026, with every sample of the sign-off draw, and the CI run on that commit reads the same rows. No sample misses S22, so the row leaves the pending list. At the crossings S22 still misses at ff_cold_wcs, where the wcs MIMs and resistors meet the fast, cold HBTs (see the crossings record).
