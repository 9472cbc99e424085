import os
import subprocess

import numpy as np

from conftest import ROOT
from rfmeasure.touchstone import read_two_port
from rfmeasure.wrdata import read_columns, vectors


def test_make_main_leaves_its_results():
    """make main on the built tree: nominal S-parameters and noise at tt, with their files."""
    results = ROOT / "build/results"
    for name in ("lna60_tt.s2p", "noise_tt.dat"):
        (results / name).unlink(missing_ok=True)

    done = subprocess.run(["make", "main"], cwd=ROOT, env=dict(os.environ, CORNER="tt"), capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert "mismatch" not in done.stdout, "make main ran mismatch samples"
    assert "sparams tt:" in done.stdout and "noise tt:" in done.stdout

    network = read_two_port(results / "lna60_tt.s2p")
    assert network.f[0] == 1e9 and network.f[-1] == 200e9
    assert np.all(np.isfinite(network.s))

    frequency, _ = vectors(read_columns(results / "noise_tt.dat"), 2)
    assert len(frequency) == 21 and np.isclose(frequency, 60e9).any()
