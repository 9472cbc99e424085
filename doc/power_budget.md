# DC power against the 9 mW budget

The specification's budget is 9 mW at 1.2 V and tt, split as 3 mA for the main stage, 2 mA each for the auxiliary and summing stages, and 0.5 mA for bias and the comparator. The first drawn core drew 9.65 mW (function bench, extracted core, tt), because each RF device is biased by a one-emitter reference at its own current density. The three references took about 0.86 mA, and the three stage diodes 0.15 mA more, so the bias alone was twice its share.

A smaller reference is not on offer, since npn13G2 has no device below one emitter. Running the reference at a lower density than its RF device would need an offset between the two VBEs, set by a base or emitter resistor. That offset goes with beta and temperature, and the core_bias row already sat at 9.4% of its 10% at ff_cold, so we did not try it.

## Attempt 1: every stage 9% lower

Each stage diode (gate1 to gate3, and gatec for the comparator) was given eleven fingers in place of ten, with the legs left at 59, 64, 49 and 10 fingers. Every leg, and with it every reference and RF device, then runs at 10/11 of its former current (2.75, 1.8 and 1.8 mA at tt). Because the comparator's current scales the same way, the window edges and the sense currents move together and the self-test stays ratiometric. In the layout each stage gets one more finger at the end of a row, which left the core's area unchanged.

| Figure (extracted unless marked) | Limit | Before | After | Corner |
|---|---|---|---|---|
| DC power (mW) | 9, stretch | 9.65 | 8.80 | tt |
| S21 (dB) | at least 10 | 12.70 | 12.18 | ss_hot |
| Largest S11 (dB) | at most -8 | -11.18 | -10.89 | ss_hot |
| Largest S22 (dB) | at most -10 | -10.69 | -10.67 | ss_hot |
| NF (dB) | at most 6.5 | 4.54 | 4.62 | ss_hot |
| Loop gain A b | at most 0.5 | 0.453 | 0.434 | ff_cold |
| Stage bias error (%) | at most 10 | 9.43 | 9.70 | ff_cold |
| Self-test margin, nominal sample (mV, schematic) | | 22.7 | 20.9 | ff_cold |

The before column is the sign-off run of the first drawn core. The after column comes from `signoff sim` of sparams, noise, loop and function (extracted), core_dc (extracted) and selftest with `--samples 0` (schematic) at each corner, on the changed core. Every binding row stays met at its worst corner. Each margin shrinks a little, most of all S21 at ss_hot (0.5 dB) and the stage bias error at ff_cold, which is now 0.3 points from its limit. The self-test margins shrink by the same 9% as the currents. The sign-off run that the datasheet names gives the figures of record.
