"""Fit of the hbt_stage modules to the stage benches, and the lna60 model's figures against the transistors."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError
from .noise import noise_figure_db
from .report import main_guard, print_figures, run_folder
from .tone import phasor
from .touchstone import read_two_port
from .twoport import s21_db
from .wrdata import read_columns, vectors

CENTRE = 60e9
BAND = (57e9, 64e9)
PORT_RESISTANCE = 50.0

STAGES = ("q1", "q2", "q3")

# operating point of the amplifier, printed by benches/model_bias.sp
BIAS_NAMES = ("ic_q1", "ic_q2", "ic_q3", "v_ref1", "v_ref2", "v_ref3", "v_x", "v_y", "v_o", "v_s")

# DC currents of the stage benches, printed by benches/model_stages.sp
STAGE_CURRENTS = tuple(f"{name}_{index}" for index in (1, 2, 3) for name in ("ic", "ib", "ileg"))

# A stage bench must carry the amplifier's collector current within this fraction.
CURRENT_TOLERANCE = 0.01

# Nets of the extracted core whose capacitance enters the model, with the model's name for each
WIRED_NETS = {
    "in": "in", "fb": "fb", "x": "x", "y": "y", "xs": "xs", "s": "s", "o": "o",
    "xaux_base": "base2", "xsum_base": "base3",
}

LINEAR = ("rb", "gpi", "cpi", "cbci", "cbcx", "gm", "tau", "go", "ccs", "rsub")
UNITS = {
    "rb": "Ohm", "gpi": "S", "cpi": "F", "cbci": "F", "cbcx": "F", "gm": "S", "tau": "s",
    "g2": "A/V^2", "g3": "A/V^3", "go": "S", "ccs": "F", "rsub": "Ohm", "ic": "A", "ib": "A",
}

# Stage two tones 4 GHz apart. A 0.5 ns window holds whole periods of both tones, of both
# IM3 products (54 and 66 GHz) and of the second-order ones (4 and 120 GHz).
STAGE_TONES = (58e9, 62e9)
STAGE_WINDOW = 0.5e-9

# Amplifier two tones 1 GHz apart, over a 2 ns window for the same reason
TONES = (59.5e9, 60.5e9)
WINDOW = 2e-9

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    if not suffix:
        return float(match.group(1))
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(unit):
            return float(match.group(1)) * SCALE[unit]
    raise MeasurementError(f"'{text}' is not a number")


# Printed values

def printed_values(path, names):
    """Values that ngspice printed as 'name = value', every one of names required."""
    found = {}
    pattern = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: '{line.strip()}' holds no number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def write_stage_bias(path, bias):
    voltages = [name for name in BIAS_NAMES if name.startswith("v_")]
    lines = ["* operating point of the amplifier for the stage benches, written by rfmeasure.model_fit"]
    lines += [f".param {name}={bias[name]:.10e}" for name in voltages]
    Path(path).write_text("\n".join(lines) + "\n")


# Extracted wiring

def net_capacitance(path, nets=tuple(WIRED_NETS)):
    """Wiring capacitance of an extracted netlist at each of nets: to ground, where the other
    end is any other net, and between each pair of them.
    """
    ground = {net: 0.0 for net in nets}
    coupling = {}
    touched = set()
    lines = Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasurementError(f"{path}: no .subckt line, so this is not an extracted netlist")
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: capacitor line '{line}' is not 'name node node value'")
        try:
            value = spice_number(fields[3])
        except MeasurementError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not value >= 0:
            raise MeasurementError(f"{path}:{number}: negative capacitance {value}")
        first, second = fields[1:3]
        if first in ground and second in ground and first != second:
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value
        elif first in ground:
            ground[first] += value
        elif second in ground:
            ground[second] += value
        touched.update(node for node in (first, second) if node in ground)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise MeasurementError(f"{path}: no capacitance at {', '.join(missing)}")
    return ground, coupling


def write_wiring(path, ground, coupling):
    nodes = " ".join(WIRED_NETS.values())
    lines = ["* extracted wiring of the RF nets, written by rfmeasure.model_fit", f".subckt lna60_wiring {nodes}"]
    lines += [f"cground_{WIRED_NETS[net]} {WIRED_NETS[net]} 0 {value:.6e}" for net, value in ground.items()]
    for (first, second), value in sorted(coupling.items()):
        lines.append(f"ccouple_{WIRED_NETS[first]}_{WIRED_NETS[second]} {WIRED_NETS[first]} {WIRED_NETS[second]} {value:.6e}")
    lines.append(".ends lna60_wiring")
    Path(path).write_text("\n".join(lines) + "\n")


# Stage admittance

def stage_admittance(parameters, frequency, ports=2):
    """Y of the module with the substrate grounded, from base to collector with the emitter
    grounded (ports=2), or between base, collector and emitter (ports=3).

    The nodes are b, c, e and bi, and bi is removed by its Schur complement.
    """
    p = parameters
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm = p["gm"] / (1 + omega * p["tau"])
    y = np.zeros((len(omega), 4, 4), dtype=complex)
    b, c, e, bi = range(4)

    def branch(first, second, admittance):
        y[:, first, first] += admittance
        y[:, second, second] += admittance
        y[:, first, second] -= admittance
        y[:, second, first] -= admittance

    branch(b, bi, np.full(len(omega), 1 / p["rb"]))
    branch(bi, e, p["gpi"] + omega * p["cpi"])
    branch(bi, c, omega * p["cbci"])
    branch(b, c, omega * p["cbcx"])
    branch(c, e, np.full(len(omega), p["go"]))
    y[:, c, c] += omega * p["ccs"] / (1 + omega * p["ccs"] * p["rsub"])
    # gm vbe leaves c and enters e
    y[:, c, bi] += gm
    y[:, c, e] -= gm
    y[:, e, bi] -= gm
    y[:, e, e] += gm

    outer = y[:, :3, :3] - y[:, :3, 3:] @ y[:, 3:, :3] / y[:, 3:, 3:]
    if ports == 3:
        return outer
    if ports == 2:
        return outer[:, :2, :2]
    raise ValueError(f"a stage has 2 or 3 ports, not {ports}")


def s_to_admittance(s, reference=PORT_RESISTANCE):
    unit = np.eye(s.shape[-1])
    return (unit - s) @ np.linalg.inv(unit + s) / reference


def admittance_to_s(y, reference=PORT_RESISTANCE):
    unit = np.eye(y.shape[-1])
    normalised = reference * y
    return (unit - normalised) @ np.linalg.inv(unit + normalised)


def initial_parameters(frequency, y):
    """A start for the fit from the lowest and highest points of base and collector."""
    y = y[:, :2, :2]
    omega = 2 * np.pi * frequency
    low, high = 0, len(frequency) - 1
    cbc = max(-y[low, 0, 1].imag / omega[low], 1e-16)
    input_capacitance = max(y[low, 0, 0].imag / omega[low] - cbc, 1e-16)
    gpi = max(y[low, 0, 0].real, 1e-7)
    gm = max(abs(y[low, 1, 0]), 1e-5)
    rb = max(1 / max(y[high, 0, 0].real, 1e-6) / 4, 0.5)
    return {
        "rb": rb, "gpi": gpi, "cpi": input_capacitance, "cbci": 0.6 * cbc, "cbcx": 0.4 * cbc,
        "gm": gm, "tau": 0.2e-12, "go": max(y[low, 1, 1].real, 1e-7),
        "ccs": max(y[low, 1, 1].imag / omega[low] - cbc, 1e-16), "rsub": 100.0,
    }


def fit_stage(frequency, y):
    """Linear parameters of one stage from its 2-port or 3-port Y-parameters, by least squares.

    Each point of each element is weighted by its own size plus a tenth of the element's
    RMS over the sweep, so that the small y12 counts as much as y21 and no element is
    fitted to its rounding near a zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 * len(LINEAR):
        raise MeasurementError(f"{len(frequency)} points are too few to fit {len(LINEAR)} parameters")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("the stage's Y-parameters hold a value that is not finite")
    ports = y.shape[-1]
    floor = 0.1 * np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    weight = 1 / (np.abs(y) + floor)
    start = initial_parameters(frequency, y)

    def residual(logarithms):
        parameters = dict(zip(LINEAR, np.exp(logarithms)))
        error = (stage_admittance(parameters, frequency, ports) - y) * weight
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    solution = least_squares(residual, np.log([start[name] for name in LINEAR]), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not solution.success:
        raise MeasurementError(f"the stage fit did not converge: {solution.message}")
    parameters = dict(zip(LINEAR, np.exp(solution.x)))
    error = np.abs(stage_admittance(parameters, frequency, ports) - y) * weight
    parameters["fit_error"] = float(np.max(error))
    return parameters


def ports_of(table, count, origin):
    """Frequencies and S-matrices of a count-port run, from wrdata's columns.

    wrdata writes each complex S-parameter as its frequency, real part and imaginary
    part, row by row.
    """
    if table.shape[1] != 3 * count * count:
        raise MeasurementError(f"{origin}: {table.shape[1]} columns, not the {count * count} complex S-parameters of a {count}-port")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{origin}: frequencies do not rise")
    s = np.empty((len(frequency), count, count), dtype=complex)
    for position in range(count * count):
        first = 3 * position
        if not np.allclose(table[:, first], frequency, rtol=1e-9, atol=0):
            raise MeasurementError(f"{origin}: column {first + 1} is not the frequency")
        s[:, position // count, position % count] = table[:, first + 1] + 1j * table[:, first + 2]
    return frequency, s


def read_stage_sweep(path, common_base_path):
    """Each stage's frequencies and S-matrix: Q1 and Q2 as 2-ports from base to collector,
    one after the other in one file, and Q3 as a 3-port of base, collector and emitter."""
    table = read_columns(path)
    if table.shape[1] != 24:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, not the 8 complex S-parameters of two stages")
    sweeps = {stage: ports_of(table[:, 12 * index:12 * (index + 1)], 2, path) for index, stage in enumerate(("q1", "q2"))}
    sweeps["q3"] = ports_of(read_columns(common_base_path), 3, common_base_path)
    if len(sweeps["q3"][0]) != len(sweeps["q1"][0]) or not np.allclose(sweeps["q3"][0], sweeps["q1"][0], rtol=1e-9, atol=0):
        raise MeasurementError(f"{common_base_path}: frequencies differ from those of {path}")
    return sweeps


# Cubic term

def base_drive(parameters, frequency):
    """The lagged control voltage per volt at the base, collector and emitter held."""
    p = parameters
    omega = 2j * np.pi * frequency
    inner = 1 + p["rb"] * (p["gpi"] + omega * (p["cpi"] + p["cbci"]))
    return 1 / inner / (1 + omega * p["tau"])


def stage_tone_phasors(path, count):
    """Base voltage and collector current phasors of every stage in a two-tone record.

    The record holds time with v(base) and the collector current of each stage in turn.
    """
    time, columns = vectors(read_columns(path), 2 * count)
    stop = time[-1]
    start = stop - STAGE_WINDOW
    if start <= time[0]:
        raise MeasurementError(f"{path}: the record is shorter than the {STAGE_WINDOW:g} s window")
    low, high = STAGE_TONES
    frequencies = {
        "low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low,
        "difference": high - low, "sum": low + high,
    }
    found = []
    for index in range(count):
        base, collector = columns[2 * index], columns[2 * index + 1]
        drive = {name: phasor(time, base, frequencies[name], start, stop) for name in ("low", "high")}
        if min(abs(drive["low"]), abs(drive["high"])) <= 0:
            raise MeasurementError(f"{path}: no tones at stage {index + 1}'s base")
        current = {name: phasor(time, collector, frequencies[name], start, stop) for name in frequencies}
        found.append((frequencies, drive, current))
    return found


def fit_cubic(parameters, records):
    """g3 of one stage from its two-tone runs, given its linear parameters.

    A unit g3 gives an IM3 phasor in the held collector that the base's tones fix. The
    magnitude of g3 matches the IM3 power of both products over all runs, and its sign is
    that of the real part of the best complex fit, since a memoryless cubic has no phase.
    """
    measured, unit = [], []
    for frequencies, drive, current in records:
        control = {name: base_drive(parameters, frequencies[name]) * drive[name] for name in ("low", "high")}
        unit.append(-0.75 * control["low"] ** 2 * np.conj(control["high"]))
        unit.append(-0.75 * control["high"] ** 2 * np.conj(control["low"]))
        measured += [current["im3_low"], current["im3_high"]]
    measured, unit = np.array(measured), np.array(unit)
    magnitude = np.sqrt(np.sum(np.abs(measured) ** 2) / np.sum(np.abs(unit) ** 2))
    sign = 1.0 if np.real(np.sum(np.conj(unit) * measured)) >= 0 else -1.0
    return sign * magnitude


def fit_quadratic(parameters, records):
    """g2 of one stage from the second-order products of its two-tone runs, given its
    linear parameters.

    With the collector held, g2 vd^2 puts conj(a) b at the difference and a b at the sum
    of the tones, where a and b are the lagged control voltages of the low and high tone.
    The magnitude matches both products over all runs and the sign is that of the real part.
    """
    measured, unit = [], []
    for frequencies, drive, current in records:
        control = {name: base_drive(parameters, frequencies[name]) * drive[name] for name in ("low", "high")}
        unit.append(np.conj(control["low"]) * control["high"])
        unit.append(control["low"] * control["high"])
        measured += [current["difference"], current["sum"]]
    measured, unit = np.array(measured), np.array(unit)
    magnitude = np.sqrt(np.sum(np.abs(measured) ** 2) / np.sum(np.abs(unit) ** 2))
    sign = 1.0 if np.real(np.sum(np.conj(unit) * measured)) >= 0 else -1.0
    return sign * magnitude


def product_slope(records, products, order, name):
    """Growth of a stage's products in dB per dB of base drive between its lowest and highest run,
    which must lie within half a dB per dB of the order of a low-level term."""
    levels = []
    for _frequencies, drive, current in records:
        tone = np.mean([abs(drive["low"]) ** 2, abs(drive["high"]) ** 2])
        product = np.mean([abs(current[key]) ** 2 for key in products])
        levels.append((10 * np.log10(tone), 10 * np.log10(product)))
    levels.sort()
    if len(levels) < 2 or levels[-1][0] - levels[0][0] < 1:
        raise MeasurementError(f"the slope of {name} needs two runs at least 1 dB apart")
    slope = (levels[-1][1] - levels[0][1]) / (levels[-1][0] - levels[0][0])
    if not order - 0.5 <= slope <= order + 0.5:
        raise MeasurementError(f"{name} grows {slope:.2f} dB per dB between the stage's runs, far from {order}, so it is not a term of order {order} at low level")
    return slope


def stage_second_order_slope(records):
    return product_slope(records, ("difference", "sum"), 2, "the second-order products")


def stage_im3_slope(records):
    return product_slope(records, ("im3_low", "im3_high"), 3, "IM3")


# Parameter file

def write_stage_models(path, stages, corner):
    lines = [f"* hbt_stage cards fitted at {corner} by rfmeasure.model_fit"]
    for stage in STAGES:
        lines.append(f".model {stage}_stage hbt_stage")
        for name, unit in UNITS.items():
            lines.append(f"+ {name}={stages[stage][name]:.9e}     ; {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


# Amplifier two tones

def tone_phasors(path):
    """Phasors of the source EMF and the output over the last whole window of a two-tone run."""
    time, (emf, output) = vectors(read_columns(path), 2)
    stop = time[-1]
    start = stop - WINDOW
    if start <= time[0]:
        raise MeasurementError(f"{path}: the record is shorter than the {WINDOW:g} s window")
    low, high = TONES
    frequencies = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    source = {name: phasor(time, emf, frequencies[name], start, stop) for name in ("low", "high")}
    if min(abs(source["low"]), abs(source["high"])) <= 0:
        raise MeasurementError(f"{path}: no tones in the source EMF")
    out = {name: phasor(time, output, frequency, start, stop) for name, frequency in frequencies.items()}
    return frequencies, source, out


def power_dbm(amplitude_squared, resistance):
    return 10 * np.log10(amplitude_squared / (2 * resistance) / 1e-3)


def tone_levels(path):
    """Input power of each tone, output power of the tones and of IM3, all in dBm."""
    _, source, out = tone_phasors(path)
    available = np.mean([abs(source["low"]) ** 2, abs(source["high"]) ** 2]) / (8 * PORT_RESISTANCE)
    return {
        "input": 10 * np.log10(available / 1e-3),
        "tones": power_dbm(np.mean([abs(out["low"]) ** 2, abs(out["high"]) ** 2]), PORT_RESISTANCE),
        "im3": power_dbm(np.mean([abs(out["im3_low"]) ** 2, abs(out["im3_high"]) ** 2]), PORT_RESISTANCE),
    }


def iip3_dbm(paths):
    """Input intercept of each tone, extrapolated from each run and averaged."""
    intercepts = []
    for path in paths:
        level = tone_levels(path)
        intercepts.append(level["input"] + (level["tones"] - level["im3"]) / 2)
    return float(np.mean(intercepts))


def im3_slope(paths):
    """Growth of IM3 in dB per dB of input between the lowest and highest run."""
    levels = sorted((tone_levels(path) for path in paths), key=lambda level: level["input"])
    if len(levels) < 2 or levels[-1]["input"] - levels[0]["input"] < 1:
        raise MeasurementError("the slope of IM3 needs two runs at least 1 dB apart")
    slope = (levels[-1]["im3"] - levels[0]["im3"]) / (levels[-1]["input"] - levels[0]["input"])
    if not 2.5 <= slope <= 3.5:
        raise MeasurementError(f"IM3 grows {slope:.2f} dB per dB between the two-tone runs, far from 3, so it is not a cubic term at low level")
    return slope


# Noise

def nf_db_at_centre(path):
    frequency, (input_noise, _output_noise) = vectors(read_columns(path), 2)
    nearest = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[nearest] - CENTRE) > 1e-6 * CENTRE:
        raise MeasurementError(f"{path}: no point at 60 GHz")
    return float(noise_figure_db(input_noise, PORT_RESISTANCE)[nearest])


# Worst of a set

def worst(values, key=abs):
    """The value of largest key, the first of equals."""
    if not values:
        raise MeasurementError("no values to pick the worst of")
    best = None
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"{value} is not a finite value")
        if best is None or key(value) > key(best):
            best = value
    return best


# Commands

def bias_command(folder, netlist):
    bias = printed_values(folder / "model_bias.log", BIAS_NAMES)
    write_stage_bias(folder / "stage_bias.param", bias)
    ground, coupling = net_capacitance(netlist)
    write_wiring(folder / "model_wiring.spice", ground, coupling)
    for net, value in ground.items():
        print(f"model_fit: extracted wiring from {net} to ground: {value * 1e15:.2f} fF", file=sys.stderr)
    for (first, second), value in sorted(coupling.items()):
        print(f"model_fit: extracted wiring from {first} to {second}: {value * 1e15:.2f} fF", file=sys.stderr)
    return {}


def fit_command(folder, corner, twotone):
    bias = printed_values(folder / "model_bias.log", BIAS_NAMES)
    currents = printed_values(folder / "model_stages.log", STAGE_CURRENTS)
    sweeps = read_stage_sweep(folder / "stages_sp.dat", folder / "stages_sp_q3.dat")
    records = []
    if twotone:
        per_run = [stage_tone_phasors(folder / name, len(STAGES)) for name in twotone]
        records = [[run[index] for run in per_run] for index in range(len(STAGES))]

    stages = {}
    figures = {}
    for index, stage in enumerate(STAGES, 1):
        amplifier = bias[f"ic_{stage}"]
        alone = currents[f"ic_{index}"]
        if abs(alone / amplifier - 1) > CURRENT_TOLERANCE:
            raise MeasurementError(f"{stage} carries {alone * 1e3:.4f} mA on its bench against {amplifier * 1e3:.4f} mA in the amplifier")
        frequency, s = sweeps[stage]
        parameters = fit_stage(frequency, s_to_admittance(s))
        parameters["ic"] = alone
        parameters["ib"] = currents[f"ib_{index}"]
        parameters["g2"] = 0.0
        parameters["g3"] = 0.0
        if records:
            figures[f"{stage}_second_order_slope"] = stage_second_order_slope(records[index - 1])
            figures[f"{stage}_im3_slope"] = stage_im3_slope(records[index - 1])
            parameters["g2"] = fit_quadratic(parameters, records[index - 1])
            parameters["g3"] = fit_cubic(parameters, records[index - 1])
            figures[f"{stage}_g2"] = parameters["g2"]
            figures[f"{stage}_g3"] = parameters["g3"]
        figures[f"{stage}_fit_error"] = parameters["fit_error"]
        figures[f"{stage}_gm_ms"] = 1e3 * parameters["gm"]
        figures[f"{stage}_rb_ohm"] = parameters["rb"]
        stages[stage] = parameters
    write_stage_models(folder / "stage_models.param", stages, corner)
    for name, value in figures.items():
        print(f"model_fit: {name} = {value:.6g}", file=sys.stderr)
    return {}


def report_command(folder, noise, twotone):
    circuit = read_two_port(folder / "circuit.s2p")
    model = read_two_port(folder / "model.s2p")
    band = (circuit.f >= BAND[0] - 1) & (circuit.f <= BAND[1] + 1)
    if band.sum() < 2:
        raise MeasurementError(f"{folder / 'circuit.s2p'}: too few points from 57 to 64 GHz")
    gain = s21_db(model.f, model.s, CENTRE)
    circuit_gain = s21_db(circuit.f, circuit.s, CENTRE)
    drift = [s21_db(model.f, model.s, f) - s21_db(circuit.f, circuit.s, f) for f in circuit.f[band]]
    figures = {
        "circuit_s21_db": circuit_gain,
        "s21_db": gain,
        "s21_error_db": abs(gain - circuit_gain),
        "s21_band_error_db": abs(worst(drift)),
    }
    if noise:
        circuit_nf = nf_db_at_centre(folder / "circuit_noise.dat")
        model_nf = nf_db_at_centre(folder / "model_noise.dat")
        share = printed_values(folder / "model_va_noise.log", ("q1_share",))["q1_share"]
        if not 0 <= share <= 1:
            raise MeasurementError(f"Q1's share of the model's output noise reads {share}, outside 0 to 1")
        figures.update({
            "circuit_nf_db": circuit_nf,
            "nf_db": model_nf,
            "nf_error_db": abs(model_nf - circuit_nf),
            "q1_share": share,
        })
    if twotone:
        circuit_tones, model_tones = twotone
        if circuit_tones:
            figures["circuit_im3_slope"] = im3_slope(circuit_tones)
            figures["circuit_iip3_dbm"] = iip3_dbm(circuit_tones)
        figures.update(model_intercept(model_tones))
        if circuit_tones and "iip3_dbm" in figures:
            figures["iip3_error_db"] = abs(figures["iip3_dbm"] - figures["circuit_iip3_dbm"])
    return figures


def model_intercept(paths):
    """The model's IIP3, where its own two-tone runs show a low-level cubic; otherwise none, with the reason on stderr."""
    try:
        im3_slope(paths)
    except MeasurementError as error:
        print(f"model_fit: no model IIP3: {error}", file=sys.stderr)
        return {}
    return {"iip3_dbm": iip3_dbm(paths)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    biasing = commands.add_parser("bias", help="stage_bias.param from model_bias.log, model_wiring.spice from the extracted netlist")
    biasing.add_argument("netlist", help="the extracted core")
    fitting = commands.add_parser("fit", help="stage_models.param from the stage benches")
    fitting.add_argument("--corner", default="unnamed", help="corner named in the parameter file")
    fitting.add_argument("twotone", nargs="*", help="two-tone records of the stages; none leaves every g2 and g3 at 0")
    reporting = commands.add_parser("report", help="figures of the model against the transistors")
    reporting.add_argument("--no-noise", action="store_true", help="no noise runs")
    reporting.add_argument("--circuit-tones", nargs="*", default=[], help="two-tone records of the transistors")
    reporting.add_argument("--model-tones", nargs="*", default=[], help="two-tone records of the model")
    arguments = parser.parse_args()

    folder = run_folder()
    if arguments.command == "bias":
        main_guard(lambda: bias_command(folder, arguments.netlist))
    elif arguments.command == "fit":
        main_guard(lambda: fit_command(folder, arguments.corner, arguments.twotone))
    else:
        tones = None
        if arguments.model_tones or arguments.circuit_tones:
            tones = ([folder / name for name in arguments.circuit_tones], [folder / name for name in arguments.model_tones])
        main_guard(lambda: report_command(folder, not arguments.no_noise, tones))


if __name__ == "__main__":
    main()
