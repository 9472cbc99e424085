# Model IIP3, attempt 3: a square term in the collector current

The stage module carried gm vd - g3 vd^3, so it made no second-order products at all. We added g2 vd^2 to the collector current and fitted g2 from the same stage two-tone runs as g3, from the collector's products at the difference (4 GHz) and the sum (120 GHz) of the tones. Both products give the same g2 within 5% and with a phase under 5 degrees, so g2 is taken as real. The collector is still held on its DC source, and the linear part, the stage benches and the model netlist are unchanged. The feeds still end on ground in the model.

Before the change we checked which stage the amplifier's IM3 follows, by clearing g2 in all stages but one in a scratch copy of the model (tt, fitted parameters of the run below).

| g2 present in | Model IIP3 at tt (dBm) |
|---|---|
| no stage | 1.40 |
| Q1 alone | 2.98 |
| Q2 alone | 1.70 |
| Q3 alone | -5.27 |
| all three | -5.82 |
| all three, g3 cleared | -6.54 |

Q3's square term carries nearly all of it. Q3 works in common base, so its second-order emitter current flows into the summing node s, and the voltage it makes there at the difference and sum frequencies mixes with the tones in the same device. A stage bench with the emitter held cannot show this as a cubic.

The model bench at tt (`signoff sim signoff/lna60.toml model --corner tt --out build/runs/iip3_try`, commit 89d7dbc, extracted core) gives a model IIP3 of -5.82 dBm against the transistors' -5.89 dBm, an error of 0.07 dB. S21, band and NF errors are unchanged to the digits printed at all four corners. The bench's transistor two-tone decks, run by hand in the other corners' run folders, put the model within 0.10 dB at ss_cold, 0.41 dB at ss_hot and 0.17 dB at ff_cold. The change was kept.
