import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures
from rfmeasure import MeasurementError
from rfmeasure.model_fit import (
    LINEAR, STAGE_TONES, STAGES, WIRED_NETS, admittance_to_s, base_drive, fit_cubic, fit_quadratic, fit_stage,
    net_capacitance, ports_of, printed_values, read_stage_sweep, s_to_admittance, stage_admittance, stage_im3_slope,
    stage_second_order_slope, stage_tone_phasors, worst, write_stage_models, write_wiring,
)

KNOWN = {
    "rb": 9.0, "gpi": 1.0e-4, "cpi": 45e-15, "cbci": 11e-15, "cbcx": 7e-15,
    "gm": 0.073, "tau": 0.19e-12, "go": 1.5e-5, "ccs": 8e-15, "rsub": 40.0,
    "g2": 0.7, "g3": -0.8, "ic": 2.7e-3, "ib": 3.5e-6,
}
SWEEP = np.logspace(9, np.log10(120e9), 42)

KIT_HEADER = """\
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
"""

# the amplifier's operating point at tt, from a model_bias run on the extracted core
TT_BIAS = """\
.param v_ref1=8.3478594159e-01 v_ref2=8.3315548817e-01 v_ref3=8.6465053312e-01
.param v_x=1.1983663245e+00 v_y=1.1991059360e+00 v_o=1.1994324131e+00 v_s=2.9609894094e-02
"""


def run_tool(arguments, folder):
    tool = arguments[0]
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, so the model cannot be checked")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*error", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE), done.stdout + done.stderr
    return done


def fit_command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rfmeasure.model_fit", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def write_sweep(folder, sweeps):
    """The stage runs' S columns as wrdata writes them: Q1 and Q2 as 2-ports in one file, Q3 as a 3-port."""
    def columns(frequency, y):
        s = admittance_to_s(y)
        found = []
        for row in range(s.shape[-1]):
            for column in range(s.shape[-1]):
                found += [frequency, s[:, row, column].real, s[:, row, column].imag]
        return found

    np.savetxt(folder / "stages_sp.dat", np.column_stack(columns(*sweeps["q1"]) + columns(*sweeps["q2"])))
    np.savetxt(folder / "stages_sp_q3.dat", np.column_stack(columns(*sweeps["q3"])))
    return folder / "stages_sp.dat", folder / "stages_sp_q3.dat"


def module_deck(analysis, body):
    return f"""* hbt_stage alone
.include stage_models.param
{body}
.control
pre_osdi hbt_stage.osdi
{analysis}
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("module")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_tool(["openvaf", str(ROOT / "model/hbt_stage.va"), "-o", "hbt_stage.osdi"], folder)
    return folder


def test_synthetic_stage_is_recovered():
    for ports in (2, 3):
        fitted = fit_stage(SWEEP, stage_admittance(KNOWN, SWEEP, ports))
        for name in LINEAR:
            assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4), (ports, name)
        assert fitted["fit_error"] < 1e-6


def test_common_emitter_stage_is_the_three_port_with_its_emitter_grounded():
    assert np.allclose(stage_admittance(KNOWN, SWEEP, 2), stage_admittance(KNOWN, SWEEP, 3)[:, :2, :2])
    with pytest.raises(ValueError):
        stage_admittance(KNOWN, SWEEP, 4)


def test_stage_sweep_round_trips_through_its_files(tmp_path):
    other = dict(KNOWN, rb=15.0, gm=0.047)
    sweeps = {"q1": (SWEEP, stage_admittance(KNOWN, SWEEP)), "q2": (SWEEP, stage_admittance(other, SWEEP)), "q3": (SWEEP, stage_admittance(KNOWN, SWEEP, 3))}
    found = read_stage_sweep(*write_sweep(tmp_path, sweeps))
    for stage in STAGES:
        assert np.allclose(s_to_admittance(found[stage][1]), sweeps[stage][1], rtol=1e-6)


def test_compiled_module_has_its_parameters(compiled):
    """The module simulated alone in ngspice must give back the parameters it was written with."""
    write_stage_models(compiled / "stage_models.param", {stage: KNOWN for stage in STAGES}, "test")
    body = """vport1 b 0 dc 0 ac 1 portnum 1 z0 50
vport2 c 0 dc 0 ac 0 portnum 2 z0 50
vport3 e 0 dc 0 ac 0 portnum 3 z0 50
nq c b e 0 q3_stage
.csparam Rbase=50"""
    vectors = " ".join(f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))
    (compiled / "sweep.sp").write_text(module_deck(f"sp dec 20 1g 120g\nwrdata sweep.dat {vectors}", body))
    run_tool(["ngspice", "-b", "sweep.sp"], compiled)
    frequency, s = ports_of(np.loadtxt(compiled / "sweep.dat"), 3, "sweep.dat")
    y = s_to_admittance(s)
    assert np.allclose(y, stage_admittance(KNOWN, frequency, 3), rtol=1e-6, atol=1e-9)
    fitted = fit_stage(frequency, y)
    for name in LINEAR:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-3), name


def module_two_tone(folder, g3, amplitude, name, g2=KNOWN["g2"]):
    """Two tones at the module's base, collector held, as the stage bench drives the transistors."""
    write_stage_models(folder / "stage_models.param", {stage: dict(KNOWN, g2=g2, g3=g3) for stage in STAGES}, "test")
    low, high = STAGE_TONES
    body = f"""vlow b mid dc 0 sin(0 {amplitude} {low:g})
vhigh mid 0 dc 0 sin(0 {amplitude} {high:g})
vic c 0 0
nq c b 0 0 q1_stage
.option method=trap trtol=1000 reltol=1e-6 vntol=1e-8 abstol=1e-14"""
    analysis = f"tran 0.2p 0.6n 0 0.2p\nlet ic = -i(vic)\nwrdata {name} v(b) ic v(b) ic v(b) ic"
    (folder / f"{name}.sp").write_text(module_deck(analysis, body))
    run_tool(["ngspice", "-b", f"{name}.sp"], folder)
    return folder / name


@pytest.fixture(scope="module")
def tone_records(compiled):
    found = {}
    for g3 in (KNOWN["g3"], -KNOWN["g3"]):
        found[g3] = [stage_tone_phasors(module_two_tone(compiled, g3, level, f"tones_{g3:g}_{level * 1e3:g}.dat"), 3) for level in (2e-3, 4e-3)]
    return found


def test_cubic_fit_recovers_g3_of_both_signs(tone_records):
    for g3, runs in tone_records.items():
        records = [run[0] for run in runs]
        assert fit_cubic(KNOWN, records) == pytest.approx(g3, rel=1e-2)
        assert stage_im3_slope(records) == pytest.approx(3, abs=0.02)


@pytest.fixture(scope="module")
def quadratic_records(compiled):
    found = {}
    for g2 in (KNOWN["g2"], -KNOWN["g2"]):
        found[g2] = [stage_tone_phasors(module_two_tone(compiled, KNOWN["g3"], level, f"square_{g2:g}_{level * 1e3:g}.dat", g2=g2), 3) for level in (2e-3, 4e-3)]
    return found


def test_quadratic_fit_recovers_g2_of_both_signs(quadratic_records):
    for g2, runs in quadratic_records.items():
        records = [run[0] for run in runs]
        assert fit_quadratic(KNOWN, records) == pytest.approx(g2, rel=1e-2)
        assert stage_second_order_slope(records) == pytest.approx(2, abs=0.02)


def test_square_term_leaves_the_cubic_fit_alone(quadratic_records):
    """With the collector held, g2 makes no IM3, so g3 must come back whatever g2 is."""
    for runs in quadratic_records.values():
        assert fit_cubic(KNOWN, [run[0] for run in runs]) == pytest.approx(KNOWN["g3"], rel=1e-2)


def test_stage_without_a_square_term_gives_no_g2(compiled):
    runs = [stage_tone_phasors(module_two_tone(compiled, KNOWN["g3"], level, f"square_0_{level * 1e3:g}.dat", g2=0.0), 3) for level in (2e-3, 4e-3)]
    assert abs(fit_quadratic(KNOWN, [run[0] for run in runs])) < 1e-3 * KNOWN["g2"]


def test_stage_second_order_slope_far_from_two_fails(quadratic_records):
    low, _high = quadratic_records[KNOWN["g2"]]
    frequencies, drive, current = low[0]
    louder = (frequencies, {name: 2 * value for name, value in drive.items()}, {name: 8 * value for name, value in current.items()})
    with pytest.raises(MeasurementError, match="second-order"):
        stage_second_order_slope([low[0], louder])


def test_base_drive_of_a_stage_without_base_resistance_is_the_lag():
    bare = dict(KNOWN, rb=1e-9)
    assert base_drive(bare, 60e9) == pytest.approx(1 / (1 + 2j * np.pi * 60e9 * KNOWN["tau"]), rel=1e-6)


@pytest.fixture(scope="module")
def kit_stages(tmp_path_factory):
    """The stage bench on the kit's npn13G2 at tt, as the model bench runs it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's stage bench cannot run")
    folder = tmp_path_factory.mktemp("kit")
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")
    (folder / "stage_bias.param").write_text(TT_BIAS)
    deck = (ROOT / "benches/model_stages.sp").read_text().splitlines()
    (folder / "model_stages.sp").write_text("\n".join([deck[0], KIT_HEADER.format(pdk=pdk)] + deck[1:]) + "\n")
    done = run_tool(["ngspice", "-b", "model_stages.sp"], folder)
    (folder / "model_stages.log").write_text(done.stdout)
    return folder


def test_kit_stages_round_trip_through_the_module(kit_stages, compiled):
    """Each stage fitted from the kit's devices and simulated as the module must give the kit's Y back."""
    sweeps = read_stage_sweep(kit_stages / "stages_sp.dat", kit_stages / "stages_sp_q3.dat")
    currents = printed_values(kit_stages / "model_stages.log", ("ic_1", "ib_1"))
    assert currents["ic_1"] == pytest.approx(2.72e-3, rel=0.02)
    stages = {}
    for stage in STAGES:
        frequency, s = sweeps[stage]
        stages[stage] = dict(fit_stage(frequency, s_to_admittance(s)), g2=0.0, g3=0.0, ic=1e-3, ib=1e-5)
        assert stages[stage]["fit_error"] < 0.1, stage
    write_stage_models(compiled / "stage_models.param", stages, "tt")

    body = """vport1 b1 0 dc 0 ac 1 portnum 1 z0 50
vport2 c1 0 dc 0 ac 0 portnum 2 z0 50
nq1 c1 b1 0 0 q1_stage
vport3 b2 0 dc 0 ac 0 portnum 3 z0 50
vport4 c2 0 dc 0 ac 0 portnum 4 z0 50
nq2 c2 b2 0 0 q2_stage
vport5 b3 0 dc 0 ac 0 portnum 5 z0 50
vport6 c3 0 dc 0 ac 0 portnum 6 z0 50
vport7 e3 0 dc 0 ac 0 portnum 7 z0 50
nq3 c3 b3 e3 0 q3_stage
.csparam Rbase=50"""
    two_ports = " ".join(f"S_{first + row}_{first + column}" for first in (1, 3) for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    three_port = " ".join(f"S_{row}_{column}" for row in (5, 6, 7) for column in (5, 6, 7))
    analysis = f"sp dec 20 1g 120g\nwrdata module_sp.dat {two_ports}\nwrdata module_sp_q3.dat {three_port}"
    (compiled / "kit_module.sp").write_text(module_deck(analysis, body))
    run_tool(["ngspice", "-b", "kit_module.sp"], compiled)
    module = read_stage_sweep(compiled / "module_sp.dat", compiled / "module_sp_q3.dat")
    for stage in STAGES:
        kit = s_to_admittance(sweeps[stage][1])
        ours = s_to_admittance(module[stage][1])
        scale = np.sqrt(np.mean(np.abs(kit) ** 2, axis=0))
        assert np.max(np.abs(ours - kit) / (np.abs(kit) + 0.1 * scale)) < 0.1, stage


# Extracted wiring

WIRING = """* a small extracted core
.subckt lna60_core vdd vss in fb x y xs s o
X1 x in vss vss npn13g2 nx=1
Cw0 in vss 20f
Cw1 in fb 1.5e-15
Cw2 fb vss 4e-15
Cw3 x vss 14.2e-15
Cw4 y vss 13e-15
Cw5 y s 2e-15
Cw6 xs vss 3e-15
Cw7 s vss 15e-15
Cw8 o vss 4.4e-15
Cw9 xaux_base vss 17e-15
Cw10 xsum_base vss 54e-15
Cw11 vdd vss 100e-15
.ends lna60_core
"""


def test_net_capacitance_sums_every_capacitor_at_a_net(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(WIRING)
    ground, coupling = net_capacitance(path)
    assert set(ground) == set(WIRED_NETS)
    assert ground["in"] == pytest.approx(20e-15)
    assert ground["fb"] == pytest.approx(4e-15)
    assert ground["s"] == pytest.approx(15e-15)
    assert coupling == {("fb", "in"): pytest.approx(1.5e-15), ("s", "y"): pytest.approx(2e-15)}

    write_wiring(tmp_path / "wiring.spice", ground, coupling)
    lines = (tmp_path / "wiring.spice").read_text().splitlines()
    assert lines[1] == ".subckt lna60_wiring in fb x y xs s o base2 base3"
    assert "ccouple_fb_in fb in 1.500000e-15" in lines
    assert "cground_base3 base3 0 5.400000e-14" in lines


@pytest.mark.parametrize("change, message", [
    (("Cw8 o vss 4.4e-15\n", ""), "no capacitance at o"),
    (("Cw3 x vss 14.2e-15", "Cw3 x vss 14.2e-15 m=2"), "is not 'name node node value'"),
    (("Cw3 x vss 14.2e-15", "Cw3 x vss 14.2q"), "is not a number"),
    (("Cw3 x vss 14.2e-15", "Cw3 x vss"), "is not 'name node node value'"),
    ((".subckt lna60_core vdd vss in fb x y xs s o\n", ""), "not an extracted netlist"),
])
def test_missing_net_or_garbled_line_fails(tmp_path, change, message):
    path = tmp_path / "core.spice"
    old, new = change
    assert old in WIRING
    path.write_text(WIRING.replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        net_capacitance(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        net_capacitance(tmp_path / "absent.spice")


# Printed values and records

def test_missing_or_garbled_printed_value_fails(tmp_path):
    log = tmp_path / "model_bias.log"
    log.write_text("ic_q1 = 2.7e-03\nv_x = 1.19\n")
    assert printed_values(log, ("ic_q1", "v_x")) == {"ic_q1": 2.7e-3, "v_x": 1.19}
    with pytest.raises(MeasurementError, match="no value for v_o"):
        printed_values(log, ("ic_q1", "v_o"))
    log.write_text("ic_q1 = 2.7e-0.3\n")
    with pytest.raises(MeasurementError, match="holds no number"):
        printed_values(log, ("ic_q1",))


def test_garbled_stage_sweep_fails(tmp_path, cases):
    sweeps = {"q1": (SWEEP, stage_admittance(KNOWN, SWEEP)), "q2": (SWEEP, stage_admittance(KNOWN, SWEEP)), "q3": (SWEEP, stage_admittance(KNOWN, SWEEP, 3))}
    two_ports, three_port = write_sweep(tmp_path, sweeps)
    table = np.loadtxt(two_ports)
    np.savetxt(tmp_path / "narrow.dat", table[:, :21])
    with pytest.raises(MeasurementError, match="21 columns"):
        read_stage_sweep(tmp_path / "narrow.dat", three_port)
    shifted = table.copy()
    shifted[:, 15] *= 1.1
    np.savetxt(tmp_path / "shifted.dat", shifted)
    with pytest.raises(MeasurementError, match="is not the frequency"):
        read_stage_sweep(tmp_path / "shifted.dat", three_port)
    np.savetxt(tmp_path / "short_q3.dat", np.loadtxt(three_port)[:-1])
    with pytest.raises(MeasurementError, match="frequencies differ"):
        read_stage_sweep(two_ports, tmp_path / "short_q3.dat")
    shutil.copy(cases / "garbled_noise.dat", tmp_path / "garbled.dat")
    with pytest.raises(MeasurementError):
        read_stage_sweep(tmp_path / "garbled.dat", three_port)
    with pytest.raises(MeasurementError, match="no such file"):
        read_stage_sweep(two_ports, tmp_path / "absent.dat")


def test_short_stage_record_fails(tone_records, compiled, tmp_path):
    record = np.loadtxt(compiled / f"tones_{KNOWN['g3']:g}_2.dat")
    np.savetxt(tmp_path / "short.dat", record[record[:, 0] < 0.4e-9])
    with pytest.raises(MeasurementError, match="shorter than"):
        stage_tone_phasors(tmp_path / "short.dat", 3)


def test_stage_slope_far_from_three_fails(tone_records):
    low, _high = tone_records[KNOWN["g3"]]
    frequencies, drive, current = low[0]
    # the same run twice, 6 dB apart at the base and in IM3 alike
    louder = (frequencies, {name: 2 * value for name, value in drive.items()}, {name: 2 * value for name, value in current.items()})
    with pytest.raises(MeasurementError, match="IM3"):
        stage_im3_slope([low[0], louder])


# The worst of a set

@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5], -0.5),
    ([-0.5, 0.2], -0.5),
    ([0.5, -0.2], 0.5),
    ([-0.2, 0.5], 0.5),
    ([0.1, 0.3, 0.2], 0.3),
    ([0.2, 0.3, 0.1], 0.3),
])
def test_worst_is_the_largest_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_or_of_a_nan_fails():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan")])


# The report

def write_two_port(path, y, frequency):
    import skrf
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=admittance_to_s(y), z0=50)
    network.write_touchstone(str(path.with_suffix("")))


def amplifier(gain, frequency):
    """A unilateral two-port of the given S21 in the band, matched at both ports."""
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / 50
    y[:, 1, 0] = -4 / 50 * gain
    return y


@pytest.mark.parametrize("slope", [0.2, -0.2])
def test_band_error_is_the_largest_difference_of_either_sign(tmp_path, slope):
    frequency = np.linspace(50e9, 70e9, 81)
    circuit = np.full(len(frequency), 5.0)
    model = circuit * 10 ** (slope * (frequency - 60e9) / 1e9 / 20)
    write_two_port(tmp_path / "circuit.s2p", amplifier(circuit, frequency), frequency)
    write_two_port(tmp_path / "model.s2p", amplifier(model, frequency), frequency)
    done = fit_command(tmp_path, "report", "--no-noise")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["s21_error_db"] == pytest.approx(0, abs=1e-6)
    assert values["s21_band_error_db"] == pytest.approx(abs(slope) * 4, rel=1e-3)

    (tmp_path / "model.s2p").unlink()
    done = fit_command(tmp_path, "report", "--no-noise")
    assert done.returncode == 1 and "model.s2p: no such file" in done.stderr


def test_model_netlist_holds_the_stages_passives():
    """Every MIM and resistor of the stages, bar the references, is in the model netlist at its size."""
    def sizes(text, kind):
        return sorted(re.findall(rf"\S+ {kind} (w=\S+ l=\S+(?: wfeed=\S+)?)", text))

    stages = "".join((ROOT / f"ip/{name}.spice").read_text() for name in ("main_stage", "aux_stage", "sum_stage"))
    stages = "\n".join(line for line in stages.splitlines() if not line.startswith(("xrref", "xrem")))
    model = (ROOT / "model/lna60_model.spice").read_text()
    assert sizes(model, "cap_rfcmim") == sizes(stages, "cap_rfcmim")
    assert sizes(model, "rppd") == sizes(stages, "rppd")
