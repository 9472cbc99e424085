# dacancel_lna60

dacancel_lna60 is a 60 GHz low-noise amplifier for a 57 to 64 GHz receiver on IHP SG13G2. It cancels the noise of its input device. A shunt-feedback common-emitter stage (Q1) sets the 50 ohm input match, an auxiliary common-emitter stage (Q2) senses the same input voltage, and a common-base stage (Q3) adds both collector currents at its emitter, where Q1's collector noise arrives in antiphase and largely cancels. A DC self-test checks the bias current of each stage against a window of 0.8 to 1.2 times nominal, so a production tester can screen the part with a clock, a start pin and three pass bits and no RF equipment.

The sign-off rows are judged on the drawn core after capacitance extraction, with the lines, coils and matches around it as lumped models. Each figure below says whether it comes from the extracted core or from the schematic, and names the run that made it.

## Block diagram

```
                  feedback line (Z0 104 ohm, 50 deg) + 5 ohm + Cf
                   +--------------------------------------+
                   |                                      |
rfin --+--| |--+-- in --> Q1 main, CE --- x --+-- Lxs --| |--+
       |  Cin  |                         Lx || Rx      Cx    |
      Lin      +--| |--> Q2 aux, CE ----- y ------| |------ s --> Q3 sum, CB --- o --+--| |--+-- rfout
       |          Ca                              Cy        |                   |  Cc   |
      vss                                                  Ls                  Lo, Rd   Lrf || Crf
                                                            |                   |       |
                                                  15.4 ohm || 8 MIMs           vdd     vss

iref --> bias mirrors --> ref1, ref2, ref3 (one-emitter references of Q1, Q2, Q3)
              |  in test mode each stage's own PMOS leg is steered into the sense path
              v
         window comparator --> cmp --> lna60_seq (clk, rst_n, pd, test_start) --> pass[2:0], test_done
```

The collector coils Lx and Ly (400 and 310 pH) go to vdd. The x branch into the summing node is inductive at 60 GHz (Lxs of 68 pH, with Cx only a DC block), so that its admittance matches g2 b in phase and Q1's noise cancels. The loop gain A b of the main stage is set for the input match alone, at 0.25 to 0.37 over the corners, and the gain comes from g2 and the matched tank at Q3's collector. Raising A b towards 1 costs gain, noise figure and stability (see the design review, row S1).

The main stage's loop also runs through the feedback line near its half-wave frequency, where the fast, cold HBTs still have gain. Over mismatch at ff_cold the first cut oscillated near 116 GHz at the input (see the note on the input oscillation). The line is now 50 degrees long, which moves the loop's -180 degree point down to 89 to 101 GHz over the corners, and a 5.3 kohm rppd across Lx and a 5 ohm rppd in series with the line are enough to hold the loop's gain margin at 7 dB or more.

Q3 is five one-emitter devices at 0.35 mA an emitter, against a one-emitter reference at 0.225 mA. Its emitter returns to vss through Ls (200 pH) and a 15.4 ohm rppd, which eight small RF MIMs bypass above a few GHz, and the reference carries 216 ohm. The two drops, 28 and 48 mV, set Q3's emitters at 1.55 times the reference's density, so that a smaller Q3 still carries about 1.75 mA. A smaller Q3 leaves less of the output tank to its junctions, whose capacitance moves with the corners (see the note on band gain against S22).

The output is double-tuned. Lo (161.9 pH) resonates Q3's collector node, a 21 fF MIM (Cc) couples it to a second resonator at rfout (55.3 pH with a 7.74 um RF MIM), and a 1.13 kohm rppd (Rd) from o to vdd lowers the first resonator's Q so that S22 holds across 57 to 64 GHz at every corner and over mismatch. The network was tuned to the extracted core, because a few femtofarads at o detune it (see the note on the output match and the layout).

Every MIM in the RF path is the kit's RF MIM, cap_rfcmim, whose model carries its plate and feed inductance and its substrate network. Only the 21 fF coupling MIM, under the RF model's 7 um, stays cap_cmim. Coils and line sections are lossy windings (`ip/winding.spice`) with a DC resistance of their own, from their drawn TopMetal2 (0.2 to 1.5 ohm), and their skin loss in two R parallel L sections, so that the loss rises about as the square root of frequency. A winding's Q is 15 at 60 GHz, 20.5 at 107 GHz and 29 at 200 GHz, and each coil's winding capacitance puts its self-resonance at 250 GHz. The feedback line has 24 sections, under 9 degrees each at 200 GHz.

| Block | File | Contents |
|---|---|---|
| Main stage | `ip/main_stage.spice` | Q1 (ten npn13G2 of Nx 1, 2.75 mA), its one-emitter reference, Cf |
| Auxiliary stage | `ip/aux_stage.spice` | Q2 (six of Nx 1, 1.8 mA), its reference, Ca |
| Summing stage | `ip/sum_stage.spice` | Q3 (five of Nx 1, 1.74 mA), its reference with a 216 ohm emitter rppd, Cx, Cy, base bypass of eight MIMs |
| Bias | `ip/bias.spice` | MOS mirrors from iref, one PMOS gate node a stage, power-down, test-mode steering |
| Window comparator | `ip/window_comparator.spice` | sense mirrors and rppd, edge divider, muxes, two-stage comparator |
| Core | `ip/lna60_core.spice`, `layout/lna60_core.py` | the drawn cell, its schematic and its layout script |
| Network | `ip/lna60_network.spice` | input match, feedback line, coils, Q3's emitter degeneration, damping of the main stage's loop, double-tuned output match |
| Top | `ip/lna60.spice` | core and network |
| Lines and coils | `ip/winding.spice`, `ip/tline.spice`, `ip/coil.spice` | lossy windings with their own DC resistance, Q of 15 at 60 GHz rising about as the square root of frequency |
| Wire loads | `ip/wire_loads.spice` | estimated wire loads of the five blocks, for the schematic benches only |
| Sequencer | `rtl/lna60_seq.sv`, `flow/` | self-test sequencer, see `rtl/README.md`, and its stock ORFS flow, see `doc/flow.md` |
| Model | `model/hbt_stage.va`, `model/lna60_model.spice`, `rfmeasure/model_fit.py` | Verilog-A HBT stage, the amplifier's model netlist of three stages, the core's passives and the network, and the fit from stage benches, see `doc/model.md` |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin, rfout | analog | RF input and output, DC blocked on chip, matched to 50 ohm at these pins with no pad in the match |
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| iref | analog in | 50 uA reference current, sourced into the pin |
| pd | digital in | power-down, high turns every bias current off and clears the sequencer |
| clk, rst_n | digital in | test clock (10 MHz nominal), active-low reset |
| test_start | digital in | a rising edge starts one self-test, ignored while pd is high |
| pass[2:0] | digital out | 1 where the stage's bias lies inside the window (bit 0 main, 1 auxiliary, 2 summing) |
| test_done | digital out | high once pass is valid, until the next start, reset or power-down |

Every figure in this README is for vdd held at AC ground at the macro's pins. lna60 contains no supply decoupling of its own, although Lx, Ly, Lo and the damping resistors return RF current to vdd, so vdd must be decoupled on chip at the macro. A bond or probe pad at rfin or rfout adds capacitance that detunes the matches, so it must be matched outside lna60.

## Results

The rows with a limit are judged by the sign-off run in CI (`bash .ci/run`, which runs `signoff run` on `signoff/lna60.toml` and `signoff/lna60_core.toml`). The extracted figures come from that run, whose every run folder holds a `cells.spice` beginning with "lna60_core, extracted by Magic". The schematic figures come from the sparams_schematic and noise_schematic benches of the same run, which build the core from its schematic with the estimated wire loads. The same figures are printed by `signoff sim signoff/lna60.toml BENCH --corner CORNER`, one bench at one corner. The tables below come from the CI run of 23 December 2026 on a clean clone of commit 0929187 (11.5 minutes of wall time and 73.1 CPU-minutes on 8 cores, packages and faults included). It ended with SIGNOFF OPEN on `lna60.toml`, whose one miss, S22 in one of 120 mismatch samples, stands in the pending list, and SIGNOFF PASS on `lna60_core.toml`. The schematic rows use wire loads estimated for the single devices, which read the split devices' input net 16 fF light, so the schematic's S11 at ff_cold (-7.19 dB) is not the drawn design's. `doc/datasheet.md` is generated from the same run.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz (dB) | at least 10 | extracted | 15.03 | 14.62 | 11.96 | 16.86 | sparams |
| | | schematic | 14.08 | 13.85 | 11.26 | 15.81 | sparams_schematic |
| Least S21, 57 to 64 GHz (dB) | at least 10 | extracted | 13.95 | 14.03 | 10.96 | 14.88 | sparams |
| Largest S11, 57 to 64 GHz (dB) | at most -8 | extracted | -12.59 | -12.79 | -12.18 | -10.57 | sparams |
| | | schematic | -8.36 | -10.22 | -10.35 | -7.19 | sparams_schematic |
| Largest S22, 57 to 64 GHz (dB) | at most -10 | extracted | -12.48 | -11.71 | -12.10 | -11.34 | sparams |
| | | schematic | -14.44 | -13.43 | -14.11 | -10.95 | sparams_schematic |
| NF at 60 GHz (dB) | at most 6.5 | extracted | 3.77 | 3.66 | 5.05 | 2.89 | noise |
| | | schematic | 4.18 | 4.04 | 5.37 | 3.28 | noise_schematic |
| Least K, 1 to 120 GHz | at least 1 | extracted | 13.5 | 14.5 | 15.3 | 12.8 | sparams |
| | | schematic | 28.6 | 28.5 | 31.4 | 27.7 | sparams_schematic |
| Largest \|Delta\|, 1 to 120 GHz | at most 1 | extracted | 0.985 | 0.985 | 0.985 | 0.985 | sparams |
| | | schematic | 0.985 | 0.985 | 0.985 | 0.985 | sparams_schematic |
| Least K, 120 to 200 GHz | at least 1 | extracted | 255 | 333 | 443 | 141 | sparams |
| Least mu, 1 to 200 GHz | at least 1 | extracted | 1.008 | 1.008 | 1.008 | 1.008 | sparams |
| Tone gain after power-up (dB) | at least 10 | extracted | 15.02 | 14.59 | 11.91 | 16.89 | function |
| DC power (mW) | at most 18, at tt | extracted | 8.81 | | | | function |
| DC power budget (mW), stretch | at most 9, at tt | extracted | 8.81 | | | | function |
| NF at tt (dB), stretch | at most 5 | extracted | 3.77 | | | | noise |
| Q1's share of output noise | at most 0.35 | schematic | 0.238 | 0.251 | 0.295 | 0.182 | noise_schematic |
| Loop gain A b at 60 GHz | at most 0.5 | extracted | 0.360 | 0.359 | 0.298 | 0.430 | loop |
| Gain margin of the main stage's loop, 1 to 200 GHz (dB) | at least 6 | extracted | 9.94 | 10.46 | 12.78 | 7.28 | loop |
| Ringing decay after 1 ps kicks (dB) | at least 40 | extracted | 70.7 | 71.5 | 71.7 | 73.7 | quiet |
| Correct self-test verdicts, every sample | 7 of 7 | schematic | 7 | 7 | 7 | 7 | selftest |
| Least margin between the comparator's inputs over 30 samples (mV) | | schematic | 19.7 | 17.2 | 20.3 | 16.1 | selftest |
| Test-mode copies and comparator current against nominal, worst (%) | at most 10 | extracted | 2.90 | 6.21 | 4.56 | 8.80 | core_dc |
| Normal-mode stage reference currents against nominal, worst (%) | at most 10 | extracted | 0.44 | 6.41 | 3.34 | 4.21 | core_dc |
| Normal-mode leg current against its test-mode copy, worst (%) | at most 2, at ss_cold | extracted | 1.70 | 0.76 | 1.61 | 3.64 | core_dc |
| Correct comparator decisions of 42, every sample | 42 | extracted | 42 | 42 | 42 | 42 | decisions |
| Least margin at the comparator's trip points over 10 samples (mV) | | extracted | 21.9 | 19.4 | 21.1 | 18.4 | decisions |
| Model S21 against the transistors' at 60 GHz (dB) | at most 1 | model | 0.067 | 0.059 | 0.031 | 0.059 | model |
| Model S21 against the transistors', largest from 57 to 64 GHz (dB) | at most 1 | model | 0.068 | 0.074 | 0.058 | 0.065 | model |
| Model NF against the transistors' at 60 GHz (dB) | at most 0.5 | model | 0.107 | 0.159 | 0.064 | 0.087 | model |
| Model IIP3 against the transistors' two tones (dB) | at most 1, at tt | model | 0.07 | | | | model |
| Model's own S21 at 60 GHz (dB) | at least 10 | model | 14.96 | 14.56 | 11.93 | 16.80 | model_s21 |
| Model IIP3 (dBm), stretch | at least -10 | model | -5.82 | -7.63 | -5.06 | -5.06 | model |
| Sequencer bench failures | 0 | RTL | 0 | | | | logic |
| Unknown outputs after reset | 0 | RTL | 0 | | | | logic |
| Failures with the clock stopped | 0 | RTL | 0 | | | | logic |
| Sequencer bench failures on the synthesised netlist | 0 | gate level | 0 | | | | flow |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | routed | 5.02 | | | | flow |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | routed | 0.112 | | | | flow |
| Detailed-route violations | 0 | routed | 0 | | | | flow |

Rows of the project's own hold the RF figures over 30 mismatch samples at every corner, on the extracted core in the same run. Each cell gives the worst of the 30 samples.

| Row over mismatch | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 at 60 GHz (dB) | at least 10 | 14.48 | 14.01 | 11.37 | 16.20 |
| Least S21, 57 to 64 GHz (dB) | at least 10 | 13.33 | 13.12 | 10.11 | 14.18 |
| Largest S11, 57 to 64 GHz (dB) | at most -8 | -11.41 | -11.16 | -10.85 | -9.82 |
| Largest S22, 57 to 64 GHz (dB) | at most -10 | -11.53 | -10.55 | -9.89 (1 of 30 misses) | -10.26 |
| NF at 60 GHz (dB) | at most 6.5 | 3.88 | 3.76 | 5.15 | 3.00 |
| Least K, 1 to 120 GHz | at least 1 | 12.0 | 13.0 | 13.8 | 11.3 |
| Largest \|Delta\|, 1 to 120 GHz | at most 1 | 0.985 | 0.985 | 0.985 | 0.985 |
| Least K, 120 to 200 GHz | at least 1 | 186 | 261 | 350 | 88 |
| Least mu, 1 to 200 GHz | at least 1 | 1.008 | 1.008 | 1.008 | 1.008 |
| Q1's current, sigma over mean | at most 0.13 | 0.078 | 0.071 | 0.058 | 0.095 |
| Q2's current, sigma over mean | at most 0.15 | 0.085 | 0.080 | 0.068 | 0.098 |
| Q3's current, sigma over mean | at most 0.06 | 0.055 | 0.050 | 0.056 | 0.051 |

Every row but one holds in every sample. S22 misses in one of the 120 samples, -9.89 dB at ss_hot (sample 17), and stands in the pending list. The bias block gained devices in this run (the test switches' bias and the sense mirrors' drain units), which moved the kit's mismatch draw, so these 120 samples are a fresh draw of an unchanged RF design. The draw of the CI run on 97fc301 held every sample, worst -10.26 dB. S22 follows Q3's size draw, 1.3 to 1.6 dB for 10%, so with five instances a sample about three sigma out lands past -10 dB (see the attempt records in `doc/attempts/` and the note on band gain against S22). Largest \|Delta\| sits at 1 GHz, where the input coil and the output coil nearly short both ports, so it is a property of the passives and does not move with the devices. K is the figure that moves. Edwards and Sinsky's mu ("A new criterion for linear 2-port stability using geometrically derived parameters") is above 1 only for an unconditionally stable two-port, so its row stands without \|Delta\| beside it. Out of band the amplifier reflects nearly all, so mu sits just above 1, least at 1 GHz, again set by the passives.

The S22 rows and the rows on Q1's noise share, the loop gain and its margin, the ringing, the bias error, the model's own S21, the sequencer on the synthesised netlist and every row over mismatch are the project's own. The self-test deck reaches the leg outputs and sense nodes inside the core, so it runs the five blocks as schematic transistors with their estimated wire loads, and its figures are schematic figures. The core_dc bench runs the extracted core alone (`signoff/lna60_core.toml`). In normal mode it reads each leg's current as the current of its reference HBT, whose name the extracted core keeps, plus the RF base current from the drop across the base feed. In test mode it reads each leg's copy through its sense mirror and the comparator current through the edge divider, both from drops across the rppd strings, since the extracted core renumbers its MOS devices. It holds three rows: the test-mode copies and the comparator current against nominal (core_bias, 10%), the normal-mode currents against nominal (core_bias_normal, 10%), and each leg's normal-mode current against its copy (core_bias_copy, 2% at 1.08 V and -20 C, where the legs have least headroom, and printed at the other corners).

The model (`doc/model.md`) is built from benches of its three stages and is never fitted to the amplifier, so its rows are predictions: its S21 against the extracted transistors at 60 GHz (the locked row) and from 57 to 64 GHz, its NF at 60 GHz, and its IIP3 at tt, the one corner where the transistors' two tones run. The stage benches run at every corner, so the model gives its IIP3 at all four. The model's own gain is read from the short model_s21 bench, at which the planted output-coil fault aims.

The function bench drives the whole circuit from a supply ramp, releases pd, and reads a -40 dBm tone once the bias has settled, so it also shows that the amplifier starts from power-down. It runs trap integration and agrees with S21 within 0.08 dB at every corner.

The loop bench breaks the main stage's feedback at fb with a zero-volt source, drives it once with a series voltage and once with a shunt current, and forms the return ratio T from 1 to 200 GHz with both ports terminated (Middlebrook, "Measurement of loop gain in feedback systems"). The gain margin is read wherever the phase of T crosses -180 degrees, which it does once, near 98 to 105 GHz. The quiet bench starts from the operating point, kicks in, x, s and o with 1 mA for 1 ps each and runs 1.5 ns under trap integration with a 0.2 ps largest step, because devices are silent in an ngspice transient and a mode near 100 GHz would otherwise never start. The decay is the peak of the half nanosecond after the last kick over the peak of the record's last half nanosecond, so the 1.5 ns record is the shortest on which the two windows stay apart, and a stricter bar for a slowly decaying mode than the 5 ns record that the bench ran before. The ringing is band-passed from 10 to 500 GHz first, so the ns-scale settling of the bias and base feeds is not counted. A scratch copy of the bench with a -150 ohm resistor from o to vdd, run once on the extracted core outside CI when the bench was written, oscillated near 57 GHz and read -6.5 dB.

Further figures printed by the benches on the extracted core, in the same sign-off run (the model's from the model bench, against the extracted core):

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Q1, Q2, Q3 collector current (mA) | 2.72, 1.79, 1.89 | 2.52, 1.66, 1.80 | 2.54, 1.68, 1.75 | 2.94, 1.92, 2.03 | function |
| Largest VCE under the -40 dBm tone (V) | 1.22 | 1.09 | 1.09 | 1.35 | function |
| Largest VCE in the transistors' two-tone runs, -45 and -40 dBm a tone (V) | 1.26 | | | | model |
| Transistors' IIP3 from two tones (dBm) | -5.89 | | | | model |
| Q1's share of the model's output noise | 0.216 | 0.218 | 0.275 | 0.159 | model |
| Input node capacitance, match removed (fF) | 118.5 | 126.7 | 128.9 | 107.3 | loop |

Against the first drawn core, S21 at ss_hot fell from 12.18 to 11.22 dB, with the RF MIM models, the larger drawn summing node and a heavily damped main loop. The split devices and the re-centred network of 97fc301 bring it back to 11.96 dB, with 10.96 dB across the band, and NF at tt moved from 3.74 to 3.77 dB.

### Stage currents and their budget

The kit draws every HBT instance's emitter area with a 10% sigma, whatever its Nx, so each RF device and its one-emitter reference spread against each other. Each RF device is therefore a row of separate one-emitter instances, whose draws average. `make sensitivity` (`doc/sensitivity.md`, extracted core) measured how far each RF row moves with each stage, once with the stage's current alone (a current placed on its reference net) and once with the device's size (Nx 10% smaller). That study ran on 1887a91, before the split, and was not run again. The spreads below come from the CI run on 0929187, 30 samples at each corner (rows ic_q1_spread to ic_q3_spread, sigma over mean), and the costs are the study's change for 10% of current, scaled to 2.1 sigma of the budget, where the worst of 30 samples lies.

| Stage | Current sigma over 30 samples | Where it comes from | Least S21, 57 to 64 GHz, at ss_hot (dB), at the budget | S11 at ff_cold (dB), at the budget | S22 (dB) |
|---|---|---|---|---|---|
| Q1 | 5.8 to 9.5% (budget 13%) | ten Nx 1 against an Nx 1 reference, about 10.5% expected | 0.43 | 1.23 | under 0.1 |
| Q2 | 6.8 to 9.8% (budget 15%) | six Nx 1 against an Nx 1 reference, about 10.8% expected | 0.33 | 0.27 | under 0.1 |
| Q3 | 5.0 to 5.6% (budget 6%) | five Nx 1 against an Nx 1 reference at 1.55 times its density, 28 and 48 mV of DC degeneration | 0.28 | 0.14 | under 0.1 |

The currents do not set S22 at all. Q3's size does: a 10% smaller Q3 moved S22 by 1.3 to 1.6 dB, because its collector junction capacitances tune the first output resonator. Five separate instances average their area draws to about 4.5%, and a smaller Q3 leaves less of the tank to its junctions. In the same way Q1's size moves S11 (Q1's capacitance is part of the input match), and ten instances average to about 3.2%. Over the CI run's samples the band's least S21 at ss_hot stays 0.85 dB under its nominal 10.96 dB, and S22 at ss_hot rises 2.21 dB over its nominal -12.10 dB in the one sample that misses. No current was added to the references. DC power at tt is 8.81 mW, against 8.76 mW before the split.

The crossings that the four corners leave out, mismatch at the two passive crossings, Q3's current against the coils' metal and K with the old coil model are recorded in `doc/crossings.md`. With this design S22 misses at ff_cold_wcs, at nominal and in every sample, and the band's least S21 at ss_hot_bcs misses in 3 of 30 samples. S11 and S21 at 60 GHz hold in every sample at every crossing.

Every figure not yet met, and every part of the specification not yet built, stands in `signoff/pending` with its reason. Today it holds S22 over mismatch (one of 120 samples), S22 and the band's least S21 at the crossings outside CI, the on-chip vdd decoupling and the benches' bond-wire supply model, and the receiver's second gain stage and mixer-facing output, which are not built yet. Leg 3's normal-mode current, once 3.6% under its test-mode copy at 1.08 V and -20 C, now holds the 2% of core_bias_copy (see the note on leg 3's headroom), and the model gives its IIP3 at every corner.

### Bias and self-test

Each stage has its own PMOS diode (50 uA) and one PMOS leg on it, which feeds the stage's one-emitter reference through a normal switch. In test mode a test switch steers the same leg into an NMOS sense diode, and a mirror at 10 fingers to the diode's 59, 64 or 49 sinks a copy of about 45.4 uA through five 880 ohm rppd units from vdd, so the sense drop is 200 mV at the nominal leg currents (0.268, 0.291 and 0.223 mA). The divider carries 45.45 uA from the comparator's own copy of iref, and its taps at four and six of the same units give the window edges at 160 and 240 mV.

At 1.08 V and -20 C the legs keep only 0.16 to 0.19 V in normal mode, which puts them on their knee, so the test-mode drain has to sit where the normal-mode one does. The test switches are therefore cascodes in test mode. Their gates sit on testbias, about 0.3 V (a 9.1 uA copy into 34 kohm above testb), and each leg's drain sits at that plus the switch's VSG, near the reference's collector at every corner. A leg fault moves the leg's drain as it would in normal mode, since the cascode isolates it from the sense diode. Three more units under each sense tap, and two under the high edge, hold every NMOS mirror's drain near its diode's VGS. The window stays centred on the comparator's copy of iref, so the self-test sees the legs' own loss at low supply (about 4% at ss_cold) as an offset of the window.

| Figure (extracted, core_dc) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Sense drop, stage 1 (mV) | 203.7 | 205.1 | 211.6 | 194.0 |
| Normal-mode legs against nominal, worst (%) | 0.44 | 6.41 | 3.34 | 4.21 |
| Test-mode copies and comparator against nominal, worst (%) | 2.90 | 6.21 | 4.56 | 8.80 |
| Normal-mode leg against its copy, worst (%) | 1.70 | 0.76 | 1.61 | 3.64 |
| Copies against the window's centre, worst (%) | 1.13 | 3.90 | 2.05 | 0.99 |

These come from the core_dc bench of the CI run on 0929187. In the same run the schematic's self-test sessions gave 7 of 7 in each of 30 samples at every corner, with least margins between the comparator's inputs of 19.7 mV (tt), 17.2 mV (ss_cold), 20.3 mV (ss_hot) and 16.1 mV (ff_cold). The nominal session at ss_cold with pd released 300 ns before each start (`--at wake=1`) also gave 7 of 7, with 20.9 mV (a `signoff sim` run on 5b53f2a, outside CI). At ff_cold the sense mirrors' drains still sit about 0.3 V above their diodes at 1.32 V, so the copies read over 3% high there.

The drawn comparator is judged on the extracted core by the decisions bench. In test mode it places a current on each stage's sense diode (the labelled nets tst1 to tst3, which the extracted core keeps) and sweeps it, in one DC sweep a sample, through the six trip points of a test (each stage against each edge), with a second sweep that pins each trip to 0.5% of the leg current. The 42 decisions of a test (seven cases, three stages, two edges) are read against those trip points, so the comparator's own offset and its finger-by-finger mismatch are in the verdict. The bench prints the least margin as the change of the comparator's input that it makes, and the row holds every decision right in each of 10 samples at every corner, as many as the cost table leaves room for. In the CI run on 0929187 all 42 decisions were right in every sample, with least margins of 21.9 mV (tt), 19.4 mV (ss_cold), 21.1 mV (ss_hot) and 18.4 mV (ff_cold), or 9.5 to 11.5% of a leg's current. A run of 30 samples a corner on the same design (`signoff sim signoff/lna60.toml decisions --samples 30`, outside CI) also gave 42 of 42 in every sample, least 16.6 mV at ff_cold. The self-test's transient sessions with the sequencer stay on the schematic, because one session on the extracted core costs about seven times as much.

## Layout

The core is drawn by one KLayout script, `layout/lna60_core.py`, from the kit's PCells and the sg13g2_stdcell inverters, with straight wires and vias. `make layout` writes `build/gds/lna60_core.gds`, and the GDS is never committed. In each wiring channel the script puts nets whose spans don't overlap on a shared track. The cell is 310.5 um by 425.2 um (132,020 um2, the stretch row core_area). The RF row runs along the north edge with in and fb on the west side, x, xs and y on the north side, and s and o on the east. Every MIM in it is the kit's rfcmim inside its own grounded frame. Cf hangs under the input line, and Cx and Cy are mirrored so that their lower plates meet at s. Each RF device is a row of one-emitter HBTs 7.85 um apart (ten for Q1, six for Q2, five for Q3), with one Metal2 bar each for collectors, bases and emitters, and grounded Metal1 between the rings. Q1's base bar is fed from the input line at two points, which keeps its resistance near the single device's. Q3's base bypass is a block of eight rfcmims under Q3, each with its own TopVia2 up to a TopMetal2 plane whose strips drop onto Q3's base bar, and its own via stack down to its frame. The bias and the comparator sit south of it, with the low-frequency pins on the south edge.

`layout/lna60_core_lef.py` writes the cell's LEF abstract from the GDS beside it: the cell's size, each labelled pin on its own net's metal, and every other piece of metal on every level as an obstruction. The core's configuration lists it, so the sign-off command's lef check judges it against the layout.

![lna60_core](doc/layout.png)

Matching follows the self-test's error budget. The comparator pair is one row of dummy, A, B, B, A, dummy. Each stage's PMOS diode is interdigitated with its leg, and each NMOS sense mirror's fingers are dealt among its diode's. The sense and divider resistors are one row of 23 equal rppd units with a dummy at each end, interleaved so that each string's centre lies within 0.2 units of the array's. The eleven units under the taps, which only set the mirrors' drains, and the folded 34 kohm rppd of the test switches' bias follow the array in the same row. Each reference HBT sits at the end of its RF device's row.

The capacitance that the layout adds at the RF nets was read from the extracted netlist of the core's sign-off run (`signoff run signoff/lna60_core.toml`). It includes the MIM plates' own capacitance to the substrate and the HBTs' own metal, which the schematic does not carry. Before the split, the loop bench read the input node's capacitance (match removed) at tt as 105.1 fF on the extracted core (CI run on 3ce07b9) against 80.2 fF on the schematic without wire loads (`signoff sim signoff/lna60.toml loop --corner tt --schematic`), inside the input node's budget of 140 fF. The first drawn core read 79.9 fF. We expect most of the rise to come from the RF MIM models of Ca and Cf, whose plate and feed inductance raises their effective capacitance at 60 GHz, but we did not separate that from the retuned feedback network.

| Net | Extracted, total (fF) | To vss (fF) | Budget for wiring (fF) |
|---|---|---|---|
| in | 36.0 | 31.9 | under 30 |
| x | 14.7 | 14.3 | under 15 |
| y | 15.3 | 13.3 | under 15 |
| Q2's base | 18.0 | 15.9 | under 15 |
| s | 23.9 | 15.0 | under 15 |
| o | 6.5 | 4.4 | under 15 |

The figures come from the extracted netlist of `signoff run signoff/lna60_core.toml` on 97fc301. At in, Q2's base, y and s the totals are over the budgets. The rows of one-emitter devices added 15.8 fF at in (the longer input line, the base bar and each device's own base metal) and about 7 fF at x and at Q2's base, and the input match was retuned for it (see the note on the input match after the split). At s about 6 fF is coupling to xs, y and o, in parallel with Cx and Cy, and the rest grew with the RF MIMs' wide feeds and the strap from Cx and Cy to Q3's emitters.

The eight units of Q3's base bypass share one TopMetal2 plane and drops onto Q3's base bar between the devices. The capacitance-only extraction carries no inductance of that path. On the schematic, 10 and 25 pH in series with the whole bank left least K over 30 samples at ff_cold at 19.7 and 7.0, so the stability rows do not rest on the bank being ideal.

## Setting up and running

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45, Icarus Verilog 13, KLayout, Magic and Netgen (which the sign-off command runs for DRC, LVS and extraction), Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run` that ends with SIGNOFF PASS is signed off. While items stand in `signoff/pending` it ends with SIGNOFF OPEN.

On a fresh machine these two commands do all the set-up:

```
bash .ci/run     # installs the packages, builds the sequencer and the layout, runs the tests (make test)
make main        # nominal S-parameters and noise of the LNA at tt, their files in build/results
```

The test command is `make test`. It runs the measurement package's tests with pytest, then `signoff run` on each configuration in `signoff/`, every one of them even after one fails, prints each configuration's verdict again, and prints the pending list. It fails if any configuration failed. Other targets run one bench at one corner (`CORNER=ss_hot`, default tt). `make main`, `make sparams` and `make noise` run the nominal bench alone, without mismatch samples, print its figures and always leave their file in `build/results`. They fail only when a run fails or a nominal figure misses.

| Target | Runs |
|---|---|
| `make sparams` | S-parameters from 1 to 200 GHz, `build/results/lna60_CORNER.s2p` |
| `make noise` | noise figure at 60 GHz, noise from 50 to 70 GHz in `build/results/noise_CORNER.dat` |
| `make model` | the stage benches, the fit and the model against the extracted core, `.osdi` and stage parameters in `build/model` |
| `make function` | the whole circuit from power-up with a 60 GHz tone |
| `make testmode` | the seven self-test cases in one session, with the sequencer in Icarus |
| `make logic` | the sequencer's self-checking testbench |
| `make flow` | the sequencer through the stock ORFS flow and its gate-level run, in `build/flow` |
| `make datasheet` | `doc/datasheet.md` and `doc/plots/` from the last sign-off run in `build/signoff` |

These need no corner:

| Target | Does |
|---|---|
| `make layout` | builds `build/gds/lna60_core.gds` from `layout/lna60_core.py`, and its LEF abstract `build/gds/lna60_core.lef` from the GDS (`layout/lna60_core_lef.py`) |
| `make lvs`, `make pex` | LVS and capacitance extraction of the core by the sign-off command |
| `make layout-plot` | redraws `doc/layout.png` from the GDS |
| `make schematic` | the core's schematic with estimated wire loads, `build/schematic/lna60_core.spice`, for the self-test deck |
| `make crossings` | the shortest bench of each block at the six crossings, recorded in `doc/crossings.md` (not in CI) |
| `make mismatch` | sparams and noise over 30 mismatch samples at the two passive crossings (not in CI) |
| `make ci-cost` | each bench once at tt, alone, into the cost table `doc/ci_cost.md` (about 20 minutes on one core, not in CI) |
| `make coil-metal` | Q3's current with every coil's DC resistance at a quarter and four times its value, four corners (not in CI) |

The measurement code (S-parameter reduction, K, Delta, noise figure and tone gain) is the Python package `rfmeasure`, tested in `tests/` against a matched attenuator, a unilateral amplifier, a published example and mismatched output ports. `tests/test_passives.py` holds the coil and line models' DC resistance and Q from 10 to 200 GHz. `tests/test_copies.py` fails when a bench wires the core or the network otherwise than the design, and `tests/test_main_target.py` runs `make main` on the built tree and checks its two files. The planted faults are patches in `tests/faults/` that the sign-off run applies to a copy: a coil of the x branch entered ten times too large, caught by the nf row, a missing via stack at Q2's base, caught by LVS, the first output coil entered ten times too large, caught by the model's own gain (row model_gain, on the short model_s21 bench), and a dropped stage of the cmp synchroniser, caught by the logic bench. Design failures met on the way are described in `doc/failures/`, and the findings of the design review in `doc/design_review.rst`.

## Cost of CI

CI must land on any machine of the developers' kind. Those machines differ by about 1.7 times in speed and may have only 2 cores, and CI stops at 120 minutes. The budget follows from that limit. On a 2-core machine as slow as the slowest of the kind, with a loaded run 1.27 times slower than a lone one and a fifth kept spare, the whole of CI may take 0.8 x 2 x 120 / 1.27, about 150 CPU-minutes measured on that machine. lna60's share is 110 of them (about 65 on a machine 1.7 times faster), with the build, DRC, LVS and extraction counted in.

`make ci-cost` runs each bench once at tt, alone, and writes the cost table `doc/ci_cost.md`: each bench's CPU for one run, the runs that CI makes of it (corners, mismatch samples and fault reruns), their product and the total. It places the machine by one lone run of the quiet bench as it landed on 3cfb714, which took 5.5 CPU-minutes on the slower machine and about 3.2 on the faster. The decisions bench is also measured with mismatch at ss_cold and ff_cold, and its runs are counted at the dearest of the three corners. The table must be made again with every change to a bench, and `python3 doc/ci_cost_gen.py --table-only` counts the runs again from the configurations when only a count changes. The table measured on commit b9a68d8 comes to 57.9 CPU-minutes on a machine whose reference run took 2.91, which is about 109 on the slower machine against lna60's share of 110. With the model from stage benches (about 10 CPU-minutes together with model_s21) and the decisions bench, the share leaves the comparator's decisions ten samples a corner, the least that their row takes, at 3.7 CPU-minutes; 30 samples a corner would cost 11.1 and put the table 7 over the share. The self-test's 120 sessions are the largest part (17.7), then the sparams and noise runs over mismatch (8.3 and 5.6) and the model bench at tt (7.7). The reference read 4.50 on the same machine when the table on 97fc301 was made (60.4 CPU-minutes then, about 74 on the slower machine), and the short benches did not slow down with it as the quiet bench did, so a placement by one reference run carries an uncertainty of that size, and the margin to the share is the figure to watch.

Each bench keeps the default time-out of 30 minutes, which is at least 4 times its run on the slower machine, except the model bench, whose transistors' two tones at tt take about 10 minutes there and which has 45, because a run under CI's full load takes about 1.5 times as long and the machines differ by 1.7 times. The decisions bench has 3 minutes for a sample of about 6 CPU-seconds, so a sample that stalls in convergence fails soon instead of holding a core for half an hour. `.ci/run` prints its wall and CPU time at its end. The note on CI past the quiet bench's time-out says what was cut to get here, and no row, corner or sample count was.
