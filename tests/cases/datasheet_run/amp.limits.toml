# Datasheet test case: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "s21"
figure = "sparams.s21_db"
min = 10
unit = "dB"
about = "S21 at 60 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 6.5
unit = "dB"
about = "Noise figure at 60 GHz"

[[spec]]
name = "stability_k_schematic"
figure = "sparams_schematic.k_min"
min = 1
about = "Least Rollet K from 1 to 120 GHz, core schematic"

[[spec]]
name = "power_budget"
figure = "function.pdc_mw"
max = 9
unit = "mW"
corners = ["tt"]
stretch = true
about = "DC power against the 9 mW budget"

[[spec]]
name = "selftest"
figure = "selftest.verdicts_correct"
min = 7
samples = 2
about = "Correct 3-bit verdicts of 7 cases"

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 1.0
unit = "dB"
about = "S21 at 60 GHz, model against extracted transistors"

[[spec]]
name = "core_area"
figure = "lna60_core.area_um2"
stretch = true
unit = "um2"
about = "Drawn core area"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "Icarus only"
about = "Failed checks of the sequencer's bench"
