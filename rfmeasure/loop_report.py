"""Return ratio and gain margin of the main stage's feedback loop, from loop.dat in the run folder."""

import argparse

import numpy as np

from . import MeasurementError
from .report import main_guard, run_folder
from .wrdata import read_columns, vectors


def return_ratio(break_voltage, return_voltage, probe_current):
    """Return ratio T of a loop broken by a series voltage source and a shunt current source.

    The voltage sweep drives break_voltage on the loop's input side of the probe and
    reads return_voltage on its output side. The current sweep pushes a unit current
    into the output side and reads probe_current, the current from the input side
    through the probe. With Tv and Ti the voltage and current ratios of the two
    sweeps, T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook, "Measurement of loop gain in
    feedback systems", double injection), so that the loop closes as 1 / (1 + T).
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -return_voltage / break_voltage
        current_ratio = -(1 + probe_current) / probe_current
        ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("the injections give no finite return ratio")
    return ratio


def phase_crossings(frequency, ratio):
    """(frequency, T) where T crosses the negative real axis, by straight lines between points."""
    crossings = []
    for index in range(len(frequency) - 1):
        low, high = ratio[index].imag, ratio[index + 1].imag
        if low == 0:
            fraction = 0.0
        elif low * high < 0:
            fraction = low / (low - high)
        else:
            continue
        value = ratio[index] + fraction * (ratio[index + 1] - ratio[index])
        if value.real < 0:
            crossings.append((frequency[index] + fraction * (frequency[index + 1] - frequency[index]), value))
    if ratio[-1].imag == 0 and ratio[-1].real < 0:
        crossings.append((frequency[-1], ratio[-1]))
    return crossings


def gain_margin(frequency, ratio):
    """(margin in dB, frequency) of the worst crossing of -180 degrees.

    Without a crossing we return a bound in its place. The margin at any crossing can't be
    less than -20 log10 of the most negative real part of T, nor less than -20 log10 of
    the largest |T| when T never has a negative real part.
    """
    crossings = phase_crossings(frequency, ratio)
    if crossings:
        where, value = max(crossings, key=lambda crossing: abs(crossing[1]))
        return -20 * np.log10(abs(value)), where

    negative = -ratio.real
    if np.any(negative > 0):
        index = int(np.argmax(negative))
        bound = negative[index]
    else:
        index = int(np.argmax(abs(ratio)))
        bound = abs(ratio[index])
    if bound == 0:
        raise MeasurementError("the return ratio is zero over the whole sweep")
    return -20 * np.log10(bound), frequency[index]


def measure(path, start, stop, at=60e9):
    frequency, columns = vectors(read_columns(path), 6)
    break_voltage = columns[0] + 1j * columns[1]
    return_voltage = columns[2] + 1j * columns[3]
    probe_current = columns[4] + 1j * columns[5]

    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not a rising sweep")
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {start:.4g} to {stop:.4g} Hz")

    ratio = return_ratio(break_voltage, return_voltage, probe_current)
    margin, where = gain_margin(frequency, ratio)
    at_value = np.interp(at, frequency, ratio.real) + 1j * np.interp(at, frequency, ratio.imag)
    return {
        "gain_margin_db": float(margin),
        "gain_margin_ghz": float(where / 1e9),
        "t_mag_60g": float(abs(at_value)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, default=1e9, help="lowest frequency the sweep must reach, Hz")
    parser.add_argument("--stop", type=float, default=200e9, help="highest frequency the sweep must reach, Hz")
    arguments = parser.parse_args()
    main_guard(lambda: measure(run_folder() / "loop.dat", arguments.start, arguments.stop))


if __name__ == "__main__":
    main()
