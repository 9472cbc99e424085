# Leg 3 under its test-mode copy at 1.08 V and -20 C

Q3's reference sits about 50 mV higher, on its 216 ohm emitter rppd, so leg 3 has 0.166 V across it in normal mode at ss_cold. In test mode its drain sat at the sense diode's VGS, about 0.5 V lower. The normal-mode current read 3.6% under the leg's own test-mode current (schematic, a DC run of the core at ss_cold with the leg's drain current probed in both modes), against an aim of 2%. Leg 1, at 0.195 V, read 2.7% under. Read through the sense mirror, as the self-test sees it, the copies were 4.3% (leg 1) and 5.1% (leg 3) over the normal-mode currents, because the sense mirror adds an error of its own (see the note on the sense mirror's drain).

The leg is a 2 um PMOS in moderate inversion at 4.55 uA a finger. Three sizes of leg 3 and its diode at the same ratio were tried first, on the schematic at ss_cold.

| Leg 3 and diode 3 | Normal against test mode |
|---|---|
| as drawn, 16 um fingers, 2 um long | -3.59% |
| twice the finger width | -3.23% |
| three times the finger width | -3.02% |
| twice the width, 4 um long | -2.45% |

A wider channel lowers its saturation voltage only a little. Most of the error is the leg's knee and output conductance across the 0.35 V between its two drain voltages, and no size reaches weak inversion.

## Fix

The legs keep their sizes. In test mode the test switches now run in saturation as cascodes, with their gates on testbias (a 9.1 uA copy of the comparator's diode into 34 kohm of rppd above testb, about 0.3 V). Each leg's drain then sits at testbias plus the switch's VSG, within about 30 mV of its normal-mode drain at ss_cold, whatever the sense diode's VGS. Outside test mode testb is at vdd and the copy is off, so testbias rises to vdd and the switches are open. A series rppd in the test path was tried first and failed the self-test's margin at ss_hot (see the note on the test-path resistor).

Extracted core, core_dc bench (`signoff sim signoff/lna60_core.toml core_dc --corner CORNER`), normal-mode current against its test-mode copy read through the sense string:

| Leg | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | -1.37% | +0.54% | +1.37% | -3.33% |
| 2 | -1.33% | +0.76% | +1.61% | -3.32% |
| 3 | -1.70% | -0.62% | +0.94% | -3.64% |

The row core_bias_copy holds 2% at ss_cold. At ff_cold the copies read over 3% high because the sense mirrors' drains sit about 0.2 V above their diodes' at 1.32 V, and the row is not set there.
