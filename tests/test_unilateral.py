import math

import numpy as np
import pytest

from conftest import figures
from rfmeasure import MeasurementError
from rfmeasure.touchstone import read_two_port
from rfmeasure.twoport import delta_max, k_min, peak_frequency, s11_max_db, s21_band_db, s21_db

# The two files hold the same points, with the worst |S11| and |Delta| at
# opposite ends of each band.
FILES = ["unilateral_amplifier.s2p", "unilateral_amplifier_mirrored.s2p"]


@pytest.mark.parametrize("name", FILES)
def test_unilateral_figures(cases, name):
    network = read_two_port(cases / name)
    frequency, s = network.f, network.s

    assert s21_db(frequency, s, 60e9) == pytest.approx(20 * math.log10(6.0), abs=1e-6)
    assert s11_max_db(frequency, s, 57e9, 64e9) == pytest.approx(20 * math.log10(0.35), abs=1e-6)
    assert math.isinf(k_min(frequency, s, 1e9, 120e9))
    assert delta_max(frequency, s, 1e9, 120e9) == pytest.approx(0.80 * 0.70, rel=1e-9)


@pytest.mark.parametrize("name", FILES)
def test_report_command(cases, report, name):
    result = report("sparams_report", cases / name, "lna60.s2p")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_db"] == pytest.approx(15.563, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(-9.119, abs=1e-3)
    assert values["delta_max"] == pytest.approx(0.56, abs=1e-6)


def test_missing_and_garbled_files_fail(cases, tmp_path, report):
    with pytest.raises(MeasurementError):
        read_two_port(cases / "garbled.s2p")
    with pytest.raises(MeasurementError):
        read_two_port(tmp_path / "absent.s2p")

    assert report("sparams_report", cases / "garbled.s2p", "lna60.s2p").returncode != 0
    assert report("sparams_report", None, "lna60.s2p").returncode != 0


@pytest.mark.parametrize("low, high", [(5.0, 5.5), (5.5, 5.0)])
def test_band_gain_picks_the_lower_edge_in_either_order(low, high):
    frequency = np.array([1e9, 57e9, 60e9, 64e9, 120e9])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = [2.0, low, 6.0, high, 1.0]
    least, largest = s21_band_db(frequency, s, 57e9, 64e9)
    assert least == pytest.approx(20 * math.log10(min(low, high)), abs=1e-9)
    assert largest == pytest.approx(20 * math.log10(6.0), abs=1e-9)
    assert peak_frequency(frequency, s, 50e9, 70e9) == 60e9


def test_band_gain_between_points_reads_the_edges():
    """A grid that straddles the band edges gives the edges by interpolation."""
    frequency = np.array([56e9, 58e9, 63e9, 65e9])
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 1, 0] = [3.0, 5.0, 5.0, 3.0]
    least, _ = s21_band_db(frequency, s, 57e9, 64e9)
    assert least == pytest.approx(20 * math.log10(4.0), abs=1e-9)


@pytest.mark.parametrize("name", FILES)
def test_report_prints_the_band_gain(cases, report, name):
    result = report("sparams_report", cases / name, "lna60.s2p")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-3)
    assert values["s21_ripple_db"] == pytest.approx(20 * math.log10(6.0 / 5.0), abs=1e-3)
    assert values["s21_peak_ghz"] == pytest.approx(60, abs=1e-6)
