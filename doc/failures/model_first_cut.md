# The model's first cut read high

The first model built from stage benches read S21 0.33 to 0.54 dB above the extracted transistors at 60 GHz at the four corners (0.375 dB at tt, band error 0.45 dB). The rows held, but the error was systematic.

To find it, we ran the model netlist with the stage modules replaced by the stages' own npn13G2 instances behind ideal bias tees, one stage at a time (tt, S-parameters only). With all three real stages and the core's coupling capacitors as capacitors between their nets, the netlist came within 0.14 dB of the transistors from 57 to 64 GHz, against up to 0.78 dB low at 64 GHz with the coupling counted to ground. Swapping in the Q1 or Q2 module moved S21 by under 0.05 dB, while the Q3 module added 0.3 dB at 60 GHz and 0.8 dB at 64 GHz. So two errors were cancelling in part.

There were two causes. The module's output conductance was a constant, while the devices' grows with frequency through the substrate under the collector, so Q3's module left the output tank with too little loss. Q3 was also fitted from base to collector with its emitter grounded, which does not pin down how it behaves in common base. The module now carries a substrate resistance in series with ccs, Q3 is fitted as a 3-port of base, collector and emitter, and the extracted coupling between RF nets stays between its nets. The S21 error is now 0.03 to 0.07 dB at 60 GHz and the band error 0.06 to 0.07 dB at the four corners.
