import numpy as np
import pytest
import skrf

from conftest import figures
from rfmeasure import MeasurementError
from rfmeasure.touchstone import read_two_port
from rfmeasure.twoport import delta_max, k_min, mu_min, s11_max_db, s21_db
from rfmeasure.wrdata import read_columns, vectors
from rfmeasure.noise import noise_figure_db


def closed_form(loss_db):
    """K and |Delta| of a matched attenuator: S11 = S22 = 0, S21 = S12 = a."""
    a2 = 10 ** (-loss_db / 10)
    return (1 + a2**2) / (2 * a2), a2


def test_sparams_of_simulated_attenuator(run_ngspice, report):
    folder = run_ngspice("pi_attenuator_sp.cir", 6.0)
    network = read_two_port(folder / "attenuator.s2p")
    k, delta = closed_form(6.0)

    assert s21_db(network.f, network.s, 60e9) == pytest.approx(-6.0, abs=1e-3)
    assert s11_max_db(network.f, network.s, 57e9, 64e9) < -100
    assert k_min(network.f, network.s, 1e9, 120e9) == pytest.approx(k, rel=1e-4)
    assert delta_max(network.f, network.s, 1e9, 120e9) == pytest.approx(delta, rel=1e-4)
    # a matched attenuator's mu is 1 / |S21|^2, 3.98 at 6 dB
    assert mu_min(network.f, network.s, 1e9, 120e9) == pytest.approx(1 / delta, rel=1e-4)

    result = report("sparams_report", folder / "attenuator.s2p", "lna60.s2p")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["k_min"] == pytest.approx(k, rel=1e-4)


def test_mu_finds_what_k_alone_misses():
    """Hand-written S-matrices. A matched two-port with S21 = S12 = 1.2 has K of 1.07 but
    |Delta| of 1.44, so it is not unconditionally stable, and mu must read 1 / 1.44.
    A port that reflects more than it receives (|S11| of 1.2) gives mu under zero."""
    frequency = np.array([10e9, 20e9])
    loop = np.array([[[0, 1.2], [1.2, 0]]] * 2, dtype=complex)
    assert k_min(frequency, loop, 1e9, 120e9) > 1
    assert delta_max(frequency, loop, 1e9, 120e9) > 1
    assert mu_min(frequency, loop, 1e9, 120e9) == pytest.approx(1 / 1.44, rel=1e-9)

    reflecting = np.array([[[1.2, 0.1], [2.0, 0]]] * 2, dtype=complex)
    assert mu_min(frequency, reflecting, 1e9, 120e9) == pytest.approx((1 - 1.44) / (0.2 * 1.2 + 0.2), rel=1e-9)


def test_noise_figure_equals_loss(run_ngspice, report):
    for loss_db in (3.0, 10.0):
        folder = run_ngspice("pi_attenuator_noise.cir", loss_db)
        frequency, (input_noise, _) = vectors(read_columns(folder / "noise.dat"), 2)
        assert frequency[0] == pytest.approx(60e9)
        assert noise_figure_db(input_noise[0], 50.0) == pytest.approx(loss_db, abs=0.01)

    result = report("noise_report", folder / "noise.dat", "noise.dat")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(10.0, abs=0.01)


def test_worst_of_two_attenuators_in_both_orders(run_ngspice):
    s3 = read_two_port(run_ngspice("pi_attenuator_sp.cir", 3.0) / "attenuator.s2p").s[0]
    s10 = read_two_port(run_ngspice("pi_attenuator_sp.cir", 10.0) / "attenuator.s2p").s[0]
    k3, delta3 = closed_form(3.0)
    frequency = np.array([10e9, 20e9])

    for order in ([s3, s10], [s10, s3]):
        s = np.array(order)
        assert k_min(frequency, s, 1e9, 120e9) == pytest.approx(k3, rel=1e-4)
        assert delta_max(frequency, s, 1e9, 120e9) == pytest.approx(delta3, rel=1e-4)
        assert mu_min(frequency, s, 1e9, 120e9) == pytest.approx(1 / delta3, rel=1e-4)


def test_missing_and_garbled_inputs_fail(cases, tmp_path, report):
    with pytest.raises(MeasurementError):
        read_two_port(tmp_path / "attenuator.s2p")
    with pytest.raises(MeasurementError):
        read_columns(cases / "garbled_noise.dat")

    assert report("noise_report", None, "noise.dat").returncode != 0
    assert report("noise_report", cases / "garbled_noise.dat", "noise.dat").returncode != 0
