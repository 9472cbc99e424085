# Damping resistor under the kit's least length

The 300 ohm rppd across Lx, which lowers the main collector tank's Q so that the main stage's loop keeps its gain margin near 110 GHz, was first entered as w=0.5 um, l=0.31 um. The length is under the kit's least rppd length of 0.5 um, so the model was used outside its range and the part could not be drawn as written. The network netlist is not drawn or checked by DRC, so nothing failed. It came up in reading the network netlist before closing the stability work.

It is now w=0.8 um, l=0.655 um, 297 ohm at tt in ngspice against 297.5 ohm before, and the schematic sparams run at the four sign-off corners with 30 mismatch samples each (2026-12-23) gave the same S21, S11, S22 and K to the last printed digit.
