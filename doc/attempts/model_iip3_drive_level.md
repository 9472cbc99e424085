# Model IIP3, attempt 1: higher stage drive

This was tried on the model's first cut, before the substrate resistance and Q3's 3-port fit. The stage two-tone bench drove each base at 2 and 4 mV a tone in the first cut. We raised it to 5 and 10 mV.

Every g3 stayed within 1% (Q1 -1.229 and -1.222 A/V^3 at tt), and IM3's slope came closer to 3 (2.99 to 3.01 against 2.91 to 3.07). The model's IIP3 at tt stayed at 1.28 dBm against the transistors' -5.89 dBm. The higher drive was kept for its cleaner slope.
