import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder, with one thread."""

    def run(deck, loss_db=None):
        folder = tmp_path / Path(deck).stem if loss_db is None else tmp_path / f"{Path(deck).stem}_{loss_db:g}"
        folder.mkdir()
        shutil.copy(CASES / deck, folder)
        if loss_db is not None:
            (folder / "loss.inc").write_text(f".param loss_db={loss_db}\n")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return folder

    return run


@pytest.fixture
def report(tmp_path):
    """Run a report command on one input file, as signoff runs it."""

    runs = []

    def run(module, source, name, *arguments):
        runs.append(module)
        folder = tmp_path / f"run{len(runs)}"
        folder.mkdir()
        if source is not None:
            shutil.copy(source, folder / name)
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "-m", f"rfmeasure.{module}", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)

    return run


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values
