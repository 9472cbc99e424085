#!/usr/bin/env python3
"""Generates doc/datasheet.md and its plots from a sign-off run (make datasheet)."""

import argparse
import csv
import datetime
import io
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from rfmeasure import MeasurementError
from rfmeasure.model_fit import spice_number
from rfmeasure.noise import noise_figure_db
from rfmeasure.touchstone import read_two_port
from rfmeasure.wrdata import read_columns, vectors

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet_gen.py"

TOP_NETLIST = "ip/lna60.spice"
CORE_NETLIST = "ip/lna60_core.spice"
SEQUENCER = "rtl/lna60_seq.sv"
LAYOUT_PICTURE = "doc/layout.png"

BAND = (57e9, 64e9)
NF_FREQUENCY = 60e9
PORT_RESISTANCE = 50.0

# the largest VCE is read from the function bench, under its own tone
FUNCTION_BENCH = "function"
VCE_RATING = 1.6  # npn13G2's vce_max in the kit's HBT models

# S21 falls to about -150 dB at 1 GHz, which would flatten the band of interest
SPARAMS_FLOOR_DB = -40

TOP_PORTS = {
    "vdd": ("supply", "1.2 V supply"),
    "vss": ("supply", "ground"),
    "rfin": ("analog in", "RF input, DC blocked on chip, matched to 50 ohm at this pin with no pad in the match"),
    "rfout": ("analog out", "RF output, DC blocked on chip, matched to 50 ohm at this pin with no pad in the match"),
    "iref": ("analog in", "50 uA reference current, sourced into the pin"),
    "pd": ("digital in", "power-down, high turns every bias current off"),
    "test_en": ("digital in", "test mode, high steers each stage's bias leg into its sense mirror and enables the comparator"),
    "sel0": ("digital in", "selects the main stage (Q1) for the comparator"),
    "sel1": ("digital in", "selects the auxiliary stage (Q2) for the comparator"),
    "sel2": ("digital in", "selects the summing stage (Q3) for the comparator"),
    "sel_hi": ("digital in", "high selects the window's 1.2 edge, low its 0.8 edge"),
    "cmp": ("digital out", "comparator output, high when the selected stage's sense node is above the selected edge"),
}

CORE_NODES = {
    "in": ("analog", "input node, bases of Q1 and (through Ca) Q2"),
    "fb": ("analog", "far plate of the feedback capacitor Cf, to the feedback line"),
    "x": ("analog", "collector of Q1"),
    "y": ("analog", "collector of Q2"),
    "xs": ("analog", "x branch into the summing node, through Cx"),
    "s": ("analog", "summing node, emitter of Q3"),
    "o": ("analog", "collector of Q3, first output resonator"),
}

SEQUENCER_PORTS = {
    "clk": "test clock, 10 MHz nominal",
    "rst_n": "active-low reset, asserted asynchronously",
    "pd": "power-down, clears the sequencer like rst_n",
    "test_start": "a rising edge starts one test, ignored while pd is high",
    "cmp": "from the comparator",
    "test_en": "to the core, high for the whole test",
    "sel_hi": "to the core, edge select",
    "test_done": "high once pass is valid, until the next start, reset or power-down",
    "sel": "to the core's sel2, sel1, sel0, one-hot",
    "pass": "1 where the stage's bias lies inside the window (bit 0 main, 1 auxiliary, 2 summing)",
}

# rows judged on something other than the configured netlist, by figure or bench
SOURCE_BY_FIGURE = {
    "flow.route_violations": "routed layout",
}
SOURCE_BY_BENCH = {
    "model": "model",
    "model_s21": "model",
    "logic": "RTL",
    "flow": "routed gate-level netlist",
}


class DatasheetError(Exception):
    pass


def escape(text):
    return text.replace("|", "\\|")


def unescape(text):
    return text.replace("\\|", "|")


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.4g}"


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# configuration

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable as TOML ({error})") from error

    merged = {"library": data.get("library", {}), "corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / include)
        for key in ("corner", "bench", "spec"):
            merged[key] += included[key]
    for key in ("corner", "bench", "spec"):
        merged[key] += data.get(key, [])

    if not merged["corner"]:
        raise DatasheetError(f"{path}: no [[corner]] tables")
    return merged


def netlist_source(word, library, bench):
    if bench is not None and "schematic.sh" in bench.get("command", ""):
        return "schematic"
    if word == "schematic":
        return "schematic"
    if word in ("configured", "layout"):
        if not library.get("layout"):
            return "schematic"
        return "extracted layout" if library.get("parasitics") else "layout"
    raise DatasheetError(f"values.csv: netlist '{word}' is neither configured, layout nor schematic")


def row_source(spec, words, config):
    bench_name = spec["figure"].partition(".")[0]
    if spec["figure"] in SOURCE_BY_FIGURE:
        return SOURCE_BY_FIGURE[spec["figure"]]
    if bench_name in SOURCE_BY_BENCH:
        return SOURCE_BY_BENCH[bench_name]
    if bench_name in config["library"].get("cells", []):
        return "drawn layout"
    bench = next((bench for bench in config["bench"] if bench["name"] == bench_name), None)
    if not words:
        words = {"configured"}
    return ", ".join(sorted({netlist_source(word, config["library"], bench) for word in words}))


# run folder

def require(path, what):
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no {what}")
    return Path(path)


def read_table(path):
    require(path, "specification table")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line")
        return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    header = cells(lines[0], 1)
    for column in ("Row", "Limit", "Unit", "Status"):
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} cells, expected {len(header)}")
        rows.append(dict(zip(header, fields)))
    return rows


def read_values(path):
    require(path, "values file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected row,where,value,unit,netlist")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def read_report(folder):
    path = require(Path(folder) / "report.json", "report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not readable as JSON ({error})") from error
    for key in ("name", "verdict"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    finished = report.get("date") or report.get("finished")
    if finished is None:
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        finished = stamp.strftime("%Y-%m-%d %H:%M UTC")
    return {"name": report["name"], "verdict": report["verdict"], "version": report.get("version"), "finished": finished,
            "figures": report.get("figures", {})}


def match_rows(table, values, config, path):
    specs = list(config["spec"])
    rows = []
    for line in table:
        text = unescape(line["Row"])
        spec = next((spec for spec in specs if spec.get("about", spec["name"]) == text), None)
        if spec is None:
            raise DatasheetError(f"{path}: row '{text}' matches no [[spec]] of the configuration; was the run made with another one?")
        specs.remove(spec)
        rows.append((spec, line, values.pop(spec["name"], [])))
    if specs:
        names = ", ".join(spec["name"] for spec in specs)
        raise DatasheetError(f"{path}: no line for the rows {names}; the run and the configuration differ")
    if values:
        raise DatasheetError(f"{path.parent / 'values.csv'}: values for rows not in the table: {', '.join(values)}")
    return rows


def corner_of(where, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + " "):
            return corner
    return None


def worst(values, limit):
    if limit.startswith("at least"):
        return min(values)
    if limit.startswith("at most"):
        return max(values)
    return None


def corner_cells(spec, line, entries, corners):
    expected = spec.get("corners", corners)
    by_corner = {}
    elsewhere = []
    for where, value, _netlist in entries:
        corner = corner_of(where, corners)
        if corner is None:
            elsewhere.append(f"{number(value)} at {where}")
        else:
            by_corner.setdefault(corner, []).append(value)

    cells = []
    for corner in corners:
        found = by_corner.get(corner)
        if found is None:
            cells.append("not measured" if corner in expected and not elsewhere else "")
        elif len(found) == 1:
            cells.append(number(found[0]))
        else:
            extreme = worst(found, line["Limit"])
            shown = number(extreme) if extreme is not None else f"{number(min(found))} to {number(max(found))}"
            cells.append(f"{shown} ({len(found)} samples)")
    return cells, elsewhere


def status_text(status):
    status = status.replace("(stretch)", "").strip()
    status = re.sub(r"\bmissed\b", "unmet", status)
    return status or "not judged"


def run_rows(folder, config):
    spec_folder = Path(folder) / "spec"
    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for spec, line, entries in match_rows(table, values, config, spec_folder / "table.md"):
        cells, elsewhere = corner_cells(spec, line, entries, corners)
        stretch = spec.get("stretch", False) or "(stretch)" in line["Status"]
        label = unescape(line["Row"]) + (f" ({line['Unit']})" if line["Unit"] else "") + (", stretch" if stretch else "")
        status = status_text(line["Status"])
        if elsewhere:
            status += ", " + ", ".join(elsewhere)
        rows.append({
            "label": escape(label),
            "limit": line["Limit"],
            "source": row_source(spec, {entry[2] for entry in entries}, config),
            "cells": dict(zip(corners, cells)),
            "status": status,
        })
    return rows


# self-test and plots

def selftest_margins(folder, corners, bench="selftest"):
    base = require(Path(folder) / "spec" / bench, f"{bench} runs")
    margins = {}
    for run in sorted(base.iterdir()):
        if not run.is_dir():
            continue
        match = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        corner = match.group(1) if match else run.name
        if corner not in corners:
            raise DatasheetError(f"{run}: not a run of a known corner")
        log = require(run / "run.log", f"{bench} log")
        found = re.findall(r"^margin_mv\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
        if not found:
            raise DatasheetError(f"{log}: no line 'margin_mv = ...'")
        try:
            margin = min(float(text) for text in found)
        except ValueError:
            raise DatasheetError(f"{log}: margin_mv is not a number") from None
        margins.setdefault(corner, []).append((margin, run.name))
    missing = [corner for corner in corners if corner not in margins]
    if missing:
        raise DatasheetError(f"{base}: no {bench} runs at {', '.join(missing)}")
    return margins


def function_bench(config):
    bench = next((bench for bench in config["bench"] if bench["name"] == FUNCTION_BENCH), None)
    if bench is None or "deck" not in bench:
        raise DatasheetError(f"no [[bench]] {FUNCTION_BENCH} with a deck; the rated input level comes from its tone")
    return bench


def tone_level_dbm(bench):
    deck = require(ROOT / bench["deck"], "function deck")
    match = re.search(r"^vtone\s.*\bsin\(\s*\S+\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{deck}: no line 'vtone ... sin(offset amplitude ...)'")
    try:
        amplitude = spice_number(match.group(1))
    except MeasurementError as error:
        raise DatasheetError(f"{deck}: vtone's amplitude {error}") from None
    if amplitude <= 0:
        raise DatasheetError(f"{deck}: vtone's amplitude is not positive")

    # available power of a peak EMF from the port's resistance
    return 10 * np.log10(amplitude ** 2 / (8 * PORT_RESISTANCE) / 1e-3)


def largest_vce(folder, corners):
    found = []
    for corner in corners:
        log = require(Path(folder) / "spec" / FUNCTION_BENCH / corner / "run.log", f"{FUNCTION_BENCH} log")
        values = re.findall(r"^vce_max_v\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
        if not values:
            raise DatasheetError(f"{log}: no line 'vce_max_v = ...'")
        try:
            found += [(float(value), corner) for value in values]
        except ValueError:
            raise DatasheetError(f"{log}: vce_max_v is not a number") from None
        if not all(np.isfinite(value) for value, _ in found):
            raise DatasheetError(f"{log}: vce_max_v is not finite")
    return max(found)


def read_sparams(folder, corners):
    curves = {}
    for corner in corners:
        path = require(Path(folder) / "spec" / "sparams" / corner / "lna60.s2p", "Touchstone file")
        network = read_two_port(path)
        with np.errstate(divide="ignore"):
            decibels = 20 * np.log10(np.abs(network.s))
        curves[corner] = (network.f, decibels)
    return curves


def read_noise(folder, corners):
    curves = {}
    for corner in corners:
        path = require(Path(folder) / "spec" / "noise" / corner / "noise.dat", "noise file")
        frequency, (input_noise, _output_noise) = vectors(read_columns(path), 2)
        if len(frequency) < 2:
            raise DatasheetError(f"{path}: a single frequency point; benches/noise.sp must sweep for the NF plot")
        nearest = int(np.argmin(np.abs(frequency - NF_FREQUENCY)))
        if abs(frequency[nearest] - NF_FREQUENCY) > 1e-6 * NF_FREQUENCY:
            raise DatasheetError(f"{path}: no point at {NF_FREQUENCY / 1e9:g} GHz")
        curves[corner] = (frequency, noise_figure_db(input_noise, PORT_RESISTANCE), nearest)
    return curves


def save(figure, path):
    # a 64-colour palette makes the committed pictures about a third as large
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def plot_sparams(curves, title, path):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharex=True)
    for axis, (name, (row, column)) in zip(axes, {"S21": (1, 0), "S11": (0, 0), "S22": (1, 1)}.items()):
        for corner, (frequency, decibels) in curves.items():
            axis.plot(frequency / 1e9, decibels[:, row, column], linewidth=1, label=corner)
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
        axis.set_title(name, fontsize=10)
        axis.set_ylim(bottom=max(axis.get_ylim()[0], SPARAMS_FLOOR_DB))
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel("dB")
        axis.grid(True, linewidth=0.4)
    axes[0].legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_noise(curves, shown, title, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in shown:
        frequency, nf, _ = curves[corner]
        axis.plot(frequency / 1e9, nf, marker=".", linewidth=1, label=corner)
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path)


# ports

def subckt_ports(path, name):
    path = require(ROOT / path, "netlist")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise DatasheetError(f"{path}: no .subckt {name}")


def module_ports(path, name):
    path = require(ROOT / path, "RTL source")
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", path.read_text(), re.DOTALL)
    if match is None:
        raise DatasheetError(f"{path}: no ANSI header of module {name}")
    ports = []
    direction, width = None, ""
    for item in match.group(1).split(","):
        parsed = re.fullmatch(r"\s*(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(\[[^\]]+\]\s*)?(\w+)\s*", item)
        if parsed is None:
            raise DatasheetError(f"{path}: port '{item.strip()}' of {name} not understood")
        if parsed.group(1):
            direction, width = parsed.group(1), (parsed.group(2) or "").strip()
        elif parsed.group(2):
            width = parsed.group(2).strip()
        if direction is None:
            raise DatasheetError(f"{path}: port {parsed.group(3)} of {name} has no direction")
        ports.append((parsed.group(3), direction, width.replace(" ", "")))
    return ports


def checked(ports, described, where):
    missing = [port for port in ports if port not in described]
    stale = [port for port in described if port not in ports]
    if missing or stale:
        raise DatasheetError(f"{where}: ports without a description {missing}, descriptions of no port {stale}; update {GENERATOR}")


def port_tables():
    top = subckt_ports(TOP_NETLIST, "lna60")
    checked(top, TOP_PORTS, TOP_NETLIST)
    core = subckt_ports(CORE_NETLIST, "lna60_core")
    nodes = [port for port in core if port not in top]
    network_only = [port for port in top if port not in core]
    checked(nodes, CORE_NODES, CORE_NETLIST)
    sequencer = module_ports(SEQUENCER, "lna60_seq")
    checked([port for port, _, _ in sequencer], SEQUENCER_PORTS, SEQUENCER)

    lines = ["| Port | Direction | Function |", "|---|---|---|"]
    lines += [f"| {port} | {TOP_PORTS[port][0]} | {TOP_PORTS[port][1]} |" for port in top]
    core_lines = ["| Node | Direction | Function |", "|---|---|---|"]
    core_lines += [f"| {port} | {CORE_NODES[port][0]} | {CORE_NODES[port][1]} |" for port in nodes]
    sequencer_lines = ["| Port | Direction | Function |", "|---|---|---|"]
    for port, direction, width in sequencer:
        kind = {"input": "in", "output": "out"}.get(direction, direction)
        sequencer_lines.append(f"| {port}{width} | {kind} | {SEQUENCER_PORTS[port]} |")
    return "\n".join(lines), network_only, "\n".join(core_lines), "\n".join(sequencer_lines)


# document

def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | MIM capacitors | HBTs |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        kit = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {' | '.join(kit)} |")
    return "\n".join(lines)


def rows_table(rows, corners):
    lines = ["| Row | Limit | Source | " + " | ".join(corners) + " | Status |", "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        cells = [row["cells"].get(corner, "") for corner in corners]
        lines.append(f"| {row['label']} | {row['limit']} | {row['source']} | " + " | ".join(cells) + f" | {row['status']} |")
    return "\n".join(lines)


def margins_table(margins, corners, heading="Least margin (mV)"):
    lines = [f"| Corner | Samples | {heading} | In run |", "|---|---|---|---|"]
    for corner in corners:
        least, run = min(margins[corner])
        lines.append(f"| {corner} | {len(margins[corner])} | {least:.1f} | {run} |")
    return "\n".join(lines)


def write_datasheet(arguments):
    run, core_run, out = Path(arguments.run), Path(arguments.core_run), Path(arguments.out)
    for folder in (run, core_run):
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no sign-off run folder; the datasheet is made from a finished signoff run, which it does not start")
    report, core_report = read_report(run), read_report(core_run)
    config_path = Path(arguments.config or ROOT / f"signoff/{report['name']}.toml")
    core_config_path = Path(arguments.core_config or ROOT / f"signoff/{core_report['name']}.toml")
    config, core_config = load_config(config_path), load_config(core_config_path)

    corners = [corner["name"] for corner in config["corner"]]
    rows = run_rows(run, config)
    core_corners = [corner["name"] for corner in core_config["corner"]]
    if core_corners != corners:
        raise DatasheetError(f"{core_config_path}: corners {core_corners} differ from {config_path}'s {corners}")
    rows += run_rows(core_run, core_config)
    margins = selftest_margins(run, corners)
    trip_margins = selftest_margins(run, corners, "decisions")
    sparams = read_sparams(run, corners)
    noise = read_noise(run, corners)
    bench = function_bench(config)
    tone = tone_level_dbm(bench)
    vce, vce_corner = largest_vce(run, corners)
    vce_source = netlist_source("configured", config["library"], bench)
    if vce < VCE_RATING:
        rating = (f"VCE stays under that rating for inputs up to {tone:.0f} dBm, the function bench's tone, under which the largest VCE "
                  f"over the sign-off corners is {vce:.2f} V at {vce_corner} ({vce_source}, in the run named under Performance). "
                  "Q3 is common-base and its collector swings above vdd, so a larger input takes Q3's VCE towards the rating and past it. "
                  "No larger input is rated.")
    else:
        rating = (f"The function bench's {tone:.0f} dBm tone already takes VCE to {vce:.2f} V at {vce_corner} ({vce_source}, "
                  "in the run named under Performance), so no input level is rated.")
    layout = require(ROOT / LAYOUT_PICTURE, "layout picture (make layout-plot)")
    ports, network_only, core_nodes, sequencer = port_tables()
    areas = [value for key, value in core_report["figures"].items() if key.endswith(".area_um2")]
    area = f" ({number(areas[0])} um2 in the {core_report['name']} run)" if areas else ""

    ci = arguments.ci or os.environ.get("CI") == "true"
    origin = "made by CI (bash .ci/run)" if ci else "made outside CI"
    configs = f"{relative(config_path)} and {relative(core_config_path)}"
    run_label = f"{'CI ' if ci else ''}{report['name']} run of {report['finished']}"
    typical = next((corner for corner in config["corner"] if corner["process"] == "tt"), config["corner"][0])
    base = typical["name"]
    netlist = netlist_source("configured", config["library"], None)
    supplies = [corner["vdd"] for corner in config["corner"]]
    temperatures = [corner["temp"] for corner in config["corner"]]

    plots = out / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_sparams(sparams, f"lna60 S-parameters, {netlist}, {run_label}", plots / "sparams.png")
    worst_corner = max(noise, key=lambda corner: noise[corner][1][noise[corner][2]])
    shown = [base] + ([worst_corner] if worst_corner != base else [])
    plot_noise(noise, shown, f"lna60 NF, {netlist}, {run_label}", plots / "nf.png")
    layout_link = os.path.relpath(layout, out.resolve())
    nf_at = {corner: noise[corner][1][noise[corner][2]] for corner in shown}
    span = f"{noise[base][0][0] / 1e9:g} to {noise[base][0][-1] / 1e9:g} GHz"

    if worst_corner == base:
        worst_sentence = f"No other corner has a higher NF at 60 GHz than {base} ({nf_at[base]:.2f} dB), so one curve is drawn."
    else:
        worst_sentence = (f"The second curve is {worst_corner}, the corner with the highest NF at 60 GHz "
                          f"({nf_at[worst_corner]:.2f} dB against {nf_at[base]:.2f} dB at {base}).")

    text = f"""<!-- Generated by {GENERATOR} (make datasheet) from a sign-off run. Edit the generator, not this file. -->

# lna60 datasheet

lna60 is a 60 GHz low-noise amplifier for a 57 to 64 GHz receiver on IHP SG13G2. It has 50 ohm ports, a DC self-test of its bias currents, and a small digital sequencer (lna60_seq) that runs the test.

The amplifier cancels the noise of its input device. A shunt-feedback common-emitter stage (Q1) sets the input match, and an auxiliary common-emitter stage (Q2) senses the same input voltage. A common-base stage (Q3) adds both collector currents at its emitter, where Q1's collector noise arrives in antiphase and largely cancels while the signal adds.

The self-test needs no RF equipment. In test mode each stage's bias leg is steered into a sense mirror, and a window comparator checks its current against 0.8 and 1.2 times nominal. The sequencer selects each stage and edge in turn and reports a pass bit for each stage. A test takes 46 cycles of the test clock (4.6 us at 10 MHz), so a tester needs only a clock, a start pin and the three pass bits.

## Ports

The analog macro lna60 (`{TOP_NETLIST}`) is the core with its lines, coils and matching networks.

{ports}

The drawn cell lna60_core (`{CORE_NETLIST}`) has every port of lna60 except {' and '.join(network_only)}, which belong to the network. The nodes below connect it to the network.

{core_nodes}

The sequencer lna60_seq (`{SEQUENCER}`) drives test_en, sel and sel_hi and reads cmp. Its pd is the core's pd.

{sequencer}

## Operating conditions

The supply is {typical['vdd']:g} V typical. Over the sign-off corners it ranges from {min(supplies):g} to {max(supplies):g} V and the temperature from {min(temperatures):g} to {max(temperatures):g} C. The kit's resistor, MIM and HBT corners move with the process, as listed below. The bias comes from a 50 uA reference current sourced into iref.

{corner_table(config['corner'])}

Every figure in this datasheet is for vdd held at AC ground at the macro's pins. lna60 contains no supply decoupling of its own, although the collector coils, the output coil and the damping resistors return RF current to vdd, so vdd must be decoupled on chip at the macro.

A bond or probe pad at rfin or rfout adds capacitance that detunes the matches, so it must be matched outside lna60.

The kit rates the HBTs' VCE to {VCE_RATING:g} V. {rating}

## Performance

Every figure in this section comes from one sign-off run of {configs}, {origin}. It finished at {report['finished']} with verdicts {report['verdict']} and {core_report['verdict']} (signoff {report['version']}).

{rows_table(rows, corners)}

The source is the netlist that the row was judged on. The extracted layout is the drawn core after capacitance extraction, and the RF benches place the lines, coils and matches around it as lumped models. The schematic is the core built from its schematic with estimated wire loads. A row judged over mismatch samples shows the worst sample at each corner, with the number of samples. An empty cell is a corner at which the row is not judged, and "not measured" means that the run printed no value there.

### Self-test margin

Each sample runs the seven test cases (nominal, and 35% over and under on each stage) on the schematic with estimated wire loads. Its margin is the least voltage between the comparator's inputs over the 42 comparisons, read 10 ns before each sampling edge and counted positive on the correct side of the edge. The samples draw mismatch with fixed seeds.

{margins_table(margins, corners)}

The drawn comparator is judged apart, on the extracted core in DC. For each stage and edge the decisions bench sweeps a current on the stage's sense diode until cmp changes, and reads the 42 decisions of a test against those six trip points. Its margin is the least distance of a case's current from its trip point, given as the change of the comparator's input that it makes, so the comparator's own offset and finger-by-finger mismatch are in it.

{margins_table(trip_margins, corners, "Least margin at the trip point (mV)")}

## Plots

![S-parameters]({os.path.relpath(plots / 'sparams.png', out)})

S21, S11 and S22 from {sparams[base][0][0] / 1e9:g} to {sparams[base][0][-1] / 1e9:g} GHz at every corner, on the {netlist} ({run_label}). The shaded band is 57 to 64 GHz.

![Noise figure]({os.path.relpath(plots / 'nf.png', out)})

Noise figure from {span} at {base}, from a 50 ohm source at 290 K, on the {netlist} ({run_label}). {worst_sentence}

![Layout of lna60_core]({layout_link})

The drawn core lna60_core{area}, from `make layout-plot`. The picture is not made by the sign-off run.
"""
    (out / "datasheet.md").write_text(text)
    return out / "datasheet.md"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/lna60", help="run folder of signoff/lna60.toml")
    parser.add_argument("--core-run", default="build/signoff/lna60_core", help="run folder of signoff/lna60_core.toml")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and plots/")
    parser.add_argument("--config", help="configuration of --run, default signoff/NAME.toml from its report")
    parser.add_argument("--core-config", help="configuration of --core-run, default signoff/NAME.toml from its report")
    parser.add_argument("--ci", action="store_true", help="the run folders were made by bash .ci/run (also when CI=true)")
    arguments = parser.parse_args()
    try:
        path = write_datasheet(arguments)
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"datasheet: wrote {path} and {path.parent / 'plots'}")


if __name__ == "__main__":
    main()
