import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import figures
from rfmeasure import MeasurementError
from rfmeasure.loop_report import gain_margin, measure, return_ratio
from rfmeasure.wrdata import read_columns, vectors

# element values of tests/cases/loop_toy.cir
GM = 80e-3
RA, CA = 100.0, 30e-15
R1, C1, R2, C2 = 50.0, 50e-15, 100.0, 20e-15


def toy_return_ratio(frequency):
    """gm times the ladder's transfer, over the node admittance at the break."""
    s = 2j * np.pi * np.asarray(frequency)
    output_admittance = 1 / RA + s * CA
    second_leg = R2 + 1 / (s * C2)
    first_node = s * C1 + 1 / second_leg
    ladder_impedance = R1 + 1 / first_node
    transfer = (1 / first_node) / ladder_impedance * (1 / (s * C2)) / second_leg
    return GM * transfer / (output_admittance + 1 / ladder_impedance)


def toy_margin():
    crossing = brentq(lambda frequency: toy_return_ratio(frequency).imag, 100e9, 200e9)
    return -20 * np.log10(abs(toy_return_ratio(crossing))), crossing


def toy_columns(folder):
    frequency, columns = vectors(read_columns(folder / "loop.dat"), 6)
    return frequency, [columns[2 * index] + 1j * columns[2 * index + 1] for index in range(3)]


def test_injection_matches_analytic_return_ratio(run_ngspice):
    frequency, (break_voltage, return_voltage, probe_current) = toy_columns(run_ngspice("loop_toy.cir"))
    measured = return_ratio(break_voltage, return_voltage, probe_current)
    expected = toy_return_ratio(frequency)
    assert np.max(abs(measured - expected) / abs(expected)) < 0.01


def test_gain_margin_of_toy_loop(run_ngspice, report):
    folder = run_ngspice("loop_toy.cir")
    margin, crossing = toy_margin()
    assert 8 < margin < 16

    values = measure(folder / "loop.dat", 1e9, 200e9)
    assert values["gain_margin_db"] == pytest.approx(margin, abs=0.1)
    assert values["gain_margin_ghz"] == pytest.approx(crossing / 1e9, abs=0.5)
    assert values["t_mag_60g"] == pytest.approx(abs(toy_return_ratio(60e9)), rel=0.01)

    result = report("loop_report", folder / "loop.dat", "loop.dat")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_margin_db"] == pytest.approx(margin, abs=0.1)


def test_worst_of_several_crossings():
    frequency = np.linspace(1e9, 200e9, 200)
    # -180 degrees near 62 GHz at |T| 0.5, then again near 140 GHz at |T| 0.25
    phase = np.pi * np.sin(np.pi * (frequency - 1e9) / 200e9) * 1.2
    magnitude = np.where(frequency < 100e9, 0.5, 0.25)
    margin, where = gain_margin(frequency, magnitude * np.exp(-1j * phase))
    assert margin == pytest.approx(-20 * np.log10(0.5), abs=0.01)
    assert where < 100e9


def test_bound_without_a_crossing():
    frequency = np.linspace(1e9, 200e9, 200)

    # phase runs from 0 to -150 degrees, so the most negative real part bounds the margin
    ratio = 0.8 * np.exp(-1j * np.radians(np.linspace(0, 150, 200)))
    margin, where = gain_margin(frequency, ratio)
    assert margin == pytest.approx(-20 * np.log10(0.8 * np.cos(np.radians(30))), abs=1e-6)
    assert where == frequency[-1]

    # never a negative real part, so the largest |T| stands in
    ratio = np.linspace(2.0, 0.5, 200) * np.exp(-1j * np.radians(np.linspace(0, 80, 200)))
    margin, _ = gain_margin(frequency, ratio)
    assert margin == pytest.approx(-20 * np.log10(2.0), abs=1e-6)
    assert np.isfinite(margin)


def test_missing_and_garbled_sweeps_fail(cases, tmp_path, report, run_ngspice):
    assert report("loop_report", None, "loop.dat").returncode != 0
    assert report("loop_report", cases / "loop_garbled.dat", "loop.dat").returncode != 0
    with pytest.raises(MeasurementError):
        measure(cases / "loop_garbled.dat", 1e9, 200e9)

    # a sweep cut short at 120 GHz
    lines = (run_ngspice("loop_toy.cir") / "loop.dat").read_text().splitlines()
    short = tmp_path / "loop.dat"
    short.write_text("\n".join(lines[:121]) + "\n")
    with pytest.raises(MeasurementError):
        measure(short, 1e9, 200e9)
    assert report("loop_report", short, "loop.dat").returncode != 0

    # a zero probe current, as from a deck that never injected
    zero = tmp_path / "zero.dat"
    zero.write_text("\n".join(" ".join(line.split()[:5] + ["0", "0"]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(zero, 1e9, 200e9)
