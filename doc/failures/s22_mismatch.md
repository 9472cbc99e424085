# S22 over mismatch

The double-tuned output match holds S22 under -10 dB at every corner at nominal, but over 30 mismatch samples at each corner 24 of 120 read above it, the worst at -8.22 dB (ss_hot, extracted). Across 30 samples at tt on the schematic, S22 followed Q3's current (correlation -0.74), and the worst samples had Q3 8 to 13% under nominal.

Q3's 50 mV of DC degeneration cut Q3's spread to about 5% (sigma 0.107 mA at ff_cold on the schematic, against 0.15 mA at ss_hot before), which is what the degeneration can give. Splitting Q3 into two Nx 4 or four Nx 2 instances left the worst sample at -8.88 and -7.69 dB, so Q3's own area draw is not the cause. Lowering the damping rppd at o from 1.2 kohm to 800 or 600 ohm narrowed the spread, but the worst sample stayed at -9.4 dB and S21 fell by 0.8 and 1.5 dB. The row stays open with its best figure. The remaining spread comes from the reference side of Q3's mirror, so a reference of several separate one-emitter instances, which this layout does not have room for under the present bias current, is the next step.
