# Crossings and mismatch

The four sign-off corners pair slow transistors with a low supply and fast ones with a high supply, and move the MIMs and resistors with the HBTs. This record covers the cases they leave out. Each block's shortest bench was run once at each crossing with `make crossings`, which uses `crossings/lna60_crossings.toml` (the sign-off configuration plus six corners) and is not part of CI. The RF benches (sparams, noise, loop) ran on the extracted core, and the selftest deck ran on the schematic with estimated wire loads and one nominal sample.

| Crossing | Process | Supply (V) | Temperature (C) | MIM, resistors | HBTs |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -20 | wcs | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs | bcs |
| tt_cold | tt | 1.2 | -20 | typical | typical |
| tt_hot | tt | 1.2 | 85 | typical | typical |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | wcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs | bcs |

The two passive crossings take the supply and temperature that hurt most. Slow HBTs at 1.08 V and 85 C give the least gain and the most noise, and fast HBTs at 1.32 V and -20 C give the most gain, the least K and the highest collector voltage.

## Results

Every row that the sign-off configuration holds was met at every crossing. The figures below come from the latest run of `make crossings` on this design (extracted core for the RF columns, schematic for the self-test).

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | K | \|Delta\| | A b | Self-test verdicts | Comparator margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 15.23 | -12.28 | -12.28 | 3.28 | 12.2 | 0.873 | 0.336 | 7 | 26.8 |
| ff_hot_lv | 14.36 | -10.01 | -11.81 | 3.67 | 10.1 | 0.873 | 0.334 | 7 | 22.0 |
| tt_cold | 16.17 | -13.10 | -15.15 | 2.89 | 11.2 | 0.873 | 0.372 | 7 | 24.4 |
| tt_hot | 13.85 | -11.28 | -14.24 | 4.06 | 11.3 | 0.873 | 0.305 | 7 | 24.5 |
| ss_hot_bcs | 11.53 | -10.47 | -10.55 | 4.83 | 15.1 | 0.873 | 0.242 | 7 | 22.6 |
| ff_cold_wcs | 17.67 | -14.31 | -10.58 | 2.42 | 6.7 | 0.915 | 0.478 | 7 | 25.1 |

Two figures sit closest to their limits. The loop gain at ff_cold_wcs is 0.478 against the project's limit of 0.5, because wcs MIMs make Cin and Cf larger and fast, cold HBTs have the most gain. With the first cut's input match it read 0.517 on the schematic, and the input match was moved (Lin 90 pH, Cin 244 fF) partly to bring it back. S22 at the two passive crossings is -10.6 dB, where the double-tuned match was given its damping rppd (see the note on the output match at the crossings). At ff_cold_wcs Q3 draws 1.99 mA, 10% over its 1.8 mA, because the rppd under its reference follows the resistor corner while the emitter coil's resistance does not.

These figures are from the run of `make crossings` after the stage currents were cut by 9% for the power budget (see the note on DC power). The run before that cut gave a loop gain of 0.499 at ff_cold_wcs and an S21 of 12.05 dB at ss_hot_bcs.

The core's DC bench (core_dc) and the function bench were not run at the crossings.

## Mismatch at ss_hot

`make mismatch` runs the sparams and noise benches on the extracted core over 30 mismatch samples at ss_hot, with `crossings/lna60_mismatch.toml`. It is not part of CI.

| Figure | Nominal | Least | Largest | Sigma |
|---|---|---|---|---|
| S21 (dB) | 12.18 | 11.28 | 12.80 | 0.41 |
| NF (dB) | 4.62 | 4.47 | 4.93 | 0.12 |
| S11, largest in band (dB) | -10.89 | -12.06 | -9.24 | 0.84 |
| S22, largest in band (dB) | -10.67 | -13.22 | -7.46 | 1.68 |
| Least K | 13.4 | 10.6 | 16.5 | 1.6 |
| Q3 collector current (mA) | 1.76 | 1.49 | 2.07 | 0.15 |

S21 and NF hold their limits in every sample, with 1.3 dB and 1.6 dB to spare. S22 is the weak figure, and 11 of the 30 samples read above -10 dB, the worst at -7.46 dB. The kit draws each HBT's emitter area with a 10% sigma, so Q3 and its one-emitter reference differ by about 14% (one sigma), and Q3's current spreads from 1.49 to 2.07 mA over the samples. We expect that spread to move Q3's collector capacitance and output conductance, to which the match is sensitive within a few femtofarads, but we did not trace the samples one by one. S11 moves for the same reason with Q1 and Q2. Six samples read above -10 dB and the worst reaches -9.24 dB, still under the limit of -8 dB. Neither S22 nor S11 is held over mismatch by a row, and we record them here as the figures most exposed to the HBT area spread.

This table comes from the run after the stage currents were cut by 9%. The run before the cut gave 14 of 30 samples above -10 dB in S22 and an S21 of 11.80 dB in the worst sample.
