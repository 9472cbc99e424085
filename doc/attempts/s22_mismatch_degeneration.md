# S22 over mismatch, attempt 1: Q3's DC degeneration

Q3's emitter got about 50 mV of DC-only degeneration (26.6 ohm rppd under Ls, bypassed by eight RF MIMs) and its reference 216 ohm, so that Q3's current follows its one-emitter reference more closely over the HBTs' 10% area draw. Q3's current spread fell to about 5% (sigma 0.107 mA at ff_cold, schematic).

Over 30 mismatch samples at tt on the schematic the worst sample still read S22 of -8.65 dB, against -10 dB. The design keeps this change, since it also holds Q3's current against the coils' metal. In the CI run of 23 December 2026 on commit 83cc2f6 the worst of 120 samples read -8.22 dB (ss_hot, extracted).
