# S22 over mismatch

The double-tuned output match holds S22 under -10 dB at every corner at nominal, but over 30 mismatch samples at each corner 24 of 120 read above it, the worst at -8.22 dB (ss_hot, extracted). Across 30 samples at tt on the schematic, S22 followed Q3's current (correlation -0.74), and the worst samples had Q3 8 to 13% under nominal.

Q3's 50 mV of DC degeneration cut Q3's spread to about 5% (sigma 0.107 mA at ff_cold on the schematic, against 0.15 mA at ss_hot before), which is what the degeneration can give. Splitting Q3 into two Nx 4 or four Nx 2 instances left the worst sample at -8.88 and -7.69 dB, so Q3's own area draw is not the cause. Lowering the damping rppd at o from 1.2 kohm to 800 or 600 ohm narrowed the spread, but the worst sample stayed at -9.4 dB and S21 fell by 0.8 and 1.5 dB. The row stays open with its best figure. The remaining spread comes from the reference side of Q3's mirror, so a reference of several separate one-emitter instances, which this layout does not have room for under the present bias current, is the next step.

The cause named above was wrong. `make sensitivity` moved each stage's current alone by 10%, with a current placed on its reference net of the extracted core, and S22 moved by under 0.03 dB for any stage. Shrinking Q3's Nx by 10% instead, as its area draw does, moved S22 by 1.3 to 1.6 dB at tt, ss_cold and ff_cold, because Q3's collector junction capacitances tune the first output resonator. The correlation with Q3's current seen on the schematic came from Q3's area, which sets both. The two- and four-instance splits were not retuned for the extra collector capacitance that splitting adds, so their nominal S22 moved and their worst samples with it.

The row holds since Q3 became five one-emitter instances at 1.55 times its reference's density, with the output network retuned (commit 97fc301). In the CI run on that commit no sample of 120 misses, and the worst reads -10.26 dB at ff_cold (extracted). The record of that change stands beside the attempts in `doc/attempts/`.

The margin was thinner than that draw showed. The cascoded test switches and the sense mirrors' drain units added devices to the bias block, which moved the kit's mismatch draw, and in the CI run on 0929187 one sample of 120 misses, -9.89 dB at ss_hot (sample 17, extracted), with the RF design unchanged. Q3's five instances leave its size a sigma of about 4.5%, which moves S22 by 0.6 to 0.7 dB, and nominal S22 at ss_hot sits 2.1 dB under the bar, so a sample about three sigma out misses. The row stands in the pending list until the output match is made less sensitive to Q3's size.
