import math

import numpy as np
import pytest

from conftest import figures
from rfmeasure import MeasurementError
from rfmeasure.touchstone import read_two_port
from rfmeasure.twoport import s11_max_db, s22_max_db

# Both files hold |S22| of 0.4 at one band edge by interpolation, 0.3 at most
# on the grid inside the band, 0.7 just outside it and |S11| of 0.1 throughout.
EDGE_FILES = ["output_mismatch_low_edge.s2p", "output_mismatch_high_edge.s2p"]


def shunt_capacitor_reflection(frequency, capacitance=50e-15, z0=50.0):
    """|S22| of 50 ohm in parallel with a capacitor, seen from a 50 ohm port."""
    x = 2 * np.pi * frequency * capacitance * z0
    return x / math.sqrt(4 + x * x)


def test_s22_of_attenuator_with_output_capacitor(run_ngspice, report):
    folder = run_ngspice("pi_attenuator_shunt_c_sp.cir", 6.0)
    network = read_two_port(folder / "attenuator.s2p")
    wanted = 20 * math.log10(shunt_capacitor_reflection(64e9))
    loss = 10 ** (-6.0 / 10)

    assert s22_max_db(network.f, network.s, 57e9, 64e9) == pytest.approx(wanted, abs=1e-3)
    assert s11_max_db(network.f, network.s, 57e9, 64e9) == pytest.approx(wanted + 20 * math.log10(loss), abs=1e-3)

    result = report("sparams_report", folder / "attenuator.s2p", "lna60.s2p")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s22_max_db"] == pytest.approx(wanted, abs=1e-3)


def test_matched_attenuator_has_no_output_reflection(run_ngspice):
    network = read_two_port(run_ngspice("pi_attenuator_sp.cir", 3.0) / "attenuator.s2p")
    assert s22_max_db(network.f, network.s, 57e9, 64e9) < -100


@pytest.mark.parametrize("name", EDGE_FILES)
def test_worst_s22_on_either_band_edge(cases, report, name):
    network = read_two_port(cases / name)
    assert s22_max_db(network.f, network.s, 57e9, 64e9) == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert s11_max_db(network.f, network.s, 57e9, 64e9) == pytest.approx(-20.0, abs=1e-6)

    result = report("sparams_report", cases / name, "lna60.s2p")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s22_max_db"] == pytest.approx(-7.959, abs=1e-3)


def test_empty_band_garbled_and_missing_files_fail(cases, report):
    network = read_two_port(cases / EDGE_FILES[0])
    with pytest.raises(MeasurementError):
        s22_max_db(network.f, network.s, 66e9, 100e9)

    assert report("sparams_report", cases / "garbled.s2p", "lna60.s2p").returncode != 0
    assert report("sparams_report", None, "lna60.s2p").returncode != 0
