# ============================================================================
# test_dac_drive.py            both sides of each DAC element, the same gate
# ============================================================================
# A rising and a falling element pass the same edges in the sum of their two
# sides only if the outp side's gate (from tb) and the outn side's gate (from
# t) are one circuit, and in conversion both sit in the same state. Each
# element's gates are read from ip/dac.spice and compared device by device.

import re
from pathlib import Path

import pytest

DAC = Path(__file__).resolve().parent.parent / "ip" / "dac.spice"
ELEMENTS = 7

# Static nodes of the force decode, low and high in conversion (force_p and
# force_n low): anyf = force_p | force_n, its inverse nof, the inverted
# forces fpb and fnb, and nfo = !(force_n & fpb), pfo = !(force_p & fnb).
LOW = {"VSS", "force_p", "force_n", "anyf"}
HIGH = {"VDD", "nof", "fpb", "fnb", "nfo", "pfo"}


def devices(text):
    """name -> (drain, gate, source, body, model, sizes) of the dac subckt."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and "fet" in words[5]:
            found[words[0]] = (*words[1:6], " ".join(words[6:]))
    return found


def side(found, element, which):
    """Devices of one gate, with its nodes named by their role."""
    prefix = f"x{element}{which}"
    out = f"d{element}" if which == "p" else f"db{element}"
    x = f"tb{element}" if which == "p" else f"t{element}"
    gate = {name[len(prefix):]: dev for name, dev in found.items()
            if name.startswith(prefix) and len(name) == len(prefix) + 2}
    if not gate:
        return None, {}
    a, b = gate["an"][1], gate["bn"][1]
    nodes = {out: "out", out + "m": "m", out + "k": "k"}
    inputs = {**nodes, x: "x", a: "a", b: "b"}
    shaped = {role: (nodes.get(dev[0], dev[0]), inputs.get(dev[1], dev[1]),
                     nodes.get(dev[2], dev[2]), dev[3], *dev[4:])
              for role, dev in gate.items()}
    return shaped, {"a": a, "b": b}


@pytest.fixture(scope="module")
def found():
    return devices(DAC.read_text())


@pytest.mark.parametrize("element", range(ELEMENTS))
def test_both_sides_are_one_gate(found, element):
    p, _ = side(found, element, "p")
    n, _ = side(found, element, "n")
    assert p is not None and n is not None, f"element {element}: a side's gate is missing"
    assert p == n, f"element {element}: the two sides' gates differ"


@pytest.mark.parametrize("element", range(ELEMENTS))
def test_gates_take_tb_on_outp_and_t_on_outn(found, element):
    assert found[f"x{element}pxn"][1] == f"tb{element}"
    assert found[f"x{element}nxn"][1] == f"t{element}"


@pytest.mark.parametrize("element", range(ELEMENTS))
@pytest.mark.parametrize("which", ["p", "n"])
def test_every_gate_passes_its_input_in_conversion(found, element, which):
    _, static = side(found, element, which)
    assert static["a"] in LOW, f"element {element}{which}: a = {static['a']} is not low"
    assert static["b"] in HIGH, f"element {element}{which}: b = {static['b']} is not high"


def test_the_reader_sees_a_differing_gate():
    text = DAC.read_text()
    changed = re.sub(r"^(x3nxp\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+) w=1\.68", r"\1 w=2.0",
                     text, flags=re.M)
    assert changed != text
    found = devices(changed)
    assert side(found, 3, "p")[0] != side(found, 3, "n")[0]
