# Toy lna60_core for the LEF writer's tests: every port as a labelled Metal2 pin on a Metal1 plate
# -rd out=FILE, and optionally drop=PORT (no pin), stray=NAME (a label that is no port),
# bare=PORT (a label with no pin shape under it)

import pya

PORTS = ["vdd", "vss", "iref", "pd", "test_en", "sel0", "sel1", "sel2", "sel_hi", "cmp",
         "in", "fb", "x", "y", "xs", "s", "o"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna60_core")
top.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 40, 20))
names = [port for port in PORTS if port != globals().get("drop")]
if globals().get("stray"):
    names.append(stray)  # noqa: F821
for number, port in enumerate(names):
    box = pya.DBox(2 * number, 0, 2 * number + 1, 1)
    top.shapes(layout.layer(10, 0)).insert(box)
    if port != globals().get("bare"):
        top.shapes(layout.layer(10, 2)).insert(box)
    top.shapes(layout.layer(10, 25)).insert(pya.DText(port, box.center().x, box.center().y))
layout.write(out)  # noqa: F821
