# Noise shares after the noise sweep

The noise bench was widened from one point at 60 GHz to a sweep from 50 to 70 GHz, for the datasheet's NF curve. The noise_schematic deck includes the noise deck and divides each HBT's output noise by the total, and with a vector of 21 points ngspice printed its shares as a table instead of `q1_share = number`. The sign-off run then had no value for the noise_cancellation row at any corner and failed it. The deck now reads point 10 of the sweep, which is 60 GHz, as the noise deck's own check does.
