# Model IIP3, attempt 2: 50 ohm at each base

This was tried on the model's first cut, before the substrate resistance and Q3's 3-port fit. Each base's tones were fed through 50 ohm, so that the nonlinear base current would make IM3 at the base and show in the collector's g3.

At tt g3 moved to -0.35 (Q1), -0.22 (Q2) and +0.36 A/V^3 (Q3), and the model's IIP3 rose to 3.36 dBm, an error of 9.3 dB against the transistors' -5.89 dBm. The slopes (2.89 to 3.12) also strayed further from 3. The change was not kept.
