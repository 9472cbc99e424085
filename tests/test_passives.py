"""The coil and line models: DC resistance of their own, Q rising about as sqrt(f)."""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from rfmeasure.wrdata import read_columns

# winding Q of 15 at 60 GHz, about 20 at 107 GHz, from the skin sections' fit
FREQUENCIES = (10e9, 60e9, 107e9, 120e9, 200e9)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    shutil.copy(CASES / "passives.cir", folder)
    includes = "".join(f".include {ROOT / 'ip' / name}\n" for name in ("winding.spice", "coil.spice", "tline.spice"))
    (folder / "models.inc").write_text(includes)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "passives.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    dc = read_columns(folder / "dc.dat")
    ac = read_columns(folder / "ac.dat")
    frequency = ac[:, 0]
    complex_column = lambda index: ac[:, 3 * index + 1] + 1j * ac[:, 3 * index + 2]
    return dc[0], frequency, complex_column(0), complex_column(1), complex_column(2)


def at(frequency, values, point):
    index = int(np.argmin(np.abs(frequency - point)))
    assert abs(frequency[index] - point) < 1e6, f"no point at {point:g} Hz"
    return values[index]


def quality(impedance):
    return impedance.imag / impedance.real


def line_quality(frequency, transmission):
    """beta / (2 alpha) of the matched line, phase unwrapped from 10 GHz."""
    phase = -np.unwrap(np.angle(transmission))
    attenuation = -np.log(np.abs(transmission))
    return phase / (2 * attenuation)


def test_dc_resistance_is_the_metal(simulated):
    dc, *_ = simulated
    # wrdata repeats the scale before each vector
    assert dc[1] == pytest.approx(0.4, rel=1e-3)
    assert dc[3] == pytest.approx(0.4, rel=1e-3)
    assert dc[5] == pytest.approx(1.5, rel=1e-3)


# winding alone, then the coil with its winding capacitance (self-resonance at 250 GHz)
@pytest.mark.parametrize("part, point, low, high", [
    ("winding", 10e9, 10.0, 20.0),
    ("winding", 60e9, 14.7, 15.3),
    ("winding", 107e9, 19.0, 22.0),
    ("winding", 120e9, 20.0, 23.5),
    ("winding", 200e9, 26.0, 31.0),
    ("coil", 10e9, 10.0, 20.0),
    ("coil", 60e9, 13.5, 15.0),
    ("coil", 107e9, 15.5, 18.0),
    ("coil", 120e9, 15.5, 18.0),
    ("coil", 200e9, 9.0, 13.0),
])
def test_quality(simulated, part, point, low, high):
    _, frequency, coil, winding, _ = simulated
    impedance = winding if part == "winding" else coil
    assert low <= quality(at(frequency, impedance, point)) <= high


def test_winding_inductance_at_60_ghz(simulated):
    _, frequency, _, winding, _ = simulated
    assert at(frequency, winding, 60e9).imag / (2 * np.pi * 60e9) == pytest.approx(400e-12, rel=1e-3)


def test_coil_self_resonance_above_200_ghz(simulated):
    _, frequency, coil, _, _ = simulated
    assert np.all(coil.imag > 0)


def test_quality_rises_with_frequency_unlike_a_resistor_across_the_coil(simulated):
    """A parallel loss resistor gives Q of 15 x 60 GHz / f, 8.4 at 107 GHz."""
    _, frequency, coil, winding, transmission = simulated
    assert quality(at(frequency, winding, 107e9)) > 1.3 * quality(at(frequency, winding, 60e9))
    assert quality(at(frequency, coil, 107e9)) > quality(at(frequency, coil, 60e9))
    line = line_quality(frequency, transmission)
    assert at(frequency, line, 107e9) > 1.3 * at(frequency, line, 60e9)


@pytest.mark.parametrize("point, low, high", [
    (10e9, 5.0, 20.0),
    (60e9, 14.0, 16.5),
    (120e9, 20.0, 26.0),
    (200e9, 26.0, 34.0),
])
def test_line_quality(simulated, point, low, high):
    _, frequency, _, _, transmission = simulated
    assert low <= at(frequency, line_quality(frequency, transmission), point) <= high


def test_line_holds_to_200_ghz(simulated):
    """Electrical length follows frequency to 200 GHz, so the ladder has enough sections."""
    _, frequency, _, _, transmission = simulated
    phase = np.degrees(-np.unwrap(np.angle(transmission)))
    assert at(frequency, phase, 60e9) == pytest.approx(64, abs=1.0)
    assert at(frequency, phase, 200e9) == pytest.approx(64 * 200 / 60, rel=0.03)
    assert np.abs(at(frequency, transmission, 200e9)) > 0.8
