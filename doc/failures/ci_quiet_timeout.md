# CI past the quiet bench's time-out

CI failed on a clean clone of 3cfb714 on a second machine of the developers' kind. The quiet bench gave no value at tt, ss_cold and ss_hot, because ngspice had not finished inside the bench's 10-minute time-out (ff_cold took 580 s), and make stopped before `signoff/lna60_core.toml` ran. The whole run took 47 minutes and 315 CPU-minutes, against 29 minutes and 177 to 194 CPU-minutes where it had landed. Machines of this kind differ by about 1.7 times in speed and a bench beside seven others runs about 1.5 times slower than alone, so a bench that took 6 to 7 minutes in the landing run had only a few percent of margin on a slower machine, and a 2-core machine could not have finished the run inside CI's 120 minutes at all.

There was no budget to hold the cost against. Each bench now has its CPU for one run and the runs that CI makes of it in a generated table (`make ci-cost`, `doc/ci_cost.md`), and the total is held to lna60's share of a budget derived from CI's limit on the slowest 2-core machine of this kind. The fixes came from the benches, with no row, corner or sample removed:

- The self-test's clock is a digital source and its session runs with the default trtol (see the note on the self-test's clock edges). A session went from 29 to about 8.5 CPU-seconds at tt.
- The quiet bench reads its decay on a 1.5 ns record instead of 5 ns, the shortest on which the report's two windows do not overlap. The 40 dB bar is stricter there for a slowly decaying mode.
- The model bench runs the transistors' two tones at tt only, and the model's own gain row and the output-coil fault read a short bench of the model's S-parameters (model_s21).
- Every bench keeps the default time-out of 30 minutes, at least 4 times its lone run in the table.

The Makefile's `signoff` target also runs every configuration even after one fails, prints each verdict again at the end, and fails if any run failed, so a slow bench can no longer hide the core's own checks.
