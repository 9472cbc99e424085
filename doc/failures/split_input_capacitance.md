# Input match after splitting Q1 and Q2

Drawing Q1 as ten and Q2 as six one-emitter instances cut their current spreads at ff_cold from 11.4 to 8.8% and from 12.0 to 10.2% over 30 samples, but with the old network S11 at ss_hot fell from -11.32 to -8.01 dB, 13 samples there read above -8 dB, and S21 at 60 GHz fell by 0.3 dB (extracted). On the schematic the split moved S11 by only 0.15 to 0.26 dB. The extracted net in rose from 20.2 to 36.0 fF. About 5 fF of that is the longer TopMetal1 input line, about 6 fF the Metal2 base bar, and the rest each device's own base metal. Removing the extra 15.8 fF from the extracted netlist brought S11 at tt back to -11.8 dB.

Feeding Q1's bar from one point instead of two would save 1.1 fF at in but adds 1.2 ohm of base resistance (about 0.08 dB of NF), so the two drops stay and the input match was retuned instead: Lin from 71 to 60.3 pH and Cin from 256 to 298 fF, with the shorter feedback line of the re-centred network.
