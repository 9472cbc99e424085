# Damping resistor under the kit's least length

The 300 ohm rppd across Lx, which lowers the main collector tank's Q so that the main stage's loop keeps its gain margin near 110 GHz, was first entered as w=0.5 um, l=0.31 um. The length is under the kit's least rppd length of 0.5 um, so the model was used outside its range and the part could not be drawn as written. The network netlist is not drawn or checked by DRC, so nothing failed. It came up in reading the network netlist before closing the stability work.

It is now w=0.8 um, l=0.655 um, 297.4 ohm at tt in ngspice against 297.6 ohm before. Between the CI runs on commits 3f01cc0 and ef2758f, which differ in this resistor only among the circuit's files, the extracted S21 moved by about 0.01 dB, S11 by up to 0.03 dB (ff_cold) and the loop's gain margin by up to 0.04 dB, as read from the two runs' two-decimal tables.
