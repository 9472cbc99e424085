import re
import subprocess

import pytest

from conftest import CASES, ROOT

WRITER = ROOT / "layout" / "lna60_core_lef.py"


def toy(tmp_path, **options):
    gds = tmp_path / "toy.gds"
    arguments = ["klayout", "-zz", "-rd", f"out={gds}"]
    for key, value in options.items():
        arguments += ["-rd", f"{key}={value}"]
    subprocess.run(arguments + ["-r", str(CASES / "lef_toy.py")], check=True, capture_output=True, timeout=60)
    return gds


def write_lef(tmp_path, gds):
    lef = tmp_path / "toy.lef"
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"lef={lef}", "-r", str(WRITER)],
                            capture_output=True, text=True, timeout=60)
    return result, lef


def test_pins_and_obstructions(tmp_path):
    result, lef = write_lef(tmp_path, toy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    text = lef.read_text()
    assert "SIZE 40.000 BY 20.000 ;" in text
    assert len(re.findall(r"^  PIN ", text, re.M)) == 17
    pin_in = re.search(r"  PIN in\n(.*?)  END in\n", text, re.S).group(1)
    assert "LAYER Metal2 ;" in pin_in and "RECT 20.000 0.000 21.000 1.000 ;" in pin_in
    obstruction = text.split("  OBS\n")[1]
    assert "LAYER Metal1 ;" in obstruction and "RECT 0.000 0.000 40.000 20.000 ;" in obstruction
    # the pins' own metal is a pin, not an obstruction
    assert "LAYER Metal2 ;" not in obstruction


@pytest.mark.parametrize("options, message", [
    ({"drop": "cmp"}, "no pin drawn for cmp"),
    ({"stray": "vcc"}, "'vcc' on Metal2 is no port"),
    ({"bare": "fb"}, "'fb' on Metal2 has no pin shape"),
])
def test_broken_pins_fail(tmp_path, options, message):
    result, lef = write_lef(tmp_path, toy(tmp_path, **options))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not lef.exists()


def test_missing_gds_fails(tmp_path):
    result, lef = write_lef(tmp_path, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert not lef.exists()
