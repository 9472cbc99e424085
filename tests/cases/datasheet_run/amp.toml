# Datasheet test case: two corners in the shape of signoff/lna60.toml
include = "tests/cases/datasheet_run/amp.limits.toml"

[library]
cells = ["lna60_core"]
schematic = "ip/{cell}.spice"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"

[[bench]]
name = "sparams_schematic"
command = "bash benches/schematic.sh benches/sparams.sp lna60.s2p python3 -m rfmeasure.sparams_report"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "selftest"
deck = "benches/selftest.sp"

[[bench]]
name = "logic"
command = "bash benches/logic.sh"
no_corners = "Icarus only"

[[spec]]
name = "s22"
figure = "sparams.s22_max_db"
max = -10
unit = "dB"
about = "Largest S22 from 57 to 64 GHz"
