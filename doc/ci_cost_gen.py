#!/usr/bin/env python3
"""Generates doc/ci_cost.md, the CPU cost of CI, from one lone run of each bench at tt (make ci-cost)."""

import argparse
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/ci_cost_gen.py"
CONFIGS = ("signoff/lna60.toml", "signoff/lna60_core.toml")

# Machine placement: the quiet bench as it landed on 3cfb714 (5 ns record), at tt, alone,
# took 5.5 CPU-minutes on the slower machine of this kind and about 3.2 on the faster.
REFERENCE_COMMIT = "3cfb714"
REFERENCE_SLOW_MINUTES = 5.5
REFERENCE_FAST_MINUTES = 3.2

# CI's limit on a 2-core machine as slow as the slowest of this kind, with a loaded run
# 1.27 times slower than a lone one and a fifth kept spare
CI_LIMIT_MINUTES = 120
CORES = 2
LOAD_FACTOR = 1.27
SPARE = 0.2
BUDGET_SLOW = (1 - SPARE) * CORES * CI_LIMIT_MINUTES / LOAD_FACTOR
LNA60_SHARE_SLOW = 110
TIMEOUT_FACTOR = 4
DEFAULT_MINUTES = 30

# Benches whose run differs by corner by design, with the corner that stands for the others
# (the model bench runs the transistors' two tones at tt alone)
OTHER_CORNER = {"model": "ss_hot"}

# Benches whose run may cost more at a cold corner, where an operating point goes through gmin
# stepping: also measured with mismatch there, and every run counted at the largest
COLD_CORNERS = {"decisions": ("ss_cold", "ff_cold")}


class CostError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def load(path):
    """A configuration with its included files merged, as signoff reads it."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    for included in [config.pop("include")] if isinstance(config.get("include"), str) else config.pop("include", []):
        for key, value in load(included).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def runs_in_ci(config):
    """{bench: (runs at tt, runs elsewhere, how)}: the (corner, sample) points of every row, shared
    between rows, and the fault reruns."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    typical = next((corner["name"] for corner in config.get("corner", []) if corner.get("process") == "tt"), corners[0])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}

    def points(row):
        row_corners = row.get("corners") or ([typical] if row.get("samples") else corners)
        seeds = range(1, row["samples"] + 1) if row.get("samples") else [None]
        return {(corner, seed) for corner in row_corners for seed in seeds}

    counted = {}
    for name in benches:
        used = [row for row in rows.values() if row.get("figure", "").split(".")[0] == name]
        nominal = set().union(*(points(row) for row in used if not row.get("samples")))
        sampled = set().union(*(points(row) for row in used if row.get("samples")))
        reruns = []
        for fault in config.get("fault", []):
            target = fault.get("fails", "")
            if target.startswith("spec:") and rows.get(target[5:], {}).get("figure", "").split(".")[0] == name:
                reruns.append((Path(fault["patch"]).stem, points(rows[target[5:]])))
        everything = list(nominal | sampled) + [point for _, points_ in reruns for point in points_]
        at_tt = sum(1 for corner, _ in everything if corner == typical)
        how = []
        if nominal:
            how.append(plural(len({corner for corner, _ in nominal}), "corner"))
        if sampled:
            samples = len({seed for _, seed in sampled})
            how.append(f"{samples} samples at {plural(len({corner for corner, _ in sampled}), 'corner')}")
        how += [f"fault {stem} at {len(points_)}" for stem, points_ in reruns]
        counted[name] = (at_tt, len(everything) - at_tt, ", ".join(how) or "no row")
    return counted


def cpu_seconds(command, cwd=ROOT, log=None, env=None, excused=()):
    """CPU seconds (user and system) of a command and all its children.

    A `signoff sim` at one corner judges every row there, also a row that CI judges at other
    corners alone, which then reads not measured and fails the invocation. Such rows, named in
    excused, may be the only ones that read so; any other miss fails the measurement."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") if log else open(os.devnull, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 and not (log and excused and only_excused(Path(log).read_text(errors="replace"), excused)):
        raise CostError(f"{' '.join(map(str, command))} exited with {done.returncode}" + f"; see {log}" * bool(log))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def only_excused(text, excused):
    """True where every row that signoff sim did not report as met is excused and not measured."""
    misses = [line for line in text.splitlines() if line.startswith("row ") and not re.match(r"row \S+, met", line)]
    if not misses:
        return False
    for line in misses:
        match = re.match(r"row (\S+), not measured:", line)
        if not match or match.group(1) not in excused:
            return False
    return True


# Extraction tools, timed by shims on PATH so that their share of a run can be taken off
EXTRACTION_TOOLS = ("magic", "netgen")


class ExtractionTimer:
    def __init__(self, work):
        self.folder = work / "shims"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = work / "extraction_times.log"
        for tool in EXTRACTION_TOOLS:
            real = shutil.which(tool)
            if real is None:
                raise CostError(f"{tool} is not on PATH")
            shim = self.folder / tool
            shim.write_text(f'#!/bin/sh\nexec /usr/bin/time -a -o "{self.log}" -f "%U %S" "{real}" "$@"\n')
            shim.chmod(0o755)
        if not Path("/usr/bin/time").exists():
            raise CostError("/usr/bin/time is missing")
        self.environment = dict(os.environ, PATH=f"{self.folder}:{os.environ['PATH']}")

    def take(self):
        """CPU seconds of the extraction tools since the last call."""
        if not self.log.exists():
            return 0.0
        lines = self.log.read_text().split("\n")
        self.log.unlink()
        total = 0.0
        for line in filter(None, lines):
            fields = line.split()
            if len(fields) != 2 or not all(field.replace(".", "", 1).isdigit() for field in fields):
                continue
            total += float(fields[0]) + float(fields[1])
        return total


def rows_off_corner(config, bench, corner):
    """Rows of a bench that CI judges at other corners alone."""
    return {row["name"] for row in load(config).get("spec", [])
            if row.get("figure", "").split(".")[0] == bench and row.get("corners") and corner not in row["corners"]}


def sim(config, bench, out, log, timer, corner="tt", samples=0):
    """CPU of a lone `signoff sim` of a bench at one corner, on one core, less its extraction,
    and the count of runs it made."""
    timer.take()
    seconds = cpu_seconds(["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", "1", "--out", str(out)],
                          log=log, env=timer.environment, excused=rows_off_corner(config, bench, corner))
    seconds -= timer.take()
    runs = [folder for folder in (out / "spec" / bench).glob("*") if folder.is_dir()]
    if not runs:
        raise CostError(f"signoff sim of {bench} at {corner} left no run folder in {out}")
    return seconds, len(runs)


def per_run(config, bench, out, log, timer, sampled, corner="tt"):
    """CPU of one run, and signoff's own work for the invocation.

    A bench with rows over mismatch also runs with two samples, and the difference between the
    two invocations is the runs' alone. For any other bench the whole invocation is counted,
    an upper bound by signoff's own work."""
    seconds, runs = sim(config, bench, out, log, timer, corner)
    if not sampled:
        return seconds / runs, None
    more, more_runs = sim(config, bench, Path(f"{out}_samples"), Path(f"{log}.samples"), timer, corner, samples=2)
    if more_runs <= runs:
        raise CostError(f"{bench}: two samples made no more runs than none")
    run = (more - seconds) / (more_runs - runs)
    return run, seconds - runs * run


def reference_minutes(work):
    """The landed quiet bench at tt, from a copy of the reference commit with its own layout."""
    copy = work / "reference"
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", REFERENCE_COMMIT], cwd=ROOT, capture_output=True)
    if archive.returncode != 0:
        raise CostError(f"git archive {REFERENCE_COMMIT} failed: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(copy)], input=archive.stdout, check=True)
    cpu_seconds(["make", "layout"], cwd=copy, log=work / "reference_layout.log")
    seconds = cpu_seconds(["signoff", "sim", "signoff/lna60.toml", "quiet", "--corner", "tt", "-j", "1", "--out", str(work / "reference_run")],
                          cwd=copy, log=work / "reference_run.log")
    return seconds / 60


def measure(work, reference):
    """[(group, item, configuration, seconds for one run, runs, how, minutes allowed)]"""
    entries = []

    build = work / "build"
    shutil.rmtree(build, ignore_errors=True)
    seconds = cpu_seconds(["make", f"BUILD={build}", "rtl", "schematic", "layout"], log=work / "build.log")
    entries.append(("build", "sequencer, schematic and layout (make rtl schematic layout)", "", seconds, 1, "once", None))

    timer = ExtractionTimer(work)
    core = load("signoff/lna60_core.toml")
    fault_lvs = sum(1 for fault in core.get("fault", []) if fault.get("fails") == "lvs")
    for check in ("drc", "lvs", "pex"):
        out = work / f"check_{check}"
        seconds = cpu_seconds(["signoff", "run", "signoff/lna60_core.toml", "--only", check, "--out", str(out)], log=work / f"check_{check}.log")
        runs, how = 1, "once"
        if check == "lvs" and fault_lvs:
            runs, how = 1 + fault_lvs, f"once, and {fault_lvs} layout fault"
        if check == "pex":
            runs, how = len(CONFIGS), "once a configuration"
        entries.append(("layout", check.upper() if check != "pex" else "extraction", "lna60_core", seconds, runs, how, None))

    seconds = cpu_seconds([sys.executable, "-m", "pytest", "-q", "tests"], log=work / "pytest.log")
    entries.append(("test", "pytest", "", seconds, 1, "once", None))

    base = None
    for config in CONFIGS:
        settings = load(config)
        counts = runs_in_ci(settings)
        for bench in settings.get("bench", []):
            name = bench["name"]
            minutes = bench.get("minutes", DEFAULT_MINUTES)
            at_tt, elsewhere, how = counts[name]
            sampled = "samples" in how
            out = work / Path(config).stem / name
            log = work / f"{Path(config).stem}.{name}.log"
            seconds, own = per_run(config, name, out, log, timer, sampled)
            if own is not None:
                base = own if base is None else max(base, own)
            if name in COLD_CORNERS:
                measured_corners = ["tt"]
                for corner in COLD_CORNERS[name]:
                    cold, _ = per_run(config, name, Path(f"{out}_{corner}"), Path(f"{log}.{corner}"), timer, sampled, corner)
                    print(f"ci_cost: {name} at {corner}: {cold:.1f} s a run", file=sys.stderr)
                    if cold > seconds:
                        seconds, measured_corners = cold, [corner]
                item = f"{name}, at the dearest of tt, {' and '.join(COLD_CORNERS[name])} ({measured_corners[0]})"
                entries.append(("bench", item, Path(config).stem, seconds, at_tt + elsewhere, how, minutes))
            elif name in OTHER_CORNER:
                other = OTHER_CORNER[name]
                entries.append(("bench", f"{name} at tt", Path(config).stem, seconds, at_tt, how, minutes))
                seconds, _ = per_run(config, name, Path(f"{out}_{other}"), Path(f"{log}.{other}"), timer, sampled, other)
                entries.append(("bench", f"{name} at the other corners, as at {other}", Path(config).stem, seconds, elsewhere, how, minutes))
            else:
                entries.append(("bench", name, Path(config).stem, seconds, at_tt + elsewhere, how, minutes))
    if base is not None:
        entries.append(("signoff", "signoff's own work for one invocation, the largest of the benches over mismatch", "", base, len(CONFIGS), "once a configuration", None))
    return entries


def recount(entries):
    """The benches' runs counted again from the configurations as they are now, each run's CPU
    as measured."""
    counts = {}
    for config in CONFIGS:
        for name, value in runs_in_ci(load(config)).items():
            counts[(Path(config).stem, name)] = value
    recounted = []
    for group, item, config, seconds, runs, how, minutes in entries:
        if group == "bench":
            name = item.split(",")[0].split(" at ")[0]
            if (config, name) not in counts:
                raise CostError(f"{name} is no longer a bench of {config}; run make ci-cost")
            at_tt, elsewhere, how = counts[(config, name)]
            if item == f"{name} at tt":
                runs = at_tt
            elif item.startswith(f"{name} at the other corners"):
                runs = elsewhere
            else:
                runs = at_tt + elsewhere
        recounted.append((group, item, config, seconds, runs, how, minutes))
    return recounted


def table(entries, reference, commit, date, recounted_on=None):
    scale = reference / REFERENCE_SLOW_MINUTES
    budget_here = BUDGET_SLOW * scale
    share_here = LNA60_SHARE_SLOW * scale
    total = sum(seconds * runs for _, _, _, seconds, runs, _, _ in entries) / 60
    benches = sum(seconds * runs for group, _, _, seconds, runs, _, _ in entries if group == "bench") / 60
    lines = [
        "# Cost of CI",
        "",
        f"Generated by `make ci-cost` ({GENERATOR}) on commit {commit}, {date}"
        + (f", with the runs in CI counted again from the configurations of commit {recounted_on} (`--table-only`)" if recounted_on else "")
        + ". Do not edit by hand.",
        "",
        "Each bench was run once at tt, alone and on one core, with `signoff sim CONFIG BENCH --corner tt --samples 0`. "
        "Its CPU time (user and system, every child process) is multiplied by the runs that CI makes of it, "
        "which are counted from the configurations: one run for each corner and mismatch sample that its rows need, shared between rows, "
        "and one for each corner at which a planted fault reruns a row. "
        "The extraction that `signoff sim` makes for a bench on the extracted core (Magic and Netgen, timed apart by shims on PATH) "
        "is taken off its figure, because CI extracts once a configuration. "
        "A bench with rows over mismatch also runs with two mismatch samples, and the difference between the two invocations gives the CPU of one run, "
        "so signoff's own work for the invocation is counted apart. "
        "For every other bench the whole invocation is counted, which overstates its run by that work (a few seconds). "
        f"A bench whose run differs by corner by design ({', '.join(OTHER_CORNER)}) is also run at one other corner, which stands for the rest. "
        f"A bench whose operating point may cost more at a cold corner ({', '.join(COLD_CORNERS)}) is also run with mismatch there, and all its runs are counted at the dearest. "
        "Every mismatch sample is counted at the cost of those two samples. "
        "The package installs of `.ci/run`, the planted faults' copies of the project and the datasheet step are not measured.",
        "",
        "| Group | Item | Configuration | CPU s, one run | Runs in CI | How | CPU min in CI | Time-out (min) | Time-out over run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    short = []
    for group, item, config, seconds, runs, how, minutes in entries:
        ratio = ""
        if minutes is not None:
            ratio = f"{minutes * 60 / max(seconds, 1e-9):.0f}"
            if minutes * 60 < TIMEOUT_FACTOR * seconds:
                short.append(item)
        lines.append(f"| {group} | {item} | {config} | {seconds:.1f} | {runs} | {how} | {seconds * runs / 60:.1f} | "
                     f"{'' if minutes is None else f'{minutes:g}'} | {ratio} |")
    lines += [
        f"| | **total** | | | | | **{total:.1f}** | | |",
        "",
        "## Budget",
        "",
        f"The budget comes from CI's limit of {CI_LIMIT_MINUTES} minutes. On a {CORES}-core machine as slow as the slowest of this kind, "
        f"with a loaded run {LOAD_FACTOR} times slower than a lone one and a fifth kept spare, the whole table may take "
        f"{1 - SPARE:g} x {CORES} x {CI_LIMIT_MINUTES} / {LOAD_FACTOR} = {BUDGET_SLOW:.0f} CPU-minutes measured on that machine. "
        f"lna60's share is {LNA60_SHARE_SLOW} of them.",
        "",
        f"This machine is placed by the quiet bench as it landed on {REFERENCE_COMMIT} (its 5 ns record), run once at tt alone: "
        f"{reference:.2f} CPU-minutes here, against {REFERENCE_SLOW_MINUTES} on the slower machine and about {REFERENCE_FAST_MINUTES} on the faster. "
        f"Figures here are therefore {scale:.2f} times those of the slower machine.",
        "",
        "| | Slower machine | This machine |",
        "|---|---|---|",
        f"| Whole table, budget | {BUDGET_SLOW:.0f} | {budget_here:.0f} |",
        f"| lna60's share | {LNA60_SHARE_SLOW} | {share_here:.0f} |",
        f"| The benches | {benches / scale:.0f} | {benches:.0f} |",
        f"| This table | {total / scale:.0f} | {total:.0f} |",
        "",
    ]
    lines.append(f"The table is {'within' if total <= share_here else 'over'} lna60's share ({total:.1f} against {share_here:.1f} CPU-minutes on this machine).")
    if short:
        lines += ["", f"Time-outs under {TIMEOUT_FACTOR} times the run on the slower machine: {', '.join(short)}."]
    else:
        lines += ["", f"Every bench's time-out is at least {TIMEOUT_FACTOR} times its run in the table."]
    return "\n".join(lines) + "\n", total, share_here


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/ci_cost", help="folder for the runs, emptied first")
    parser.add_argument("--out", default="doc/ci_cost.md")
    parser.add_argument("--table-only", action="store_true", help="write the table again from the last measurements in the work folder, with the runs counted from the configurations as they are now")
    arguments = parser.parse_args()

    work = (ROOT / arguments.work).resolve()
    saved = work / "measurements.json"
    try:
        if arguments.table_only:
            if not saved.is_file():
                raise CostError(f"{saved} is missing; run make ci-cost first")
            measured = json.loads(saved.read_text())
        else:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
            if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip():
                commit += " with uncommitted changes"
            reference = reference_minutes(work)
            print(f"ci_cost: reference quiet bench {reference:.2f} CPU-minutes", file=sys.stderr)
            measured = {"commit": commit, "date": datetime.date.today().isoformat(), "reference": reference, "entries": measure(work, reference)}
            saved.write_text(json.dumps(measured, indent=1))
        entries = [tuple(entry) for entry in measured["entries"]]
        if arguments.table_only:
            entries = recount(entries)
        for group, item, config, seconds, runs, how, _ in entries:
            print(f"ci_cost: {group} {item} {config}: {seconds:.1f} s x {runs}", file=sys.stderr)
        recounted_on = None
        if arguments.table_only:
            recounted_on = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
            if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip():
                recounted_on += " with uncommitted changes"
        text, total, share = table(entries, measured["reference"], measured["commit"], measured["date"], recounted_on)
    except CostError as error:
        sys.exit(f"ci_cost_gen: {error}")
    (ROOT / arguments.out).write_text(text)
    print(f"ci_cost: {total:.1f} CPU-minutes against lna60's share of {share:.0f} here; wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
