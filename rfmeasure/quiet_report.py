"""Decay of the ringing after the quiet bench's kicks, from quiet.dat in the run folder."""

import argparse

import numpy as np
from scipy.signal import butter, sosfiltfilt

from . import MeasurementError
from .report import main_guard, run_folder
from .wrdata import read_columns, vectors

NODES = ("in", "x", "s", "o")
BAND = (10e9, 500e9)
GRID_STEP = 0.1e-12
WINDOW = 0.5e-9

# A node that moves less than this after the kicks was not kicked
LEAST_RESPONSE = 1e-6

# The decay is capped at 180 dB, since a clean end of the record reads at the solver's
# rounding and would otherwise give an unbounded figure
CEILING = 1e-9


def ringing(time, values):
    """Uniform time grid and the band-passed deviation of each record on it.

    The band starts at 10 GHz so that the ns-scale settling of the bias and base feeds is
    left out, and stops at 500 GHz, above the HBTs' fmax, so that any step-to-step
    ringing of the trapezoidal rule is left out as well.
    """
    grid = np.arange(time[0], time[-1], GRID_STEP)
    sections = butter(4, BAND, btype="bandpass", fs=1 / GRID_STEP, output="sos")

    # Odd extension over a whole nanosecond keeps a slow tail smooth at the record's ends
    pad = min(int(1e-9 / GRID_STEP), len(grid) - 1)
    filtered = []
    for value in values:
        deviation = np.interp(grid, time, value) - value[0]
        filtered.append(sosfiltfilt(sections, deviation, padtype="odd", padlen=pad))
    return grid, filtered


def decay_db(grid, signal, after):
    """Peak in the window after the kicks over the peak in the record's last window, in dB."""
    early = np.max(abs(signal[(grid >= after) & (grid <= after + WINDOW)]))
    late = np.max(abs(signal[grid >= grid[-1] - WINDOW]))
    if early < LEAST_RESPONSE:
        raise MeasurementError(f"no response to the kicks ({early:.3g} V)")
    return 20 * np.log10(early / max(late, CEILING * early))


def ring_frequency(grid, signal, after):
    """Frequency of the largest spectral line from the end of the kicks to the end of the record."""
    part = signal[grid >= after]
    padded = max(len(part), int(round(1 / (GRID_STEP * 50e6))))
    spectrum = abs(np.fft.rfft(part * np.hanning(len(part)), n=padded))
    return np.fft.rfftfreq(padded, GRID_STEP)[np.argmax(spectrum)]


def measure(path, after, stop, max_step):
    time, values = vectors(read_columns(path), len(NODES))

    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    if np.max(steps) > max_step * 1.01:
        raise MeasurementError(f"{path}: a step of {np.max(steps):.3g} s, over {max_step:.3g} s")
    if after + WINDOW > time[-1] - WINDOW:
        raise MeasurementError(f"{path}: windows after the kicks and at the end overlap")

    keep = np.concatenate(([True], steps > 0))
    grid, filtered = ringing(time[keep], [value[keep] for value in values])

    decays = []
    for node, signal in zip(NODES, filtered):
        try:
            decays.append(decay_db(grid, signal, after))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: node {node}: {error}") from None

    worst = int(np.argmin(decays))
    return {
        "decay_db": float(decays[worst]),
        "ring_ghz": float(ring_frequency(grid, filtered[worst], after) / 1e9),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--after", type=float, required=True, help="end of the last kick, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the run, s")
    parser.add_argument("--max-step", type=float, required=True, help="largest time step of the run, s")
    arguments = parser.parse_args()
    main_guard(lambda: measure(run_folder() / "quiet.dat", arguments.after, arguments.stop, arguments.max_step))


if __name__ == "__main__":
    main()
