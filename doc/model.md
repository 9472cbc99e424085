# Behavioural model

The model of lna60 is built from its blocks. Each of Q1, Q2 and Q3 is one instance of a Verilog-A HBT stage (`model/hbt_stage.va`), fitted from a bench of that stage alone. The amplifier is then a small netlist (`model/lna60_model.spice`) that holds the three stage instances, the core's own passives as the kit's devices, the wiring capacitance of the extracted core at each RF net, and the same `lna60_network` as the transistor benches. No parameter is fitted to the whole amplifier's S-parameters or noise, so when we compare the model with the extracted transistors, the model is making a prediction.

## Stage module

The module is small-signal about its bias. The model netlist ties vdd to ground, so every node sits at 0 V, and the DC currents enter only as the shot-noise parameters. A multi-instance stage (Q1 has ten instances) is one module instance with the stage's lumped parameters. The terminals are c, b, e and s (substrate). Internal nodes are the base node bi behind rb, the node between ccs and rsub, and one node that carries the transit delay.

| Term | Equation | Parameters |
|---|---|---|
| base resistance | i(b, bi) = v(b, bi) / rb | rb |
| base-emitter | i(bi, e) = gpi vbe + cpi dvbe/dt, with vbe = v(bi, e) | gpi, cpi |
| base-collector | i(bi, c) = cbci dv(bi, c)/dt, and i(b, c) = cbcx dv(b, c)/dt | cbci, cbcx |
| transit delay | vd + tau dvd/dt = vbe | tau |
| collector current | i(c, e) = gm vd + g2 vd^2 - g3 vd^3 + go v(c, e) | gm, g2, g3, go |
| collector-substrate | ccs in series with rsub, from c to s | ccs, rsub |
| noise | 2 q ic from c to e, 2 q ib from bi to e, 4 k T / rb across rb, 4 k T / rsub across rsub | ic, ib, rb, rsub |

The delay is a first-order lag rather than `absdelay`, because OpenVAF compiles event and delay functions but gets them wrong. The module uses `ddt` only. It compiles with `openvaf model/hbt_stage.va`, and ngspice loads the `.osdi` with `pre_osdi`.

We split the base-collector capacitance into a part inside rb (cbci) and a part outside it (cbcx), because without cbcx the fit of y11 and y12 was off by 3.3% at 56 GHz and 7% at 112 GHz on Q1 at tt, against 1.3% and 2.4% with it. The substrate resistance rsub is there because the stages' output conductance grows with frequency (for Q1 at tt from about 8 uS at 1 GHz to about 2.2 mS at 112 GHz), and a constant go left Q3's output tank with too little loss (see the failure note on the model's first cut). An emitter resistance was tried as well and the fit drove it to zero, so it was left out, and gm is the stage's effective transconductance (73.4 mS for Q1 at 2.72 mA at tt).

## Stage benches and fit

The `model` bench (`benches/model.sh`) runs at its corner on the extracted core, and nothing is kept between runs or corners.

1. `benches/model_bias.sp` takes the amplifier's operating point from the extracted core with its network: each stage's collector current in its coil, the three reference nodes (ref1 to ref3), and v(x), v(y), v(o) and v(s).
2. `benches/model_stages.sp` runs the bare devices of each stage alone, each with its own reference and feed, with the reference node and the collector held at the amplifier's voltages and Q3's emitter at v(s). Ideal bias tees (1 kH and 1 F) keep the feed and the sources out of the ports. One 7-port sweep gives the Y-parameters from 1 to 120 GHz of Q1 and Q2 from base to collector and of Q3 between base, collector and emitter, since Q3 works in common base. The bench fails if a stage carries a collector current more than 1% away from its current in the amplifier (they agree to 0.03% at tt).
3. `benches/model_stages_twotone.sp` drives each base with two tones at 58 and 62 GHz, at 5 mV and then 10 mV each, with the collector held on its DC source, so VCE stays at the amplifier's operating point. The fit takes g2 from the collector's second-order products at 4 and 120 GHz and g3 from its IM3 at 54 and 66 GHz, given the stage's fitted linear part. It fails unless the second-order products grow 1.5 to 2.5 dB per dB and IM3 2.5 to 3.5 dB per dB. Both products give the same g2 within 5% and with a phase under 5 degrees, so g2 is real.
4. `rfmeasure.model_fit` fits rb, gpi, cpi, cbci, cbcx, gm, tau, go, ccs and rsub of each stage by least squares over the whole sweep. Each element's error is weighted by its own size plus a tenth of its RMS over the sweep, so that y12 counts as much as y21. The fit prints its largest weighted error (0.023 for Q1 and Q2 and 0.076 for Q3's 3-port at tt).
5. The extracted wiring at in, fb, x, y, xs, s, o and the two internal bases (xaux_base, xsum_base) is summed from the capacitors of the extracted netlist into one capacitor to ground at each net and one between each pair of these nets (`model_wiring.spice` in the run folder). The bench fails if a net has no capacitor or a capacitor line cannot be read.

The bench then compiles the module and runs the model netlist alone: S-parameters from 50 to 70 GHz, noise from 50 to 70 GHz and the amplifier's two tones at -45 and -40 dBm. At tt it also runs the transistors' two tones at the same levels (`benches/model_twotone.sp`), which take about 330 of the bench's 360 CPU-seconds there. It fails if any VCE of Q1 to Q3 reaches 1.6 V in those runs.

The short bench model_s21 (`benches/model.sh gain`) runs steps 1, 2, 4 and 5 and the S-parameters of both the model and the transistors, in about 8 CPU-seconds past the extraction. The row model_gain and the planted fault `tests/faults/output_coil_value.patch` read it. Because the model shares `lna60_network`, the fault moves the model's S21 directly. `make model` runs the full bench at one corner (`CORNER=ss_hot`, default tt) and leaves `hbt_stage.osdi` and the fitted `.model` cards in `build/model`.

| Figure | Meaning |
|---|---|
| model.s21_db | the model's own S21 at 60 GHz (model_s21.s21_db from the short bench is held at 10 dB or more by the row model_gain) |
| model.s21_error_db | the model's S21 against the transistors' at 60 GHz, the locked row model_s21 |
| model.s21_band_error_db | the largest S21 difference from 57 to 64 GHz, the row model_band |
| model.nf_db, model.nf_error_db | the model's NF at 60 GHz and its difference from the transistors', the row model_nf |
| model.q1_share | Q1's share of the model's output noise power at 60 GHz |
| model.iip3_dbm | the model's IIP3 from its own two tones, the stretch row iip3, at every corner |
| model.iip3_error_db | the model's IIP3 against the transistors', the row model_iip3, at tt only |
| model.circuit_s21_db, circuit_nf_db, circuit_iip3_dbm | the transistors' own figures |
| model.vce_max_v | the largest VCE in the transistors' two-tone runs, at tt only |

## Results

These figures come from the model bench of the CI run on 0929187 (model against the extracted core), except the IIP3 at ss_cold, ss_hot and ff_cold, which was a one-off check outside CI.

| Corner | S21 transistors / model (dB) | S21 error at 60 GHz (dB) | Band error (dB) | NF transistors / model (dB) | NF error (dB) | Q1 share | IIP3 model (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 15.030 / 14.963 | 0.067 | 0.068 | 3.771 / 3.664 | 0.107 | 0.215 | -5.82 |
| ss_cold | 14.623 / 14.564 | 0.059 | 0.074 | 3.661 / 3.501 | 0.159 | 0.218 | -7.63 |
| ss_hot | 11.959 / 11.928 | 0.031 | 0.058 | 5.048 / 4.983 | 0.064 | 0.274 | -5.06 |
| ff_cold | 16.859 / 16.800 | 0.059 | 0.065 | 2.895 / 2.808 | 0.087 | 0.159 | -5.06 |

The S21 and band errors are within the aim of 0.3 dB at every corner, and so is the NF error. The model's NF reads 0.06 to 0.16 dB low. Q1's share of the output noise, 0.22 at tt, agrees with the schematic's own figure (noise_schematic.q1_share, about 0.2), so the model shows the cancellation.

The transistors' IIP3 at tt is -5.89 dBm and the model's is -5.82 dBm, an error of 0.07 dB against the row's 1 dB. Nearly all of the amplifier's IM3 comes from Q3's square term, because Q3 works in common base and its second-order emitter current at 1 and 120 GHz flows into the summing node s and mixes back on its own vbe. With g2 cleared in every stage the model read 1.40 dBm (see the failure note on the model's IIP3 and the attempts on it). The bench runs the transistors' two tones at tt alone, so the row's error is read at tt only. As a one-off check, the bench's own transistor two-tone decks (`benches/model_twotone.sp` at -45 and -40 dBm on the extracted core) were run outside signoff in the run folders of the other three corners.

| Corner | IIP3 transistors / model (dBm) | Error (dB) |
|---|---|---|
| tt | -5.89 / -5.82 | 0.07 |
| ss_cold | -7.53 / -7.63 | 0.10 |
| ss_hot | -5.47 / -5.06 | 0.41 |
| ff_cold | -5.23 / -5.06 | 0.17 |

| Stage at tt | g2 (A/V^2) | g3 (A/V^3) |
|---|---|---|
| Q1 | 0.704 | -1.223 |
| Q2 | 0.429 | -0.555 |
| Q3 | 0.365 | -0.120 |

The planted fault `tests/faults/output_coil_value.patch`, applied to a copy, takes model_s21.s21_db to 5.92 dB at tt and 2.87 dB at ss_hot (a run outside CI on dc99204), so the row model_gain fails there, and the CI run on 0929187 found it caught.

## Where the model stops being right

- The square and cubic terms are driven by vbe alone, so they hold the stage's own transfer nonlinearity and nothing that depends on VCE or on the base current. Q3's VCE swings by about 90 mV at -40 dBm in the amplifier.
- g2 and g3 are real, so their products have the right size in the stage bench but not their phase. The diffusion charge stays linear.
- The stage module is linear about one bias. It does not follow a bias change, so a fault in the bias or the references shows only through a new fit.
- The feeds end on their references, which the model takes as AC ground. In the transistors the reference node is not a short.
- Coupling between an RF net and any other net of the core is counted to ground.
- Q3's 3-port fit is the loosest of the three (largest weighted error 0.076 against 0.023).
- Base and collector shot noise are uncorrelated in the module, and the references' own noise is left out.
- Above about 120 GHz the fit has no data, and the lag's phase moves away from a true delay by more than 1 degree.
