# Behavioural model

`model/lna60_model.va` is a two-port of the whole amplifier around 60 GHz, for system simulation of the receiver. Each port is a parallel G, C and L to ground. The forward path is a transadmittance with a cubic term, and a small reverse transadmittance carries the isolation. A white noise current at each port sets the noise figure.

| Term | Equation |
|---|---|
| input port | i(in) = gin v1 + cin dv1/dt + (1/lin) integral of v1 |
| output port | i(out) = gout v2 + cout dv2/dt + (1/lout) integral of v2 |
| forward | i(out) += gm v1 - g3 v1^3 + cm dv1/dt |
| reverse | i(in) += gr v2 + cr dv2/dt |
| noise | white currents of density nin at in and nout at out |

The model uses `ddt` only, because OpenVAF compiles event functions but gets them wrong. It compiles with `openvaf model/lna60_model.va`, and ngspice loads the `.osdi` with `pre_osdi`.

## Fit

The parameters are fitted at each corner by the `model` bench (`benches/model.sh`), which runs on the extracted core:

1. S-parameters from 50 to 70 GHz are turned into a Y-matrix. The four admittances are made exact at 60 GHz, and the slope of each port's susceptance from 57 to 63 GHz splits C from L. Where a port wants no coil, L is held at 100 nH.
2. The noise figure from 50 to 70 GHz sets the two noise densities. NF at 60 GHz is held exact, and the split between the ports follows the shape of NF over the band, since output noise grows where the gain falls.
3. Two tones at 59.5 and 60.5 GHz, at -45 and -40 dBm each, give IM3. We fit g3 from its size, and the run is rejected unless IM3 grows 2.5 to 3.5 dB for each dB. A single-tone compression sweep would push Q3 past 1.6 V at ff_cold, so IIP3 is an extrapolation from low level. The bench fails if any VCE of Q1 to Q3 reaches 1.6 V. The two-tone runs of the transistors take about 270 of a run's 300 CPU-seconds, so they run at tt alone. At the other corners g3 is left at 0, and the model gives no IIP3 there.

The bench then compiles the model, simulates it alone (S-parameters, noise and, at tt, the same two tones), and prints the model's figures beside the transistors'. Nothing is kept between runs or corners. A second bench, model_s21 (`benches/model.sh gain`), fits the admittances alone and runs the model's S-parameters, in about 10 CPU-seconds. The row model_gain and the planted output-coil fault read it, because the fault reruns its row at every corner. `make model` runs it at one corner (`CORNER=ss_hot`, default tt) and leaves `lna60_model.osdi` and the fitted `.model` card in `build/model`.

| Figure | Meaning |
|---|---|
| model.s21_db | the model's own S21 at 60 GHz (model_s21.s21_db, the same figure from the short bench, is held at 10 dB or more by the row model_gain) |
| model.s21_error_db | the model's S21 against the transistors' at 60 GHz, the row model_s21 |
| model.s21_band_error_db | the largest S21 difference from 57 to 64 GHz, not held by a row |
| model.iip3_dbm | the model's IIP3 from its own two-tone run, the stretch row iip3, at tt only |
| model.nf_db | the model's NF at 60 GHz |
| model.circuit_s21_db, circuit_nf_db, circuit_iip3_dbm | the transistors' figures that the fit used |
| model.vce_max_v | the largest VCE in the transistors' two-tone runs, at tt only |

## Limits of the model

Because the admittances are exact at 60 GHz, model.s21_error_db comes out as 0 and its row only shows that the fit, the compile and the model's run agree. Away from 60 GHz the model drifts from the transistors. The largest difference from 57 to 64 GHz is printed as model.s21_band_error_db. The CI run of 23 December 2026 on commit 83cc2f6 gave 0.54, 1.13, 1.44 and 1.51 dB at tt, ss_cold, ss_hot and ff_cold (model against the extracted core). g3 is real, so the model gives IM3 the right size but not its phase. At ss_hot the fit put nearly all the noise at the output port.

A slip in the circuit moves the model with it, so model_s21 can't see one. The row model_gain holds the model's own gain instead, and the planted fault `tests/faults/output_coil_value.patch` (Lo entered as 1510 pH instead of 151 pH) takes it to 4.1 dB at tt and 0.7 dB at ss_hot in the same CI run.
