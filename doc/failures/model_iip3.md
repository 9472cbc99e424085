# The model's IIP3 from stage benches

The model built from stage benches reads an IIP3 of 1.40 dBm at tt against -5.89 dBm from the transistors' two tones (model bench at tt on commit dc99204, extracted core), an error of 7.3 dB against the row's 1 dB. Its S21 at 60 GHz is within 0.07 dB of the transistors', so the linear part is unlikely to be the cause.

Each stage's g3 comes from two tones at its base with the collector held on its DC source. The stages are close to a point where the cubic of their effective transconductance cancels. Q1's g3 is -1.22 A/V^3 at tt, where an undegenerated exponential at the same gm would give about -18 A/V^3. So the vbe-driven cubic that the module holds is small, and the transistors' IM3 in the amplifier must come from terms that the module does not carry, for example charge and VCE effects on the collector side. In the amplifier, Q3's VCE swings by about 90 mV at -40 dBm.

Two changes of the stage bench were tried (see the attempts on the model's IIP3). Neither moved the error below 7 dB, so the row is open. A module with a VCE-dependent term, fitted from a stage bench with a collector load, is the next step. No parameter is fitted to the amplifier's own two tones to close it.
