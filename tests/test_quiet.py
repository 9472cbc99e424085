import numpy as np
import pytest

from conftest import figures
from rfmeasure import MeasurementError
from rfmeasure.quiet_report import measure

AFTER, STOP, STEP = 260e-12, 5e-9, 0.2e-12
KICK = 250e-12
ARGUMENTS = ("--after", str(AFTER), "--stop", str(STOP), "--max-step", str(STEP))


def uneven_time(seed=1):
    """Time points with steps from 0.05 to 0.2 ps in a seeded random order, up to 5 ns."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-12, STEP, size=int(STOP / 0.1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < STOP]
    return np.append(time, STOP)


def ring(time, amplitude, frequency, time_constant):
    """A ring from the kick on, dying out with time_constant, or growing when it is negative."""
    since = np.clip(time - KICK, 0, None)
    return np.where(time >= KICK, amplitude * np.exp(-since / time_constant) * np.sin(2 * np.pi * frequency * since), 0.0)


def tail(time, amplitude, time_constant):
    """Slow settling from the kick on, as of a base feed."""
    since = np.clip(time - KICK, 0, None)
    return np.where(time >= KICK, amplitude * (1 - np.exp(-since / time_constant)), 0.0)


def write(path, time, nodes):
    rows = np.column_stack([time, *nodes])
    path.write_text("time v(in) v(x) v(s) v(o)\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def healthy(time):
    """Four nodes at their operating points, each with a well damped ring."""
    return [
        0.9 + ring(time, 2e-3, 60e9, 80e-12),
        1.1 + ring(time, 5e-3, 62e9, 60e-12),
        0.2 + ring(time, 1e-3, 90e9, 40e-12),
        1.2 + ring(time, 1e-2, 58e9, 100e-12),
    ]


def test_damped_ring_passes(tmp_path):
    time = uneven_time()
    values = measure(write(tmp_path / "quiet.dat", time, healthy(time)), AFTER, STOP, STEP)
    assert values["decay_db"] > 40
    assert values["ring_ghz"] > 10


@pytest.mark.parametrize("time_constant", [-2e-9, 1e12])
def test_growing_or_sustained_ring_fails(tmp_path, time_constant):
    time = uneven_time()
    nodes = healthy(time)

    # a weak mode, 34 dB under the kick's ring at x
    nodes[1] += ring(time, 1e-4, 97e9, time_constant)
    values = measure(write(tmp_path / "quiet.dat", time, nodes), AFTER, STOP, STEP)
    assert values["decay_db"] < 40
    assert values["ring_ghz"] == pytest.approx(97, abs=0.5)


def test_growing_ring_alone_reads_negative(tmp_path):
    time = uneven_time()
    nodes = healthy(time)
    nodes[2] = 0.2 + ring(time, 1e-4, 97e9, -2e-9)
    values = measure(write(tmp_path / "quiet.dat", time, nodes), AFTER, STOP, STEP)
    assert values["decay_db"] < 0


def test_slow_tail_is_not_ringing(tmp_path):
    time = uneven_time()
    nodes = healthy(time)

    # 20 mV settling with a 2 ns time constant is still 1.9 mV from its final value at
    # the end of the record, about the size of the 2 mV ring at in
    nodes[0] += tail(time, 20e-3, 2e-9)
    values = measure(write(tmp_path / "quiet.dat", time, nodes), AFTER, STOP, STEP)
    assert values["decay_db"] > 40


def test_weak_ring_under_a_slow_tail_is_found(tmp_path):
    time = uneven_time()
    nodes = healthy(time)
    nodes[0] += tail(time, 20e-3, 2e-9) + ring(time, 1e-4, 70e9, 1e12)
    values = measure(write(tmp_path / "quiet.dat", time, nodes), AFTER, STOP, STEP)
    assert values["decay_db"] < 40
    assert values["ring_ghz"] == pytest.approx(70, abs=0.5)


def test_report_prints_figures(tmp_path, report):
    time = uneven_time()
    source = write(tmp_path / "healthy.dat", time, healthy(time))
    result = report("quiet_report", source, "quiet.dat", *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["decay_db"] > 40


def test_missing_garbled_or_short_records_fail(tmp_path, report):
    time = uneven_time()
    nodes = healthy(time)

    assert report("quiet_report", None, "quiet.dat", *ARGUMENTS).returncode != 0

    garbled = write(tmp_path / "garbled.dat", time, nodes)
    lines = garbled.read_text().splitlines()
    lines[5000] = lines[5000][:30] + " x"
    garbled.write_text("\n".join(lines) + "\n")
    assert report("quiet_report", garbled, "quiet.dat", *ARGUMENTS).returncode != 0

    short = time < 3e-9
    with pytest.raises(MeasurementError, match="record ends"):
        measure(write(tmp_path / "short.dat", time[short], [node[short] for node in nodes]), AFTER, STOP, STEP)

    coarse = np.arange(len(time)) % 10 == 0
    coarse[-1] = True
    with pytest.raises(MeasurementError, match="step"):
        measure(write(tmp_path / "coarse.dat", time[coarse], [node[coarse] for node in nodes]), AFTER, STOP, STEP)

    # a node the kicks never reached
    nodes[2] = np.full_like(time, 0.2)
    with pytest.raises(MeasurementError, match="node s"):
        measure(write(tmp_path / "still.dat", time, nodes), AFTER, STOP, STEP)


def cut(time, stop):
    return np.append(time[time < stop], stop)


def test_the_bench_record_is_stricter_for_a_slow_mode(tmp_path):
    """A mode decaying with 0.4 ns passes 40 dB on a 5 ns record and fails on the bench's 1.5 ns one."""
    for stop, passes in ((STOP, True), (1.5e-9, False)):
        time = cut(uneven_time(), stop)
        nodes = healthy(time)
        nodes[3] += ring(time, 3e-3, 105e9, 0.4e-9)
        values = measure(write(tmp_path / f"record_{stop:g}.dat", time, nodes), AFTER, stop, STEP)
        assert (values["decay_db"] > 40) == passes, values


def test_windows_that_overlap_fail(tmp_path):
    time = cut(uneven_time(), 1.2e-9)
    with pytest.raises(MeasurementError, match="overlap"):
        measure(write(tmp_path / "overlap.dat", time, healthy(time)), AFTER, 1.2e-9, STEP)
