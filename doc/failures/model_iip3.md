# The model's IIP3 from stage benches

The first model built from stage benches read an IIP3 of 1.40 dBm at tt against -5.89 dBm from the transistors' two tones (model bench at tt on commit dc99204, extracted core), an error of 7.3 dB against the row's 1 dB, while its S21 at 60 GHz was within 0.07 dB.

## Cause

The stage module held only a cubic term, fitted with each collector and Q3's emitter held on DC sources. The stages sit close to a point where the cubic of their effective transconductance cancels (Q1's g3 is -1.22 A/V^3 at tt, where an undegenerated exponential at the same gm would give about -18 A/V^3), so the cubic alone makes little IM3. In the amplifier, most of the IM3 comes from second-order products that meet a real impedance and mix back with the tones. Q3's emitter current at the difference and sum frequencies flows into the summing node s, and Q3 is common base, so that voltage lands directly on its own vbe. A module without a square term cannot carry this, and the two changes of the stage bench that were tried first (higher drive, 50 ohm at each base) left the error above 7 dB.

## Fix

The collector current now carries g2 vd^2, with g2 fitted from the stage two tones' products at f2 - f1 and f1 + f2. The model's IIP3 at tt became -5.82 dBm, 0.07 dB from the transistors (model bench at tt on commit 89d7dbc). See the attempts on the model's IIP3 for the three changes and the stage-by-stage check.
