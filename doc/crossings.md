# Crossings and mismatch

The four sign-off corners pair slow transistors with a low supply and fast ones with a high supply, and move the MIMs and resistors with the HBTs. This record covers the cases they leave out. Each block's shortest bench was run once at each crossing with `make crossings`, which uses `crossings/lna60_crossings.toml` (the sign-off configuration plus six corners) and is not part of CI. The RF benches (sparams, noise, loop) ran on the extracted core, and the sparams bench also ran its rows over 30 mismatch samples there. The selftest deck ran on the schematic with estimated wire loads and one nominal sample.

| Crossing | Process | Supply (V) | Temperature (C) | MIM, resistors | HBTs |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -20 | wcs | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs | bcs |
| tt_cold | tt | 1.2 | -20 | typical | typical |
| tt_hot | tt | 1.2 | 85 | typical | typical |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | wcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs | bcs |

The two passive crossings take the supply and temperature that hurt most. Slow HBTs at 1.08 V and 85 C give the least gain and the most noise, and fast HBTs at 1.32 V and -20 C give the most gain, the least K and the highest collector voltage.

## Results on the split devices

The RF devices are now rows of one-emitter instances and the network was re-centred (commit 97fc301). For that design only the sparams bench was run at the six crossings, at nominal and over 30 mismatch samples each, with `signoff sim crossings/lna60_crossings.toml sparams --corner ...` on the extracted core, on 23 December 2026. The noise, loop and self-test benches were not run again at the crossings, so the older tables below stand for them.

| Crossing | S21 (dB) | Least S21, band (dB) | S11 (dB) | S22 (dB) | K | Worst S21 over 30 (dB) | Worst band S21 over 30 (dB) | Worst S11 over 30 (dB) | Worst S22 over 30 (dB) | S22 misses |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 15.12 | 14.51 | -13.18 | -11.43 | 13.9 | 14.66 | 13.99 | -11.83 | -10.53 | 0 of 30 |
| ff_hot_lv | 14.27 | 12.35 | -9.27 | -12.40 | 13.0 | 13.47 | 11.43 | -8.63 | -11.05 | 0 of 30 |
| tt_cold | 16.11 | 14.99 | -12.91 | -12.40 | 13.4 | 15.54 | 14.31 | -11.96 | -11.46 | 0 of 30 |
| tt_hot | 13.73 | 12.72 | -12.08 | -12.56 | 13.7 | 13.14 | 12.03 | -11.21 | -11.68 | 0 of 30 |
| ss_hot_bcs | 11.40 | 10.50 | -11.79 | -11.56 | 18.1 | 10.80 | **9.85** | -10.98 | -10.20 | 0 of 30 |
| ff_cold_wcs | 17.59 | 16.41 | -13.14 | **-9.05** | 11.5 | 16.96 | 15.71 | -12.22 | **-8.40** | 30 of 30 |

S21 at 60 GHz and S11 hold in every sample at every crossing, so the earlier misses of S11 at ff_hot_lv and S21 at ss_hot_bcs are gone. S22 misses at ff_cold_wcs at nominal and in every sample. There the wcs MIMs and resistors meet the fast, cold HBTs, and S22 sits at about -9 dB from 57 to 60 GHz, a level rather than a shift. A lighter coupling (Cc of 18.7 fF with Lo of 173 pH, found by a search over the four corners and six crossings at nominal) held S22 at -10.92 dB or better at every corner and crossing at nominal, but widened S22's spread over mismatch so that 6 of the 120 sign-off samples missed, and it was not kept. The band's least S21 at ss_hot_bcs misses in 3 of 30 samples. Both stand in the pending list.

## Bias and self-test with the cascoded test switches

With the test switches as cascodes and the sense strings of eight units (commit 5b53f2a), the core_dc bench ran once on the extracted core at each crossing, through a copy of the core's configuration with these six corners, and the selftest bench ran one nominal session on the schematic at each with `signoff sim crossings/lna60_crossings.toml selftest --corner ... --samples 0`. The copy error is the largest difference of a leg's normal-mode current from its test-mode copy, and the row core_bias_copy sets 2% only at ss_cold.

| Crossing | Normal-mode legs against nominal (%) | Copies against nominal (%) | Copy error (%) | Sense drop, stage 1 (mV) | Self-test verdicts | Comparator margin (mV) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.78 | 3.91 | 1.70 | 222.9 | 7 | 24.5 |
| ff_hot_lv | 0.36 | 1.83 | 1.44 | 185.0 | 7 | 22.4 |
| tt_cold | 0.68 | 3.42 | 2.39 | 202.7 | 7 | 22.7 |
| tt_hot | 0.98 | 2.33 | 1.01 | 205.4 | 7 | 24.9 |
| ss_hot_bcs | 3.21 | 3.20 | 0.24 | 176.8 | 7 | 21.9 |
| ff_cold_wcs | 4.21 | 8.36 | 3.02 | 233.4 | 7 | 23.5 |

The copies read high where the supply is high or the transistors are cold and fast, because the sense mirrors' drains then sit well above their diodes' VGS (see the note on the sense mirror's drain).

## Results on the single devices

The figures below come from one run of `make crossings` and one of `make mismatch` on commit 3883c1d, the design as signed off except for documents (extracted core for the RF columns, schematic for the self-test). Since then the 300 ohm damping rppd across Lx was redrawn at the kit's least length (297.6 to 297.4 ohm at tt), which moved the sign-off figures by at most 0.03 dB (S11 at ff_cold, CI runs on 3f01cc0 and ef2758f), so these records were not run again.

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | K | A b | Gain margin (dB) | Self-test verdicts | Comparator margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 14.62 | -12.26 | -11.58 | 3.59 | 18.4 | 0.312 | 9.1 | 7 | 26.8 |
| ff_hot_lv | 13.88 | -9.14 | -13.06 | 4.05 | 17.4 | 0.276 | 8.9 | 7 | 22.0 |
| tt_cold | 15.75 | -13.01 | -12.67 | 3.19 | 17.6 | 0.331 | 8.0 | 7 | 24.4 |
| tt_hot | 13.18 | -11.71 | -12.99 | 4.45 | 18.5 | 0.265 | 10.0 | 7 | 24.5 |
| ss_hot_bcs | 10.65 | -11.46 | -11.99 | 5.33 | 26.0 | 0.210 | 12.0 | 7 | 22.6 |
| ff_cold_wcs | 17.37 | -13.68 | **-8.63** | 2.67 | 13.6 | 0.440 | 6.3 | 7 | 25.1 |

Every locked row holds at every crossing, and so do K from 120 to 200 GHz (108 or more), the loop gain and its gain margin. S22 misses at ff_cold_wcs. There the wcs MIMs are largest and the fast, cold Q3 has the most collector capacitance, so the first output resonator sits low. NF at ss_hot_bcs is 5.33 dB, over the 5 dB of the stretch row that the specification sets for tt alone, because the slow HBTs meet small MIMs at 85 C there. The loop gain is highest and the gain margin least at ff_cold_wcs, for the same reason as at ff_cold.

## Mismatch at the crossings

`make crossings` runs the sparams rows over 30 samples at each crossing, and `make mismatch` adds sparams and noise over 30 samples at the two passive crossings. The sign-off run in CI holds the same rows over 30 samples at the four sign-off corners.

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | Least K | S22 above -10 dB |
|---|---|---|---|---|---|---|
| ss_cold_hv | | | -12.10 to -8.58 | | | 7 of 30 |
| ff_hot_lv | | -10.62 to **-7.65** | -14.18 to -9.44 | | | 2 of 30 |
| tt_cold | | | -13.88 to -9.45 | | | 2 of 30 |
| tt_hot | | | -13.91 to -9.81 | | | 1 of 30 |
| ss_hot_bcs | **9.94** to 11.17 | -11.83 to -9.31 | -14.66 to -9.43 | 5.17 to 5.61 | 19.6 | 3 of 30 |
| ff_cold_wcs | 16.51 to 18.20 | -16.13 to -10.63 | -10.46 to -6.51 | 2.50 to 2.92 | 11.0 | 27 of 30 |

Empty cells hold in every sample and were not written out, and bold figures miss. K over mismatch holds everywhere, with 11.0 at least. One sample at ss_hot_bcs reads S21 of 9.94 dB and one at ff_hot_lv reads S11 of -7.65 dB, so those two rows miss at the crossings by 0.06 and 0.35 dB. S22 is the weak figure, as at the sign-off corners, and these misses stand in the pending list.

## Q3's current and the coils' metal

`make coil-metal` runs `crossings/lna60_metal.toml`, which alters the network's `metal` factor on every coil's and the line's DC resistance to 0.25 and 4 and reads Q3's collector current against the drawn value, on the extracted core at the four sign-off corners (same commit).

| Corner | Q3 (mA) | At 0.25 times | At 4 times |
|---|---|---|---|
| tt | 1.789 | +0.66% | -2.56% |
| ss_cold | 1.671 | +0.63% | -2.44% |
| ss_hot | 1.725 | +0.55% | -2.13% |
| ff_cold | 1.838 | +0.78% | -2.99% |

Q3 stays within 3% of its drawn current, against the 5% allowed, because 26.6 ohm of rppd under Ls, copied by 216 ohm under the reference, carries most of the emitter path's drop.

## K with the fixed-resistance coils

As the low-loss bound, the sparams bench ran once at ff_cold on a copy of the design whose `ip/winding.spice` puts each winding's 60 GHz loss in a fixed series resistor (the old model), shunted by a 100 nH choke so that the bias keeps the drawn DC resistance. It ran on commit e3bdb16 (`signoff sim signoff/lna60.toml sparams --corner ff_cold --samples 30`), whose network differs from the final one in four coil and MIM values. Least K was 17.3 at nominal and 13.2 over 30 samples, against 15.6 and 11.9 with the winding model on the same commit. The fixed resistor has more loss below 60 GHz and less above it, and K's minimum lies near the band, so the winding model is not the kinder of the two.
