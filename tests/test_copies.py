"""Benches that wire the core themselves must wire it as the design does."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def instances(path):
    """{instance name: (nodes, subcircuit)} of the X lines outside any .subckt and .control."""
    found, inside, control = {}, 0, False
    for line in path.read_text().replace("\n+", " ").split("\n"):
        words = line.split(";")[0].split()
        if not words:
            continue
        first = words[0].lower()
        inside += first == ".subckt"
        inside -= first == ".ends"
        control = first == ".control" or control and first != ".endc"
        if inside == 0 and not control and first.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            found[first] = ([node.lower() for node in plain[:-1]], plain[-1].lower())
    return found


def body(path, name):
    """The X lines inside one .subckt of a file."""
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    assert match, f"{path} has no .subckt {name}"
    found = {}
    for line in match[0].split("\n")[1:-1]:
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0].lower()] = ([node.lower() for node in plain[:-1]], plain[-1].lower())
    return found


def test_selftest_holds_the_core_as_drawn():
    core = body(ROOT / "ip/lna60_core.spice", "lna60_core")
    deck = instances(ROOT / "benches/selftest.sp")
    blocks = {name: value for name, value in deck.items() if value[1] in {cell for _, cell in core.values()}}
    assert blocks == core


@pytest.mark.parametrize("deck, renamed", [
    ("sparams.sp", {"iref": "irefpin"}),
    ("noise.sp", {"iref": "irefpin"}),
    ("model_twotone.sp", {"iref": "irefpin"}),
    ("function.sp", {"iref": "irefpin"}),
    ("quiet.sp", {"iref": "irefpin"}),
    ("loop.sp", {}),
])
def test_deck_wires_core_and_network_as_the_top(deck, renamed):
    top = body(ROOT / "ip/lna60.spice", "lna60")
    found = instances(ROOT / "benches" / deck)
    for name in ("xcore", "xnetwork"):
        assert found[name][1] == top[name][1], f"{deck}: {name} is no {top[name][1]}"
        wanted = [renamed.get(node, node) for node in top[name][0]]
        nodes = found[name][0]
        if deck == "loop.sp" and name == "xnetwork":
            # the loop bench opens the input match with vmatch between match and in,
            # and breaks the feedback with vloop between fbline and fb
            opened = {"match": "in", "fbline": "fb"}
            nodes = [opened.get(node, node) for node in nodes]
        assert nodes == wanted, f"{deck}: {name} is wired {nodes}, the top wires {wanted}"
