# Datasheet test case: the core alone
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["lna60_core"]
schematic = "ip/{cell}.spice"
layout = "build/gds/{cell}.gds"
parasitics = "c"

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

[[bench]]
name = "core_dc"
deck = "benches/core_dc.sp"

[[spec]]
name = "core_bias"
figure = "core_dc.bias_error_pct"
max = 10
unit = "%"
about = "Largest bias error against nominal"
