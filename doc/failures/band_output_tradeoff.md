# Band gain at ss_hot against S22 at ff_cold

With the response centred on the slow corners, the least S21 from 57 to 64 GHz at ss_hot sits at 64 GHz and S22 at ff_cold rises at 57 GHz. Moving Lo, Rd, Cc, Lrf and Crf only traded one for the other. On the extracted core with Q3 as eight one-emitter instances, a Nelder-Mead search over the five elements reached 10.48 dB at ss_hot with S22 of -7.4 dB at ff_cold, or 9.9 dB with -10.5 dB, and never both limits with margin. The interstage coils (Ls, Ly, Lx) moved the band's edge at ss_hot by under 0.1 dB for 10%.

The cause is Q3's collector node. Its Norton equivalent at o, read with the output network removed, has 28 fF and 2.7 kohm at 60 GHz at ff_cold against 34 fF and 1.6 kohm at ss_hot, so the first resonator moves by about 3 GHz and changes its Q between the two corners. Most of that capacitance is Q3's own junctions.

The fix is a smaller Q3: five one-emitter instances at 1.55 times the reference's density (see the record beside the S22 attempts). It leaves less of the tank to Q3, so the same search gave 10.85 dB with -11.3 dB at nominal. The lighter degeneration that holds Q3's current is described there.
