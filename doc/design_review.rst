Design review
=============

Three readings found the cases below. Rows R1 to R10 come from the design review of the first plan, and the revised plan carries their fixes. Rows S1 to S3 come from a second reading of the revised plan, in which nothing was simulated. We checked each S row against this design with the run named in its row. Rows L1 to L3 come from measurements of the first cut after it landed, and rows T1 to T5 from a reading of the plan's revised sections on the output match, layout, extraction, the model and the logic. Rows D1 to D8 come from the review of the drawn core, which reproduced each case on a copy of the design, and rows V3 to V5 from a reading of the plan's sections on the RF passives, Q3's bias and stability. Rows W1 to W6 and X2, X3 and X5 come from the review of the landed design and its CI on a second machine. W2 to W4, X2 and X3 are closed by the split RF devices and the re-centred network of 97fc301. D4 to D6 and D8 are closed by the model from stage benches, the cascoded test switches and the decisions bench, and X1 and X4 by the same work. Row C1 comes from a reading of the conditions that the published figures assume. Figures marked extracted come from the drawn core after capacitance extraction. All others come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot every gm falls as 1/T because the bench reference does not track temperature (-1.5 dB from 27 to 85 C), and Q3's current gain, beta and the passives cost about 0.7 dB more. A first cut of 12 dB at tt lands near 9.7 dB there, under the 10 dB rows.
     - blocking
     - Aim at 14 dB or more at tt, allow 2.2 dB down to ss_hot, and raise Gm first, then RL, then the currents. Check K at ff_cold, where the gain is highest.
     - rows s21 and function at ss_hot, stability_k at ff_cold
   * - R2
     - With 0.1 to 0.2 mA an emitter the input node carries 200 to 280 fF, a Q of 4 to 5 at 50 ohm. Its resonance then moves from 56 to 64 GHz over the corners and S11 reaches -5 to -6 dB at a band edge.
     - major
     - Run the RF devices at 0.25 to 0.4 mA an emitter (Q1 Nx 10, Q2 Nx 6, Q3 Nx 8), keep the input node under 140 fF with Miller and wiring, centre the match near 61 GHz.
     - row s11 at ss_cold and ff_cold, nf at tt
   * - R3
     - Copying each stage's gate node into the sense path left the stage's own PMOS leg untested. A leg drawn 35% too wide still read 200 mV and passed.
     - major
     - In test mode the stage's own leg is steered by MOS switches into the sense mirror, and the fault cases are injected at that leg's output. The HBTs are outside the test's coverage.
     - row selftest, fault currents at the leg outputs (tst nets)
   * - R4
     - 840 verdicts as separate runs take about 52 minutes on 8 cores, and separate runs draw a different mismatch sample for each case of one part.
     - major
     - One ngspice session runs all seven cases of a sample, so they share one draw. Each case stays under 5 us and each session under 30 s of CPU.
     - selftest session time, in the cost table (``make ci-cost``). A session took 27 to 33 s of CPU until its clock became a digital source and XSPICE's trtol went back to 7, and now takes about 7 s at tt (see the note on the self-test's clock edges)
   * - R5
     - With pd only masking the outputs, a test started in power-down, or pd raised mid-test, reported a verdict from an unbiased comparator. After a wake the first sample came about 200 ns after the mirror gates began to slew, which can take over 0.5 us.
     - major
     - pd resets the sequencer and drops test_en, test_start is ignored while pd is high, the sequencer waits 16 cycles after test_en rises, and settling is counted from the synchroniser's output.
     - logic bench cases (start during pd, pd mid-test), and the selftest bench with wake=1 at ss_cold, where pd falls 300 ns before each of six starts. That run gave 7 of 7 verdicts and a least margin of 30.5 mV, the same as without the wake
   * - R6
     - One-emitter references at the RF devices' density draw about 0.9 mA together, so the 9 mW budget can't hold. Each RF device also runs 1 to 2 K warmer than its reference, adding 4 to 8% current.
     - minor
     - Set the reference currents from simulation with self-heating on. The first drawn core drew 9.65 mW. Each stage diode now has eleven fingers against its leg's 59, 64 or 49, so every stage runs 9% lower (2.75, 1.8 and 1.8 mA at tt) and the budget holds, with the binding rows still met at every corner (see the note on DC power).
     - rows power and power_budget at tt, stage currents printed by the function bench
   * - R7
     - With Cf only a DC block and a line under half a wave, b lags, while a capacitive Cx into the resistive summing node makes Yx lead, so Yx = g2 b has no solution. Worked at tt, Q1's noise current at s rose fourfold and the signal Gm fell to 42 mS (about 7.6 dB of S21).
     - blocking
     - The x branch is inductive at 60 GHz (series coil Lxs, Cx a DC block only), the feedback network stays under a quarter wave, aiming at b near -60 to -75 degrees and Yx near -75 to -90 degrees.
     - row noise_cancellation (Q1's share of the output noise at most 0.35 at every corner, noise_schematic bench, schematic only because the extracted core keeps no device names), rows nf, s21 and stability_k
   * - R8
     - With Gm of 70 mS, barely above g2, Q2's own noise added 0.95 to 1.26 to the noise factor (about 5.1 dB at tt, 6.0 to 6.6 dB at ss_hot). Raising RL, the first remedy for low gain, does nothing for NF.
     - major
     - The plan set A b near 1 so that Gm is about 2 g2, and S1 showed that this costs gain and NF. This design meets the NF rows with A b near 0.34 instead, because the cancellation removes most of Q1's noise and Q2 runs at 2 mA.
     - rows nf at ss_hot and nf_typical
   * - R9
     - Q3's emitter coil drops about 8 mV at 2 mA, which nobody compensated. Q3 ran at about 1.57 mA instead of 2 mA (-0.8 dB of S21), and the self-test, which sees only MOS copies, still passed.
     - major
     - An rppd of 8 times the coil's DC resistance sits under Q3's reference emitter. About 3% remains at the corners.
     - stage currents printed by the function bench at every corner
   * - R10
     - The noise bench counted the 50 ohm output termination's own noise as the amplifier's (+0.07 in noise factor at tt).
     - minor
     - The output termination in the noise deck is noiseless.
     - the noise deck, and NF of a matched attenuator in the measurement tests
   * - S1
     - If Q1's collector noise cancels at s, so does the part of its signal that follows the same path, and the feedback divides v(in) by (1 + A b). The current into s then stays near 0.67 g2 vs whatever A b is, so raising A b adds no gain and worsens S11.
     - major
     - The case holds. We ran the sparams, noise and loop benches at tt on copies of the design whose feedback line had a Z0 of 88, 60 and 45 ohm, which sets A b to 0.33, 0.62 and 0.85. S21 fell from 15.9 to 13.8 and 11.5 dB, and NF rose from 3.26 to 3.89 and 4.85 dB as Q2's share of the output noise grew from 0.22 to 0.38. S11 moved from -12.6 to -13.3 and -11.1 dB, and K fell below 1 from A b of 0.62 on. The design therefore sets A b for the input match alone (0.34 at -56 degrees at tt) and takes its gain from g2 and the 160 ohm load at Q3's collector.
     - row loop_gain (A b at most 0.5 at every corner, loop bench), rows s21, s11 and nf
   * - S2
     - pd reached the sequencer only through two flip-flops, so with the test clock stopped (or a pd pulse between two edges) it never reset, test_en stayed high and the amplifier had no bias.
     - blocking
     - pd and rst_n clear the sequencer asynchronously, test_en included. Only their release is synchronised to clk.
     - row logic_stopped_clock (logic bench cases with clk stopped and a pd pulse between edges), rows logic_bench and logic_reset
   * - S3
     - Rows binding on the extracted circuit (S21, NF, S11, the model) sit in the configuration of kind models, and nothing made their benches load the extracted core. A schematic NF of 6.2 dB would pass where the extracted 6.8 dB fails.
     - major
     - ``lna60_core`` is now the drawn leaf of the sign-off configuration, with its layout built from the script by ``make layout`` and extracted with capacitance only, so every deck that instantiates the core simulates the extraction of the current GDS. LVS runs in the same sign-off run, and a missing GDS fails every row. Only sparams_schematic, noise_schematic and selftest stay on the schematic.
     - the ``cells.spice`` of each run, which begins with ``lna60_core, extracted by Magic``; every row of the sign-off run in CI
   * - L1
     - S22 lay between -3.5 and -4.8 dB across 57 to 64 GHz at every corner and at the crossings, because the output network presented about 160 ohm at Q3's collector while the tank's own loss is about 800 ohm. About 2.5 dB of gain was left unused.
     - major
     - A double-tuned output network outside the core (Lo 155 pH at o, a 20 fF coupling MIM, 45 pH and 129 fF at rfout) with a 1.2 kohm rppd from o to vdd that lowers the first resonator's Q, so the match also holds with the MIMs at the opposite corner to the HBTs. It was tuned to the extracted core, because a few femtofarads at o detune it (see the note on the output match and the layout). Extracted S22 is -10.7 dB or better at the four corners and at the crossings. S21 at ss_hot is 12.70 dB extracted, against 12.62 dB for the first cut on the schematic, so the damping and the second resonator used up most of what the match won. Over 30 mismatch samples at ss_hot, 14 read S22 above -10 dB (see the crossings record). After the stage currents were cut by 9% (R6), S21 at ss_hot is 12.18 dB extracted and 11 of 30 samples read S22 above -10 dB.
     - row s22 (at most -10 dB, sparams bench, extracted, every corner), rows s21 and stability_k, and the crossings record
   * - L2
     - The function bench read the tone 0.4 dB under S21, because its 20 ps largest step was longer than a period and gear integration damped the tanks.
     - minor
     - The deck runs trap integration with trtol=1, which holds the tone's steps near a fortieth of a period, and a 1 ns largest step through the wake. The tone starts at 500 ns, after the bias has settled from power-down.
     - rows function_tt and function against s21 at every corner of the sign-off run (within 0.1 dB)
   * - L3
     - The loop bench copied the top and the selftest bench copied the core's instances and the top's DC paths, and nothing checked either copy.
     - major
     - The lines, coils and matches are one subcircuit, ``lna60_network``, which the top and every bench instantiate. The selftest deck still holds the core's five instances, because it reaches the leg outputs and sense nodes, and ``tests/test_copies.py`` fails when they, or any bench's wiring of core and network, differ from the design.
     - ``tests/test_copies.py`` in the project's tests
   * - T1
     - Once the core is extracted, probes through the top such as ``@q.xdut.xcore.xmain.xq1.qnpn13g2[ic]`` name nothing, and every run of sparams, noise and function is voided.
     - blocking
     - The decks instantiate the core and the network at their own top level and read the collector currents in the collector coils outside the core. Node probes into the core (the sense and edge nodes of the core_dc bench) are renamed by the sign-off command. The per-device noise shares moved to the noise_schematic bench.
     - every row of the sign-off run, judged on the extracted core
   * - T2
     - One resonator at Q3's collector can't hold -10 dB of S22 across the band, and a tuned output makes S21 follow the MIM corners more closely.
     - major
     - The double-tuned network of L1, checked with the MIMs and resistors at both extremes against the HBTs.
     - row s22 at every corner, and the crossings ss_hot_bcs and ff_cold_wcs in the crossings record
   * - T3
     - A circuit fault meant to move a figure of the model can fail nothing. model_s21 compares the model with the circuit it was fitted to, so a slip moves both and the error stays near 0. The iip3 row is a stretch row, and stretch rows are left out of fault runs.
     - major
     - A row of the project's own, model_gain, holds the model's own S21 at 10 dB or more at every corner. The planted fault ``tests/faults/output_coil_value.patch`` enters Lo ten times too large (now 1510 pH for 151 pH), and in the CI run of 23 December 2026 on commit 83cc2f6 the model bench then read a model S21 of 4.1, 3.5, 0.7 and 6.3 dB at tt, ss_cold, ss_hot and ff_cold. Note that model_s21 is 0 by construction, because the fit makes the model's Y-matrix exact at 60 GHz. The bench therefore also prints model.s21_band_error_db, the largest S21 difference from 57 to 64 GHz (0.54 dB at tt in the same run), which no row holds yet.
     - row model_gain and its [[fault]] in the sign-off run
   * - T4
     - LVS refuses ideal elements, so the estimated wire loads had to leave the block files, and the schematic benches would then have run without them.
     - major
     - The wire loads are in ``ip/wire_loads.spice``, one subcircuit of loads per block. ``benches/wired_schematic.py`` adds them to the blocks for the schematic benches (selftest, sparams_schematic and noise_schematic), and no other deck loads them.
     - the selftest deck, which includes ``build/schematic/lna60_core.spice`` from ``make schematic``, and the decks that ``benches/schematic.sh`` writes into the run folders of sparams_schematic and noise_schematic; ``tests/test_wired_schematic.py``
   * - T5
     - With the matched output, a single-tone sweep for the model's cubic term cannot stay under the model's vce_max of 1.6 V. Reading 0.1 dB of compression needs about -29 dBm in, which puts Q3's VCE near 1.74 V at ff_cold.
     - minor
     - The model bench fits g3 from a two-tone run on the extracted core (59.5 and 60.5 GHz) at -45 and -40 dBm a tone, and checks that IM3 grows 2.5 to 3.5 dB for each dB. IIP3 is an extrapolation. The bench prints the largest VCE of Q1, Q2 and Q3 over both runs and fails at 1.6 V or more. In the CI run of 23 December 2026 on commit 83cc2f6 it read 1.25, 1.12, 1.09 and 1.41 V at tt, ss_cold, ss_hot and ff_cold (extracted). Since W6 the two tones run at tt alone, where it reads 1.25 V.
     - the model bench's two-tone deck (``benches/model_twotone.sp``) and its figure model.vce_max_v at tt
   * - D1
     - The RF-path MIMs were cap_cmim, a capacitor with 55 mohm in series. With the kit's RF MIM model the schematic's least K at ff_cold fell from 7.33 to 0.41 near 107 GHz, because the 26 um bypass of Q3's base self-resonates near 39 GHz and gives the common-base stage an inductive base.
     - blocking
     - Every MIM in the RF path is cap_rfcmim with its substrate pin at vss, drawn in the core from the kit's rfcmim PCell so that LVS compares cap_rfcmim: Cf, Ca, Cx and Cy with full-width feeds, and Q3's bypass as eight 9.2 um units (wfeed 8 um), each self-resonating near 175 GHz on the model's plate and feed inductance. Cin, Crf and the eight units under Ls are cap_rfcmim in the network. The 20 fF coupling MIM stays cap_cmim, with its few pH of plate written beside it. The main stage's loop gets loss above the band (see D3). The eight bypass units share one TopMetal2 plane and one stack onto Q3's base, whose inductance the capacitance-only extraction does not carry. With 10 and 25 pH added in series with the bank on the schematic, least K over 30 samples at ff_cold was 19.7 and 7.0.
     - rows stability_k and stability_delta with cap_rfcmim (16.1 at ff_cold, extracted, CI run of 23 December 2026 on commit 83cc2f6), stability_k_high (120 to 200 GHz), loop_gain_margin, and the core's LVS
   * - D2
     - The coil model's series resistance was its 60 GHz loss, so Ls had 10 ohm at DC and Q3's reference carried 80 ohm to copy it. At 2 ohm and 0.5 ohm of DC resistance Q3 ran at 2.59 and 2.85 mA against 1.82 mA.
     - major
     - Coils and line sections are windings (``ip/winding.spice``) with a DC resistance from their drawn TopMetal2 and the skin loss in two R parallel L sections. Q3's emitter returns through a 26.6 ohm rppd under Ls, bypassed by eight RF MIMs, and its reference carries 216 ohm, so both drop about 50 mV. Over a quarter to four times every coil's DC resistance Q3 moved by at most 3.0% (ff_cold, extracted, ``make coil-metal``).
     - the coil_metal bench in ``crossings/lna60_metal.toml`` (outside CI, recorded in the crossings record), the stage currents of the function bench, ``tests/test_passives.py``
   * - D3
     - Over a held-out draw of 10 samples at ff_cold one sample read K of -0.20 and \|S11\| of 1.03 at 119 GHz. The stability rows were judged at nominal only.
     - blocking
     - With the RF MIMs and the split bypass, samples at ff_cold still read \|S11\| of 1.02 at 116 GHz on the schematic. A 300 ohm rppd across Lx and an 8.3 ohm rppd in series with the feedback line give the main stage's loop loss near 110 GHz, at about 0.55 dB of S21 at ss_hot (see the note on the input oscillation). K, \|Delta\| and K from 120 to 200 GHz are held over 30 samples at every corner, the return ratio of the loop is held to 6 dB of gain margin, and a quiet bench kicks the settled circuit.
     - rows stability_k_mismatch (least 12.3 over 120 samples), stability_delta_mismatch, stability_k_high_mismatch, stability_mu and stability_mu_mismatch (least 1.008, at 1 GHz, set by the passives), loop_gain_margin (6.57 dB at ff_cold) and quiet (92.5 dB at least), all extracted, CI run of 23 December 2026 on commit 83cc2f6
   * - D4
     - model_s21 is 0 at every corner by construction, and the model's S21 error across the band reached 1.62 dB at ff_cold with no row on it.
     - major
     - Each of Q1, Q2 and Q3 is an instance of one Verilog-A HBT stage, fitted from a bench of its bare devices biased by their own reference at the amplifier's operating point (Y-parameters from 1 to 120 GHz, two tones for its square and cubic terms). The model netlist adds the core's own passives as the kit's devices, the extracted wiring and lna60_network, and nothing is fitted to the whole amplifier. In the CI run on 0929187 the model's S21 at 60 GHz is within 0.067 dB of the extracted transistors, its S21 within 0.074 dB from 57 to 64 GHz and its NF within 0.16 dB at every corner, and its IIP3 at tt within 0.07 dB (see the note on the model's IIP3, whose first cut missed by 7.3 dB).
     - rows model_s21 (locked), model_band, model_nf, model_iip3 and model_gain, model against extracted, CI run on 0929187
   * - D5
     - The core_bias row reads the test-mode sense copies, not the normal-mode references.
     - minor
     - The test switches run as cascodes in test mode, their gates on a bias of about 0.3 V, so each leg's drain sits near its normal-mode drain, and every NMOS mirror's drain sits eight rppd units under vdd, near its diode's VGS. core_dc reads the normal-mode currents from the reference HBTs and the base-feed drops. The worst leg reads 0.76% off its copy at ss_cold (extracted), and 3.64% at ff_cold, where no bar is set (see the note on leg 3's headroom).
     - rows core_bias, core_bias_normal (10% at every corner) and core_bias_copy (2% at ss_cold), extracted, CI run on 0929187
   * - D6
     - The self-test margin leaves out the comparator's own offset, and the sense drop is 182 mV, not 200 mV.
     - minor
     - The sense unit is 880 ohm, so the nominal copy of 45.4 uA drops 200 mV across five units, with the edges at four and six (203.7 mV read at tt, extracted). The decisions bench reads the drawn comparator's margin at its trip points, so its offset and mismatch are in it. The least over 10 samples a corner is 18.4 mV (extracted, CI run on 0929187), against 16.1 mV between the inputs of the schematic's transient sessions.
     - rows decisions and core_bias_copy, the decisions bench's margin_mv, CI run on 0929187
   * - D7
     - At ss_hot 11 of 30 samples read S22 above -10 dB (worst -7.46 dB), and at ff_cold 7 of 10.
     - major
     - Q3's 50 mV of DC degeneration narrows its spread to about 5%, and rows of the project's own hold S21, S11, S22 and NF over 30 samples at every corner. S21, S11 and NF hold in every sample. S22 still misses in 24 of 120 samples (worst -8.22 dB), after the three attempts in the note on S22 over mismatch, and stays open with its best figure.
     - rows s21_mismatch, s11_mismatch, nf_mismatch (met) and s22_mismatch (pending and open, see W4), extracted, CI run of 23 December 2026 on commit 83cc2f6
   * - D8
     - The self-test runs on the schematic while the comparator is drawn.
     - minor
     - The transient sessions with the sequencer stay on the schematic (row selftest). The decisions bench instantiates the extracted core whole, places a current on its labelled nets tst1 to tst3, and sweeps it through all six trip points (each stage and edge) in one DC sweep a sample, continuing from point to point, so the test-mode operating point is found once. All 42 decisions of a test were right in each of 10 samples at every corner, as many as the cost table leaves room for (and in each of 30 in a run outside CI) (extracted, CI run on 0929187). A sample costs about 6 CPU-seconds (see the note on the decisions sweep's cost).
     - row decisions (10 samples at every corner), cost table
   * - V3
     - Sizing Q3's reference to a 0.5 ohm coil removes the 18 mV of degeneration that held Q3's spread to 8.5%.
     - major
     - About 50 mV of DC-only degeneration as in D2. Q3's current spread over 30 samples is 0.091 mA (4.9%) at ff_cold (one sigma, extracted). K from 1 to 10 GHz, where the bypass under Ls stops working, is printed as sparams.k_min_low and stays above 10\ :sup:`6` at every corner. Leg 3 has 0.166 V at 1.08 V and -20 C and stays in moderate inversion, not weak, and its normal-mode current read 3.6% under its test-mode copy against 2% (schematic). With the test switches as cascodes it reads 0.62% off its copy at ss_cold (extracted, see D5).
     - the coil_metal bench, sparams.k_min_low, the S22 row over mismatch, row core_bias_copy
   * - V4
     - A resistor across the coil gives Q falling as 1/f (8.4 at 107 GHz), which would flatter K above the band.
     - major
     - The winding's loss rises about as the square root of frequency: Q of 15 at 60 GHz, 20.5 at 107 GHz and 29 at 200 GHz for the winding, and 14.1, 16.7 and 11 at the coil's terminals, where the winding capacitance puts the self-resonance at 250 GHz. The line has 24 sections, under 9 degrees each at 200 GHz. With the old fixed-resistance winding as the low-loss bound, least K at ff_cold was 17.3 at nominal and 13.2 over 30 samples, against 15.6 and 11.9 with the winding (extracted, recorded in the crossings record).
     - ``tests/test_passives.py`` (DC resistance, Q at 10, 60, 107, 120 and 200 GHz, self-resonance, the line's phase to 200 GHz), the K record
   * - V5
     - A quiet check after power-up cannot see an oscillation, because devices are silent in a transient and the wake runs at up to 1 ns a step.
     - major
     - The quiet bench starts from the settled point, kicks in, x, s and o with 1 mA for 1 ps each, runs 1.5 ns under trap with a 0.2 ps largest step, and reads the ringing above 10 GHz from just after the kicks to the last 0.5 ns. A scratch copy with -150 ohm from o to vdd read -6.5 dB on the earlier 5 ns record. The 5 ns record ran past its time-out in CI on a slower machine (W1), and the 1.5 ns record, the shortest on which the two windows stay apart, takes about 1 CPU-minute a corner.
     - row quiet (at least 40 dB, every corner, extracted), ``tests/test_quiet.py``
   * - W1
     - CI failed on a clean clone of 3cfb714 on a slower machine of the developers' kind: the quiet bench gave no value at three corners, past its 10-minute time-out, and make stopped before the core's configuration ran. The run took 47 minutes and 315 CPU-minutes, which a 2-core machine could not finish inside CI's 120 minutes.
     - blocking
     - A generated cost table of every bench (``make ci-cost``, ``doc/ci_cost.md``) within lna60's share of a budget derived from CI's limit, time-outs at least 4 times a run, and cheaper benches with no row, corner or sample cut: the self-test's clock as a digital source, trtol back to 7 and a 100 ns largest step, the quiet bench's 1.5 ns record, the transistors' two tones at tt only, and the model's own gain on a short bench. Every configuration runs even after one fails. CI on a clean clone of 1887a91 took 9.3 minutes and 47.8 CPU-minutes on 8 cores, against 29 minutes and 177 to 194 CPU-minutes for the landed design on the same kind of machine.
     - cost table, ``.ci/run``'s closing CPU figure, the note on CI past the quiet bench's time-out
   * - W6
     - The model bench took about 10 minutes a corner on the slower machine, and the output-coil fault reran it at every corner, about 80 CPU-minutes together, for a stretch IIP3 row and a small-signal fault.
     - minor
     - The transistors' two tones run at tt alone, so the model has no cubic term at the other corners and the stretch row iip3 reads not measured there (pending row iip3_corners). The row model_gain and the output-coil fault read model_s21, a short bench of the model's S-parameters alone (about 5 CPU-seconds a run).
     - cost table, row model_gain, fault output_coil_value
   * - X5
     - A table of 90 CPU-minutes for lna60 measured on the faster machine does not fit 120 minutes on a 2-core machine 1.7 times slower, and the build, DRC, LVS and extraction were outside the table.
     - major
     - The budget is 0.8 x 2 x 120 / 1.27, about 150 CPU-minutes measured on the slowest machine, lna60's share 110, with the build and the layout checks in the table. ``make ci-cost`` places the machine by a lone run of the landed quiet bench and scales the budget to it.
     - cost table
   * - X1
     - The model netlist as first planned would float fb, tie Q2's base to in and leave xs and y away from s, because Cf, Ca, Cx, Cy and Q3's bypass live in the stage blocks, and no stage module can hold an RF MIM's substrate network from 1 to 120 GHz.
     - major
     - Each stage module is fitted from a bench of its bare devices with their own reference and feed, and the model netlist holds the core's passives as the kit's devices at the corner. Q3, which works in common base, is fitted as a 3-port of base, collector and emitter, and the extracted coupling between RF nets stays as capacitors between them.
     - rows model_band and model_nf, ``tests/test_model_fit.py``
   * - X4
     - 42 test-mode operating points a sample on the extracted core would cost about 250 CPU-minutes over 120 samples, because each goes through gmin stepping.
     - blocking
     - One DC sweep of an index source runs the six trip-point segments in a session, and a second one refines each trip, so the gmin stepping is paid twice a sample. The cost was measured with mismatch at tt, ss_cold and ff_cold before the row was set, and the cost table counts every run at the dearest of the three.
     - cost table, row decisions
   * - W2
     - Over another draw of 30 samples Q1 spread by 11.6% (sigma), Q2 by 14.7% and Q3 by 5.3%, and the self-test does not see it.
     - major
     - Q1, Q2 and Q3 are rows of ten, six and five one-emitter instances. Rows ic_q1_spread to ic_q3_spread print each stage's spread over 30 samples at every corner (sigma over mean, budgets 13, 15 and 6%), and in the CI run on 97fc301 they read at most 9.4, 9.1 and 5.0%. ``make sensitivity`` (run on 1887a91, before the split) measured what each stage's current and size cost each RF row. S22 follows Q3's size, not any current.
     - rows ic_q1_spread, ic_q2_spread, ic_q3_spread, ``doc/sensitivity.md``
   * - W3
     - S21 from 57 to 64 GHz at ss_hot reads 9.53 dB at 64 GHz at nominal and 8.34 dB in the worst sample.
     - major
     - The sparams sweep runs in 0.5 GHz steps and prints the least S21 across the band, its ripple and its peak. Rows s21_band and s21_band_mismatch hold it at 10 dB. With the response centred on the slow corners, the CI run on 97fc301 reads 10.96 dB at ss_hot at nominal and 10.20 dB in the worst sample. At ss_hot_bcs 3 of 30 samples read under 10 dB (worst 9.85 dB, outside CI, pending row band_crossings).
     - rows s21_band, s21_band_mismatch, ``doc/crossings.md``
   * - W4
     - S22's row stood as out of reach after three attempts that named the reference side of Q3's mirror.
     - major
     - Q3's size sets S22 (1.3 to 1.6 dB for 10%). Eight one-emitter instances cut the misses from 24 to 2 of 120 but cost 0.8 dB of S21 (attempt 4). Five one-emitter instances at 1.55 times the reference's density leave less of the output tank to Q3, and no sample of the CI run on 97fc301 misses (worst -10.26 dB at ff_cold). S22 still misses at ff_cold_wcs (outside CI, pending row s22_crossings). In the CI run on 0929187, whose draw moved with the bias block's new devices, one of 120 samples misses (-9.89 dB at ss_hot), and the row stands in the pending list.
     - row s22_mismatch, ``doc/attempts/s22_mismatch_q3_five_instances.md``
   * - X2
     - Re-centring alone cannot hold the band row at ss_hot in every sample.
     - major
     - The output network alone traded the band at ss_hot against S22 at ff_cold (note on band gain against S22). The worst sample's last 0.5 dB came from the smaller Q3, which raised the band's least S21 at ss_hot by 0.9 dB at equal S22, and from 1.74 mA kept in it by lighter degeneration. The main stage's damping fell from 300 ohm to 5.3 kohm with a shorter feedback line, and the loop's gain margin stays at 7.28 dB or more.
     - rows s21_band, s21_band_mismatch, loop_gain_margin
   * - X3
     - Matched stage currents are not affordable at 9 mW, and DC degeneration of Q1 and Q2 would take the legs' headroom.
     - major
     - Measured first, as X3 asks: the currents' costs fit the S11 margin and need about 0.6 dB of band margin at ss_hot. The devices are split without more reference current, and Q1 and Q2 carry no DC degeneration. DC power at tt is 8.81 mW.
     - ``doc/sensitivity.md``, README budget table, row power_budget
   * - C1
     - No document gave the figures' reference plane, supply or input level, so a pad, a bond-wired vdd or a strong input could miss S11, lose gain or pass VCE's rating.
     - minor
     - Port tables and operating conditions state them.
     - datasheet generator
