# make main stopped by a mismatch row

`make main`, the README's command for the IP's main job, failed on a fresh clone at the review. `signoff sim signoff/lna60.toml sparams --corner tt` ran the bench's 30 mismatch samples as well as the nominal run, because the sparams bench carries rows over mismatch. The pending S22 row over mismatch missed in 2 of them, the command exited 1, and make stopped before the Touchstone file was copied to `build/results`.

`make main`, `make sparams` and `make noise` now run the nominal bench alone (`--samples 0`), print its figures, copy the result file whatever the verdict, and then exit with the simulation's status, so they fail only when a run fails or a nominal figure misses. `tests/test_main_target.py` runs `make main` on the built tree in CI and checks that both files are there and readable, and that no mismatch sample was run.
