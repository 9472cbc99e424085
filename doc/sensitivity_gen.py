#!/usr/bin/env python3
"""Generates doc/sensitivity.md: how far each RF row moves with each stage's current and size (make sensitivity)."""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure.noise import noise_figure_db  # noqa: E402
from rfmeasure.touchstone import read_two_port  # noqa: E402
from rfmeasure.twoport import k_min, s11_max_db, s21_band_db, s21_db, s22_max_db  # noqa: E402
from rfmeasure.wrdata import read_columns, vectors  # noqa: E402

GENERATOR = "doc/sensitivity_gen.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# Each stage's reference net in the extracted core, its leg's nominal current, and its RF
# device's collector net. The RF devices are rows of one-emitter instances, which the
# extraction numbers rather than names, so they are found by their collector.
STAGES = {
    "Q1": ("ref1", 0.268e-3, "x"),
    "Q2": ("ref2", 0.291e-3, "y"),
    "Q3": ("ref3", 0.223e-3, "o"),
}
STEP = 0.10


class StudyError(Exception):
    pass


def signoff_run(bench, corner, out):
    done = subprocess.run(["signoff", "sim", "signoff/lna60.toml", bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench / corner
    if done.returncode != 0 or not (folder / "run.sp").is_file():
        raise StudyError(f"signoff sim {bench} at {corner} failed; see {out}")
    return folder


def devices(collector):
    """The npn13g2 instances on one collector net, with their emitter count in group 2."""
    return re.compile(rf"^(X\S* {collector} \S+ \S+ \S+ npn13g2 .*nx=)([\d.]+)$", re.M | re.I)


def variant(source, target, change):
    """A copy of a run folder whose extracted core carries one change."""
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target)
    cells = (source / "cells.spice").read_text()
    if change:
        kind, name, value = change
        if kind == "inject":
            if ".ends lna60_core" not in cells:
                raise StudyError(f"{source / 'cells.spice'} holds no lna60_core")
            cells = cells.replace(".ends lna60_core", f"isensitivity {name} vss dc {value:.6e}\n.ends lna60_core", 1)
        else:
            cells, count = devices(name).subn(lambda line: line.group(1) + f"{float(line.group(2)) * value:g}", cells)
            if not count:
                raise StudyError(f"{source / 'cells.spice'} has no npn13g2 with its collector on {name}")
    (target / "cells.spice").write_text(cells)
    return target


def simulate(folder, init):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.M | re.I):
        raise StudyError(f"ngspice failed in {folder}")
    return done.stdout


def figures(sparams, noise, init):
    output = simulate(sparams, init["sparams"])
    currents = [float(value) for value in re.findall(r"^ic_q\d_ma\s*=\s*([-+\d.eE]+)", output, re.M)]
    if len(currents) != 3:
        raise StudyError(f"{sparams}: the three collector currents were not printed")
    network = read_two_port(sparams / "lna60.s2p")
    frequency, s = network.f, network.s
    least, _ = s21_band_db(frequency, s, 57e9, 64e9)
    simulate(noise, init["noise"])
    noise_frequency, (input_noise, _) = vectors(read_columns(noise / "noise.dat"), 2)
    centre = int(np.argmin(abs(noise_frequency - 60e9)))
    return {
        "ic": currents,
        "S21 at 60 GHz": s21_db(frequency, s, 60e9),
        "least S21, 57-64 GHz": least,
        "S11": s11_max_db(frequency, s, 57e9, 64e9),
        "S22": s22_max_db(frequency, s, 57e9, 64e9),
        "NF": float(noise_figure_db(input_noise, 50.0)[centre]),
        "K": k_min(frequency, s, 1e9, 120e9),
    }


def study(work):
    results = {}
    for corner in CORNERS:
        sparams = signoff_run("sparams", corner, work / corner / "sparams")
        noise = signoff_run("noise", corner, work / corner / "noise")
        init = {"sparams": work / corner / "sparams" / "spice", "noise": work / corner / "noise" / "spice"}
        results[corner] = {"nominal": figures(sparams, noise, init)}
        for stage, (net, leg, collector) in STAGES.items():
            changes = {
                "current +10%": ("inject", net, -STEP * leg),
                "current -10%": ("inject", net, STEP * leg),
                "size -10%": ("size", collector, 1 - STEP),
            }
            for label, change in changes.items():
                tag = f"{stage}_{label.replace(' ', '_').replace('%', '')}"
                results[corner][(stage, label)] = figures(variant(sparams, work / corner / f"sparams_{tag}", change),
                                                          variant(noise, work / corner / f"noise_{tag}", change), init)
    return results


def table(results, commit):
    rows = ["S21 at 60 GHz", "least S21, 57-64 GHz", "S11", "S22", "NF", "K"]
    lines = [
        "# Sensitivity of the RF rows to each stage",
        "",
        f"Generated by `make sensitivity` ({GENERATOR}) on commit {commit}, {datetime.date.today().isoformat()}. Do not edit by hand.",
        "",
        "Each stage's current was moved by a DC current placed on its reference net (ref1 to ref3) of the extracted core, "
        "10% of its leg's nominal current either way, and the RF rows were read from the sparams and noise benches at each corner at nominal. "
        "The change per 10% of the stage's own current below is half the difference between the two runs, scaled by the current that the coils read. "
        "The size rows shrink the emitter count Nx of every instance of the RF device by 10%, one sigma of the kit's mismatch draw of a single instance's emitter area (the model scales some junction terms with a power of Nx, the draw with area), "
        "which moves its current and its junction capacitances together. Figures are from the extracted core (dB, except K).",
        "",
    ]
    for corner, found in results.items():
        nominal = found["nominal"]
        lines += [f"## {corner}", "",
                  "Nominal: Q1, Q2, Q3 at " + ", ".join(f"{value:.3f}" for value in nominal["ic"]) + " mA, "
                  + ", ".join(f"{row} {nominal[row]:.2f}" for row in rows) + ".", "",
                  "| Change | " + " | ".join(rows) + " |", "|---" * (len(rows) + 1) + "|"]
        for index, stage in enumerate(STAGES):
            up, down = found[(stage, "current +10%")], found[(stage, "current -10%")]
            moved = (up["ic"][index] - down["ic"][index]) / nominal["ic"][index]
            if moved <= 0:
                raise StudyError(f"{corner}: {stage}'s current did not follow its injection")
            cells = [f"{(up[row] - down[row]) / moved * STEP:+.3f}" for row in rows]
            lines.append(f"| {stage} current +10% | " + " | ".join(cells) + " |")
            size = found[(stage, "size -10%")]
            current = 100 * (size["ic"][index] / nominal["ic"][index] - 1)
            cells = [f"{size[row] - nominal[row]:+.3f}" for row in rows]
            lines.append(f"| {stage} size -10% (current {current:+.1f}%) | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sensitivity")
    parser.add_argument("--out", default="doc/sensitivity.md")
    arguments = parser.parse_args()
    work = (ROOT / arguments.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    try:
        text = table(study(work), commit)
    except (StudyError, MeasurementError) as error:
        sys.exit(f"sensitivity_gen: {error}")
    (ROOT / arguments.out).write_text(text)
    print(f"sensitivity: wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
