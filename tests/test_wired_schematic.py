import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("wired_schematic", ROOT / "benches/wired_schematic.py")
wired = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wired)


def write_core(folder, loads):
    (folder / "block.spice").write_text(".subckt block a b\nxr a mid vss rppd w=1u l=2u\nxr2 mid b vss rppd w=1u l=2u\n.ends block\n")
    (folder / "core.spice").write_text(".include block.spice\n.subckt core a b\nx1 a b block\n.ends core\n")
    (folder / "loads.spice").write_text(loads)
    return folder / "core.spice", folder / "loads.spice"


def test_every_load_lands_in_its_block():
    text = wired.wired_core(ROOT / "ip/lna60_core.spice", ROOT / "ip/wire_loads.spice")
    loads = (ROOT / "ip/wire_loads.spice").read_text()
    assert text.count("cparasitic") == loads.count("cparasitic") > 0
    bias = text[text.index(".subckt bias "):text.index(".ends bias")]
    assert "xwg1 gate1 vss cparasitic c=10f" in bias
    assert ".subckt lna60_core " in text


def test_internal_net_is_loaded(tmp_path):
    core, loads = write_core(tmp_path, ".subckt block_wires a b\nxw mid vss cparasitic c=5f\n.ends\n")
    text = wired.wired_core(core, loads)
    block = text[text.index(".subckt block "):text.index(".ends block")]
    assert "xw mid vss cparasitic c=5f" in block


@pytest.mark.parametrize("loads, message", [
    (".subckt block_wires a b\nxw middle vss cparasitic c=5f\n.ends\n", "middle"),
    (".subckt block_wires a c\nxw mid vss cparasitic c=5f\n.ends\n", "ports"),
    ("* nothing\n", "no block_wires"),
    (".subckt block_wires a b\n.ends\n.subckt other_wires a\n.ends\n", "other_wires"),
])
def test_mistakes_in_the_loads_fail(tmp_path, loads, message):
    core, loads_path = write_core(tmp_path, loads)
    with pytest.raises(wired.WiringError, match=message):
        wired.wired_core(core, loads_path)
