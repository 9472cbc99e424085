import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf
from scipy.integrate import solve_ivp

from conftest import ROOT, figures
from rfmeasure import MeasurementError
from rfmeasure.model_fit import (
    BOLTZMANN, PORT_RESISTANCE, REFERENCE_TEMPERATURE, TONES, admittance_to_s, fit_cubic, fit_linear,
    fit_noise, iip3_dbm, im3_slope, model_admittance, model_intercept, noise_factor, noise_factor_of_run, port_fit,
    write_parameters,
)

KNOWN = {
    "gin": 15e-3, "cin": 60e-15, "lin": 100e-12,
    "gout": 30e-3, "cout": 20e-15, "lout": 400e-12,
    "gm": 0.1, "cm": 0.6e-12, "g3": -8.0,
    "gr": 1e-5, "cr": -0.8e-15,
    "nin": 1e-22, "nout": 1.5e-20,
}
LINEAR = [name for name in KNOWN if name not in ("g3", "nin", "nout")]
SWEEP = np.linspace(50e9, 70e9, 81)
NOISE_SWEEP = np.linspace(50e9, 70e9, 21)


def write_touchstone(path, parameters):
    network = skrf.Network(frequency=skrf.Frequency.from_f(SWEEP, unit="hz"), s=admittance_to_s(model_admittance(parameters, SWEEP)), z0=50)
    network.write_touchstone(str(path.with_suffix("")))
    return path


def write_noise(path, parameters):
    factor = noise_factor(parameters, NOISE_SWEEP, parameters["nin"], parameters["nout"])
    input_noise = np.sqrt(factor * 4 * BOLTZMANN * REFERENCE_TEMPERATURE * PORT_RESISTANCE)
    np.savetxt(path, np.column_stack([NOISE_SWEEP, input_noise, NOISE_SWEEP, 1e-9 * np.ones_like(NOISE_SWEEP)]))
    return path


def two_tone_record(path, parameters, level_dbm, step=0.2e-12, stop=2.4e-9):
    """The model's two-tone response, integrated in the time domain from its own equations."""
    p = parameters
    amplitude = np.sqrt(8 * PORT_RESISTANCE * 1e-3 * 10 ** (level_dbm / 10))
    omega_low, omega_high = 2 * np.pi * np.array(TONES)
    (a, b), (c, d) = np.linalg.inv([[p["cin"], p["cr"]], [p["cm"], p["cout"]]])

    def emf(t):
        return amplitude * (np.sin(omega_low * t) + np.sin(omega_high * t))

    def slope(t, state):
        v_in, v_out, coil_in, coil_out = state
        into_in = (emf(t) - v_in) / PORT_RESISTANCE - p["gin"] * v_in - coil_in - p["gr"] * v_out
        into_out = -v_out / PORT_RESISTANCE - p["gout"] * v_out - coil_out - p["gm"] * v_in + p["g3"] * v_in**3
        return [a * into_in + b * into_out, c * into_in + d * into_out, v_in / p["lin"], v_out / p["lout"]]

    time = np.arange(0, stop + step / 2, step)
    solution = solve_ivp(slope, (0, time[-1]), [0, 0, 0, 0], method="DOP853", t_eval=time,
                         rtol=1e-9, atol=1e-12, first_step=1e-14, max_step=2e-12)
    assert solution.success, solution.message
    np.savetxt(path, np.column_stack([time, emf(time), time, solution.y[1]]))
    return path


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """Two-tone records of KNOWN at -45 and -40 dBm, and of KNOWN with g3 of the other sign."""
    folder = tmp_path_factory.mktemp("records")
    found = {}
    for name, parameters in (("known", KNOWN), ("opposite", dict(KNOWN, g3=-KNOWN["g3"]))):
        found[name] = [two_tone_record(folder / f"{name}_m{level}.dat", parameters, -level) for level in (45, 40)]
    return found


def test_linear_fit_recovers_a_known_two_port(tmp_path):
    network = skrf.Network(str(write_touchstone(tmp_path / "known.s2p", KNOWN)))
    fitted = fit_linear(network.f, network.s)
    for name in LINEAR:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4), name


def test_port_without_coil_is_capped():
    parameters = dict(KNOWN, lout=1.0, cout=50e-15)
    fitted = fit_linear(SWEEP, admittance_to_s(model_admittance(parameters, SWEEP)))
    assert fitted["lout"] == pytest.approx(100e-9)
    # the susceptance at 60 GHz still holds
    omega = 2 * np.pi * 60e9
    assert omega * fitted["cout"] - 1 / (omega * fitted["lout"]) == pytest.approx(omega * 50e-15, rel=1e-6)


def test_port_whose_band_wants_negative_capacitance_gets_none():
    """A port that needs C < 0 is clipped to C = 0, never to a rounding residue under it."""
    omega = 2 * np.pi * SWEEP
    # 120, 123 and 134 pH left -9.2e-30 F before the clip held C at 0
    for inductance in (120e-12, 123e-12, 134e-12, 200e-12):
        admittance = 20e-3 + 1j * (omega * -20e-15 - 1 / (omega * inductance))
        conductance, capacitance, coil = port_fit(SWEEP, admittance)
        assert 0.0 <= capacitance < 1e-24
        # the susceptance at 60 GHz still holds
        omega0 = 2 * np.pi * 60e9
        assert -1 / (omega0 * coil) == pytest.approx(omega0 * -20e-15 - 1 / (omega0 * inductance), rel=1e-9)


def test_noise_fit_recovers_both_currents(tmp_path):
    frequency, factor = noise_factor_of_run(write_noise(tmp_path / "noise.dat", KNOWN))
    input_density, output_density = fit_noise(KNOWN, frequency, factor)
    assert input_density == pytest.approx(KNOWN["nin"], rel=1e-3)
    assert output_density == pytest.approx(KNOWN["nout"], rel=1e-3)


def test_cubic_fit_recovers_g3_from_time_domain_runs(records):
    paths = records["known"]
    assert fit_cubic(KNOWN, paths) == pytest.approx(KNOWN["g3"], rel=1e-2)
    assert im3_slope(paths) == pytest.approx(3, abs=0.02)

    # the sign of g3 turns IM3's phase round and leaves its power
    opposite = records["opposite"]
    assert fit_cubic(KNOWN, opposite) == pytest.approx(-KNOWN["g3"], rel=1e-2)
    assert iip3_dbm(opposite) == pytest.approx(iip3_dbm(paths), abs=0.05)


def fit_command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rfmeasure.model_fit", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def results(tmp_path, records):
    """A run folder with the transistor results the fit reads, here from the model's own equations."""
    folder = tmp_path / "run"
    folder.mkdir()
    write_touchstone(folder / "circuit.s2p", KNOWN)
    write_noise(folder / "circuit_noise.dat", KNOWN)
    for level, path in zip((45, 40), records["known"]):
        shutil.copy(path, folder / f"circuit_twotone_m{level}.dat")
    return folder


def test_fit_command_writes_the_parameters(results):
    done = fit_command(results, "fit", "--corner", "tt", "circuit_twotone_m45.dat", "circuit_twotone_m40.dat")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"circuit_s21_db", "circuit_nf_db", "circuit_iip3_dbm", "circuit_im3_slope"}
    lines = (results / "lna60_model.params").read_text().splitlines()
    assert lines[0] == "* lna60_model fitted at tt by rfmeasure.model_fit"
    written = dict(line[2:].split(";")[0].strip().split("=") for line in lines if line.startswith("+"))
    assert set(written) == set(KNOWN)
    for name, value in KNOWN.items():
        assert float(written[name]) == pytest.approx(value, rel=1e-2), name


def written_parameters(folder):
    lines = (folder / "lna60_model.params").read_text().splitlines()
    return {name: float(value) for name, value in (line[2:].split(";")[0].strip().split("=") for line in lines if line.startswith("+"))}


def test_fit_without_two_tones_leaves_g3_at_zero(results):
    done = fit_command(results, "fit", "--corner", "ss_hot")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"circuit_s21_db", "circuit_nf_db"}
    written = written_parameters(results)
    assert written["g3"] == 0
    assert written["nout"] == pytest.approx(KNOWN["nout"], rel=1e-2)


def test_gain_fit_needs_no_noise_run(results):
    (results / "circuit_noise.dat").unlink()
    done = fit_command(results, "fit", "--no-noise")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"circuit_s21_db"}
    written = written_parameters(results)
    assert written["nin"] == written["nout"] == written["g3"] == 0
    for name in LINEAR:
        assert written[name] == pytest.approx(KNOWN[name], rel=1e-2), name


@pytest.mark.parametrize("missing", ["circuit.s2p", "circuit_noise.dat", "circuit_twotone_m40.dat"])
def test_missing_result_fails(results, missing):
    (results / missing).unlink()
    done = fit_command(results, "fit", "circuit_twotone_m45.dat", "circuit_twotone_m40.dat")
    assert done.returncode == 1
    assert f"{missing}: no such file" in done.stderr
    assert not (results / "lna60_model.params").exists()


@pytest.mark.parametrize("garbled, case", [
    ("circuit.s2p", "garbled.s2p"),
    ("circuit_noise.dat", "garbled_noise.dat"),
    ("circuit_twotone_m40.dat", "model_twotone_garbled.dat"),
])
def test_garbled_result_fails(results, cases, garbled, case):
    shutil.copy(cases / case, results / garbled)
    done = fit_command(results, "fit", "circuit_twotone_m45.dat", "circuit_twotone_m40.dat")
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and garbled in done.stderr
    assert not (results / "lna60_model.params").exists()


def test_short_record_and_wrong_slope_fail(results):
    record = np.loadtxt(results / "circuit_twotone_m40.dat")
    np.savetxt(results / "short.dat", record[record[:, 0] < 1.5e-9])
    with pytest.raises(MeasurementError, match="shorter than"):
        fit_cubic(KNOWN, [results / "short.dat"])

    # the same record twice, 5 dB apart at the input and in IM3 alike
    louder = record.copy()
    louder[:, [1, 3]] *= 10 ** (5 / 20)
    np.savetxt(results / "louder.dat", louder)
    with pytest.raises(MeasurementError, match="IM3"):
        im3_slope([results / "circuit_twotone_m40.dat", results / "louder.dat"])


# The model compiled and simulated alone must give back the parameters it was given.

def run_tool(arguments, folder):
    tool = arguments[0]
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, so the model cannot be checked")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower() + done.stderr.lower(), done.stdout + done.stderr
    return done


@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_tool(["openvaf", str(ROOT / "model/lna60_model.va"), "-o", "lna60_model.osdi"], folder)
    write_parameters(folder / "lna60_model.params", KNOWN, "test")
    for name in ("model_va_sparams", "model_va_noise"):
        shutil.copy(ROOT / "benches" / f"{name}.sp", folder)
        run_tool(["ngspice", "-b", f"{name}.sp"], folder)
    deck = (ROOT / "benches/model_va_twotone.sp").read_text()
    for level in (45, 40):
        (folder / f"twotone_m{level}.sp").write_text(deck.replace(".param ptone=-45", f".param ptone=-{level}"))
        run_tool(["ngspice", "-b", f"twotone_m{level}.sp"], folder)
        (folder / "twotone.dat").rename(folder / f"model_twotone_m{level}.dat")
    return folder


def test_compiled_model_has_its_parameters(model_runs):
    network = skrf.Network(str(model_runs / "model.s2p"))
    fitted = fit_linear(network.f, network.s)
    for name in LINEAR:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-3, abs=1e-18), name

    frequency, factor = noise_factor_of_run(model_runs / "model_noise.dat")
    input_density, output_density = fit_noise(fitted, frequency, factor)
    assert input_density == pytest.approx(KNOWN["nin"], rel=1e-2)
    assert output_density == pytest.approx(KNOWN["nout"], rel=1e-2)

    paths = [model_runs / f"model_twotone_m{level}.dat" for level in (45, 40)]
    assert fit_cubic(fitted, paths) == pytest.approx(KNOWN["g3"], rel=2e-2)


def test_report_command_on_the_model(model_runs):
    write_touchstone(model_runs / "circuit.s2p", dict(KNOWN, gm=2 * KNOWN["gm"]))
    done = fit_command(model_runs, "report", "model_twotone_m45.dat", "model_twotone_m40.dat")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["s21_db"] == pytest.approx(20 * np.log10(abs(admittance_to_s(model_admittance(KNOWN, [60e9]))[0, 1, 0])), abs=0.01)
    assert values["s21_error_db"] > 1
    assert np.isfinite(values["nf_db"]) and np.isfinite(values["iip3_dbm"])


def test_gain_report_reads_the_s_parameters_alone(model_runs, tmp_path):
    folder = tmp_path / "gain"
    folder.mkdir()
    shutil.copy(model_runs / "model.s2p", folder)
    write_touchstone(folder / "circuit.s2p", KNOWN)
    done = fit_command(folder, "report", "--no-noise")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"s21_db", "s21_error_db", "s21_band_error_db"}
    assert values["s21_error_db"] < 0.01

    (folder / "model.s2p").unlink()
    done = fit_command(folder, "report", "--no-noise")
    assert done.returncode == 1 and "model.s2p: no such file" in done.stderr


def test_diverging_model_run_gives_no_intercept(records, tmp_path, capsys):
    """An output that grows through the record is no low-level cubic, so no IIP3 is printed."""
    assert "iip3_dbm" in model_intercept(records["known"])

    diverging = []
    for path in records["known"]:
        record = np.loadtxt(path)
        record[:, 3] += 1e-3 * np.exp(record[:, 0] / 0.2e-9) * np.sin(2 * np.pi * 107e9 * record[:, 0])
        np.savetxt(tmp_path / path.name, record)
        diverging.append(tmp_path / path.name)
    assert model_intercept(diverging) == {}
    assert "no model IIP3" in capsys.readouterr().err
