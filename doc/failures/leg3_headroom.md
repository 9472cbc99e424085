# Leg 3 under its test-mode copy at 1.08 V and -20 C

Q3's reference now sits about 50 mV higher, on its 216 ohm emitter rppd, so leg 3 has 0.166 V across it in normal mode at ss_cold against about 0.5 V in test mode. The normal-mode current read 3.6% under the test-mode copy that the self-test sees, against an aim of 2% (schematic, a DC run of the core at ss_cold with the leg's drain current probed in both modes). Leg 1, which did not change, reads 2.7% under its copy at 0.195 V.

The leg is a 2 um PMOS in moderate inversion at 4.55 uA a finger. We tried three sizes of leg 3 and its diode at the same ratio, on the schematic at ss_cold.

| Leg 3 and diode 3 | Normal against test mode |
|---|---|
| as drawn, 16 um fingers, 2 um long | -3.59% |
| twice the finger width | -3.23% |
| three times the finger width | -3.02% |
| twice the width, 4 um long | -2.45% |

A wider channel lowers its saturation voltage only a little, and most of the error is the leg's output conductance across the 0.35 V between its two drain voltages. A longer channel helps most but still misses, and doubles the bias block's area. Leg 3 does not reach weak inversion at any of these sizes. The row stays open in the pending list with its best drawn figure (-3.6%). The remedy belongs with the normal-mode bias rows, which give each leg its headroom back (a cascoded leg, or a test-mode drain held near the normal-mode one).
