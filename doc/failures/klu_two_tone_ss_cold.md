# KLU and the two-tone operating point at ss_cold

The model bench's two-tone runs of the transistors are the longest single runs in CI, so KLU was tried on them. At tt it cut the model bench from 221 s to 182 s with the same IIP3 (signoff sim, 23 December 2026). In the next CI run on a clean clone, at ss_cold, both two-tone runs failed their operating point under KLU (dynamic gmin, true gmin and source stepping all failed) and fell back to a transient operating point, which had not finished after 16 minutes. The run was stopped there.

The two-tone deck keeps ngspice's default sparse solver. The quiet bench keeps KLU, which took 236 s against 282 s at tt and in that same CI run settled at all four corners with decays within 0.02 dB of the run before.
