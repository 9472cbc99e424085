# Double-tuned output match missed the crossed passive corners

The first double-tuned output network had Lo of 190 pH, an 18 fF coupling MIM, and 36 pH with 161 fF at rfout. Tuned on the schematic at the four corners, it gave S22 of -10.5 to -11.8 dB there and 13.2 dB of S21 at ss_hot. With the MIMs and resistors at the opposite extreme to the HBTs, S22 rose to -9.3 dB, both for ss HBTs at 85 C with bcs passives and for ff HBTs at -20 C with wcs passives. At the four corners Q3's collector capacitance and the MIMs shift the same way, and the network had been centred on that shared shift. Once they move apart, no setting of the four elements held -10 dB at all eight points, and the best we found reached -9.75 dB.

We added an rppd from o to vdd, which lowers the resistance at o and widens the first resonator enough for both detunings. On the schematic 2.7 kohm was enough, giving S22 of -10.7 dB or better at the four corners and the four crossed passive corners, with 12.82 dB of S21 at ss_hot, about 0.4 dB less than without it. The network tuned to the extracted core (see the note on the output match and the layout) needs 1.2 kohm, and gives -10.6 dB or better at the four corners and at both passive crossings of the crossings record.
