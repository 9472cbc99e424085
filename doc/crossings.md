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

Every row that the sign-off configuration holds was met at every crossing. The figures below come from the run of `make crossings` on this design (extracted core for the RF columns, schematic for the self-test).

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | K | \|Delta\| | A b | Self-test verdicts | Comparator margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 15.64 | -12.57 | -12.32 | 3.24 | 12.1 | 0.873 | 0.349 | 7 | 29.1 |
| ff_hot_lv | 14.88 | -10.66 | -11.79 | 3.60 | 10.1 | 0.873 | 0.350 | 7 | 23.9 |
| tt_cold | 16.59 | -13.67 | -15.24 | 2.86 | 11.1 | 0.873 | 0.388 | 7 | 26.5 |
| tt_hot | 14.35 | -11.80 | -14.33 | 3.99 | 11.2 | 0.873 | 0.319 | 7 | 26.7 |
| ss_hot_bcs | 12.05 | -10.83 | -10.59 | 4.75 | 14.9 | 0.873 | 0.253 | 7 | 24.0 |
| ff_cold_wcs | 18.08 | -15.38 | -10.60 | 2.40 | 6.5 | 0.916 | 0.499 | 7 | 27.3 |

Two figures sit close to their limits. The loop gain at ff_cold_wcs is 0.499 against the project's limit of 0.5, because wcs MIMs make Cin and Cf larger and fast, cold HBTs have the most gain. With the first cut's input match it read 0.517 on the schematic, and the input match was moved (Lin 90 pH, Cin 244 fF) partly to bring it back. S22 at the two passive crossings is -10.6 dB, where the double-tuned match was given its damping rppd (see the note on the output match at the crossings). At ff_cold_wcs Q3 draws 2.19 mA, 8% over its 2 mA, because the rppd under its reference follows the resistor corner while the emitter coil's resistance does not.

The core's DC bench (core_dc) and the function bench were not run at the crossings.

## Mismatch at ss_hot

`make mismatch` runs the sparams and noise benches on the extracted core over 30 mismatch samples at ss_hot, with `crossings/lna60_mismatch.toml`. It is not part of CI.

| Figure | Nominal | Least | Largest | Sigma |
|---|---|---|---|---|
| S21 (dB) | 12.70 | 11.80 | 13.17 | 0.40 |
| NF (dB) | 4.54 | 4.37 | 4.69 | 0.09 |
| S11, largest in band (dB) | -11.18 | -12.51 | -8.87 | 0.94 |
| S22, largest in band (dB) | -10.70 | -13.67 | -7.35 | 1.81 |
| Least K | 13.2 | 11.5 | 17.5 | 1.5 |
| Q3 collector current (mA) | 1.93 | 1.55 | 2.25 | 0.16 |

S21 and NF hold their limits in every sample, with 1.8 dB and 1.8 dB to spare. S22 is the weak figure, and 14 of the 30 samples read above -10 dB, the worst at -7.35 dB. The kit draws each HBT's emitter area with a 10% sigma, so Q3 and its one-emitter reference differ by about 14% (one sigma), and Q3's current spreads from 1.55 to 2.25 mA over the samples. We expect that spread to move Q3's collector capacitance and output conductance, to which the match is sensitive within a few femtofarads, but we did not trace the samples one by one. S11 moves for the same reason with Q1 and Q2. Five samples read above -10 dB and the worst reaches -8.87 dB, still under the limit of -8 dB. Neither S22 nor S11 is held over mismatch by a row, and we record them here as the figures most exposed to the HBT area spread.
