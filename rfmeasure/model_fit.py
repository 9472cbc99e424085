"""Fit of the lna60 Verilog-A model to the transistor runs, and the model's own figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .noise import BOLTZMANN, REFERENCE_TEMPERATURE, noise_figure_db
from .report import main_guard, run_folder
from .tone import phasor
from .touchstone import read_two_port
from .twoport import interpolate, s21_db
from .wrdata import read_columns, vectors

CENTRE = 60e9
BAND = (57e9, 63e9)
PORT_RESISTANCE = 50.0

# Two tones 1 GHz apart. A 2 ns window holds whole periods of both tones and of
# both IM3 products, so the four are orthogonal over it.
TONES = (59.5e9, 60.5e9)
WINDOW = 2e-9

# Where a port's susceptance grows more slowly than that of its capacitor alone,
# the fit wants no coil there. The coil is then held at 100 nH (27 uS at 60 GHz).
LARGEST_COIL = 100e-9

PARAMETERS = {
    "gin": "S", "cin": "F", "lin": "H",
    "gout": "S", "cout": "F", "lout": "H",
    "gm": "S", "cm": "F", "g3": "A/V^3",
    "gr": "S", "cr": "F",
    "nin": "A^2/Hz", "nout": "A^2/Hz",
}


# Two-port admittances

def model_admittance(parameters, frequency):
    """Y-matrix of the model's linear part, shape (points, 2, 2)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    p = parameters
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = p["gin"] + 1j * (omega * p["cin"] - 1 / (omega * p["lin"]))
    y[:, 0, 1] = p["gr"] + 1j * omega * p["cr"]
    y[:, 1, 0] = p["gm"] + 1j * omega * p["cm"]
    y[:, 1, 1] = p["gout"] + 1j * (omega * p["cout"] - 1 / (omega * p["lout"]))
    return y


def admittance_to_s(y, reference=PORT_RESISTANCE):
    unit = np.eye(2)
    normalised = reference * y
    return (unit - normalised) @ np.linalg.inv(unit + normalised)


def s_to_admittance(s, reference=PORT_RESISTANCE):
    unit = np.eye(2)
    return (unit - s) @ np.linalg.inv(unit + s) / reference


def terminated_impedance(y, source=PORT_RESISTANCE, load=PORT_RESISTANCE):
    """Node impedance matrix of the two-port between its source and load resistors."""
    return np.linalg.inv(y + np.diag([1 / source, 1 / load]))


# Linear fit

def port_fit(frequency, admittance):
    """Parallel G, C and L of one port: exact at the centre, slope from the band.

    The susceptance wC - 1/(wL) is held to its centre value, which leaves one
    free term. That term is fitted to the band by least squares and clipped so
    that C and 1/L stay positive.
    """
    omega0 = 2 * np.pi * CENTRE
    centre = interpolate(frequency, admittance, CENTRE)
    conductance, susceptance = centre.real, centre.imag
    if conductance < 0:
        raise MeasurementError(f"port conductance of {conductance:.4g} S at 60 GHz, which the model's port cannot take")

    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"fewer than 3 points from {BAND[0]:g} to {BAND[1]:g} Hz")
    omega = 2 * np.pi * frequency[band]
    shape = omega / omega0**2 - 1 / omega
    rest = admittance[band].imag - omega * susceptance / omega0
    inverse_coil = np.sum(shape * rest) / np.sum(shape**2)
    inverse_coil = max(inverse_coil, 1 / LARGEST_COIL, -susceptance * omega0)
    # held at 0 where the clip leaves only a rounding residue, since the model refuses C < 0
    capacitance = max((susceptance + inverse_coil / omega0) / omega0, 0.0)
    return conductance, capacitance, 1 / inverse_coil


def transfer_fit(frequency, admittance):
    """Conductance and transcapacitance of a transadmittance, exact at the centre."""
    centre = interpolate(frequency, admittance, CENTRE)
    return centre.real, centre.imag / (2 * np.pi * CENTRE)


def fit_linear(frequency, s):
    y = s_to_admittance(s)
    parameters = {}
    parameters["gin"], parameters["cin"], parameters["lin"] = port_fit(frequency, y[:, 0, 0])
    parameters["gout"], parameters["cout"], parameters["lout"] = port_fit(frequency, y[:, 1, 1])
    parameters["gm"], parameters["cm"] = transfer_fit(frequency, y[:, 1, 0])
    parameters["gr"], parameters["cr"] = transfer_fit(frequency, y[:, 0, 1])
    return parameters


# Noise fit

def noise_ratio(parameters, frequency):
    """Output noise of a unit output current over that of a unit input current."""
    z = terminated_impedance(model_admittance(parameters, frequency))
    return np.abs(z[:, 1, 1]) ** 2 / np.abs(z[:, 1, 0]) ** 2


def noise_factor(parameters, frequency, input_density, output_density):
    """Noise factor of the model from a 50 ohm source at 290 K."""
    scale = PORT_RESISTANCE / (4 * BOLTZMANN * REFERENCE_TEMPERATURE)
    return 1 + scale * (input_density + output_density * noise_ratio(parameters, frequency))


def fit_noise(parameters, frequency, factor):
    """Densities of the two port noise currents from the circuit's noise factor.

    One NF says nothing of how the noise splits between the ports. Input noise
    adds the same share at every frequency, while output noise grows where the
    gain falls, so the split is fitted to the shape of NF over the band with NF
    at 60 GHz held exact. The circuit's output noise gives nothing more, since
    ngspice refers it to the input with the same gain.
    """
    scale = PORT_RESISTANCE / (4 * BOLTZMANN * REFERENCE_TEMPERATURE)
    excess = np.asarray(factor, dtype=float) - 1
    nearest = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[nearest] - CENTRE) > 1e-6 * CENTRE:
        raise MeasurementError("the noise run has no point at 60 GHz")
    if excess[nearest] <= 0:
        raise MeasurementError("noise figure at 60 GHz is not above 0 dB")

    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"fewer than 3 noise points from {BAND[0]:g} to {BAND[1]:g} Hz")
    ratio = noise_ratio(parameters, frequency)
    shape = scale * (ratio[band] - ratio[nearest])
    rest = excess[band] - excess[nearest]
    output_density = np.sum(shape * rest) / np.sum(shape**2) if np.any(shape) else 0.0
    output_density = min(max(output_density, 0.0), excess[nearest] / (scale * ratio[nearest]))
    input_density = max(excess[nearest] / scale - output_density * ratio[nearest], 0.0)
    return input_density, output_density


# Two-tone runs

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


def fit_cubic(parameters, paths):
    """g3 of the model that gives the circuit's IM3 power.

    With the model's linear part known, a unit g3 gives an IM3 phasor at the
    output that the runs' EMF fixes. The magnitude of g3 matches the IM3 power
    of both products over all runs. Its sign is that of the real part of the
    best complex fit, since a memoryless cubic has no phase of its own.
    """
    measured, unit = [], []
    for path in paths:
        frequencies, source, out = tone_phasors(path)
        z = {name: terminated_impedance(model_admittance(parameters, [frequency]))[0] for name, frequency in frequencies.items()}
        port = {name: z[name][0, 0] * source[name] / PORT_RESISTANCE for name in ("low", "high")}
        unit.append(z["im3_low"][1, 1] * 0.75 * port["low"] ** 2 * np.conj(port["high"]))
        unit.append(z["im3_high"][1, 1] * 0.75 * port["high"] ** 2 * np.conj(port["low"]))
        measured += [out["im3_low"], out["im3_high"]]
    measured, unit = np.array(measured), np.array(unit)
    magnitude = np.sqrt(np.sum(np.abs(measured) ** 2) / np.sum(np.abs(unit) ** 2))
    sign = 1.0 if np.real(np.sum(np.conj(unit) * measured)) >= 0 else -1.0
    return sign * magnitude


# Parameter file

def write_parameters(path, parameters, corner):
    lines = [f"* lna60_model fitted at {corner} by rfmeasure.model_fit", ".model lna60_fitted lna60_model"]
    for name, unit in PARAMETERS.items():
        lines.append(f"+ {name}={parameters[name]:.9e}     ; {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


# Commands

def noise_factor_of_run(path):
    frequency, (input_noise, _output_noise) = vectors(read_columns(path), 2)
    return frequency, 10 ** (noise_figure_db(input_noise, PORT_RESISTANCE) / 10)


def nf_db_at_centre(frequency, factor):
    nearest = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[nearest] - CENTRE) > 1e-6 * CENTRE:
        raise MeasurementError("the noise run has no point at 60 GHz")
    return float(10 * np.log10(factor[nearest]))


def fit(folder, twotone, corner, noise=True):
    """Parameters from the circuit's runs. Without two-tone runs g3 is 0, and without
    the noise run both noise currents are 0, which leaves the model's S-parameters as they are."""
    network = read_two_port(folder / "circuit.s2p")
    parameters = fit_linear(network.f, network.s)
    figures = {"circuit_s21_db": s21_db(network.f, network.s, CENTRE)}

    parameters["nin"] = parameters["nout"] = 0.0
    if noise:
        frequency, factor = noise_factor_of_run(folder / "circuit_noise.dat")
        parameters["nin"], parameters["nout"] = fit_noise(parameters, frequency, factor)
        figures["circuit_nf_db"] = nf_db_at_centre(frequency, factor)

    parameters["g3"] = 0.0
    if twotone:
        paths = [folder / name for name in twotone]
        figures["circuit_im3_slope"] = im3_slope(paths)
        parameters["g3"] = fit_cubic(parameters, paths)
        figures["circuit_iip3_dbm"] = iip3_dbm(paths)

    write_parameters(folder / "lna60_model.params", parameters, corner)
    return figures


def report(folder, twotone, noise=True):
    circuit = read_two_port(folder / "circuit.s2p")
    model = read_two_port(folder / "model.s2p")
    gain = s21_db(model.f, model.s, CENTRE)
    # The fit is exact at 60 GHz, so the band's edges show how far the model drifts
    band = (circuit.f >= 57e9 - 1) & (circuit.f <= 64e9 + 1)
    if band.sum() < 2:
        raise MeasurementError(f"{folder / 'circuit.s2p'}: too few points from 57 to 64 GHz")
    drift = [abs(s21_db(model.f, model.s, f) - s21_db(circuit.f, circuit.s, f)) for f in circuit.f[band]]
    figures = {
        "s21_db": gain,
        "s21_error_db": abs(gain - s21_db(circuit.f, circuit.s, CENTRE)),
        "s21_band_error_db": max(drift),
    }
    if noise:
        frequency, factor = noise_factor_of_run(folder / "model_noise.dat")
        figures["nf_db"] = nf_db_at_centre(frequency, factor)
    if twotone:
        figures.update(model_intercept([folder / name for name in twotone]))
    return figures


def model_intercept(paths):
    """The model's IIP3, where its own two-tone runs show a low-level cubic.

    A fitted two-port can be unstable in a transient though its AC figures are
    right, and its output then grows without bound. Such runs give no IIP3, and
    the reason goes to stderr, so the iip3 row reads as not measured.
    """
    try:
        im3_slope(paths)
    except MeasurementError as error:
        print(f"model_fit: no model IIP3: {error}", file=sys.stderr)
        return {}
    return {"iip3_dbm": iip3_dbm(paths)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the model to circuit.s2p, circuit_noise.dat and the two-tone runs, and write lna60_model.params")
    fitting.add_argument("--corner", default="unnamed", help="corner named in the parameter file")
    fitting.add_argument("--no-noise", action="store_true", help="no noise run: both noise currents are 0")
    fitting.add_argument("twotone", nargs="*", help="two-tone records of the circuit; none leaves g3 at 0")
    reporting = commands.add_parser("report", help="figures of the model's runs, model.s2p, model_noise.dat and its two-tone runs")
    reporting.add_argument("--no-noise", action="store_true", help="no noise run of the model")
    reporting.add_argument("twotone", nargs="*", help="two-tone records of the model; none gives no IIP3")
    arguments = parser.parse_args()

    if arguments.command == "fit":
        main_guard(lambda: fit(run_folder(), arguments.twotone, arguments.corner, not arguments.no_noise))
    else:
        main_guard(lambda: report(run_folder(), arguments.twotone, not arguments.no_noise))


if __name__ == "__main__":
    main()
