# ============================================================================
# test_elements.py             no plain R, C or L in the blocks
# ============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IP = ROOT / "ip"

# Parasitic estimates stand until the block is drawn. Every other resistor,
# capacitor or inductor must be one of the kit's devices.
WIRE_LOAD_PREFIX = "cw_"
PLATE_COUPLING = {"int2_bank": {"cef", "ce0", "ce1", "ce2", "ce3", "ce4", "ce5"}}


def plain_elements(text):
    """(subcircuit, element) for each R, C or L line of a netlist."""
    found = []
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+$;":
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = None
        elif head[0] in "rcl":
            found.append((subckt, head))
    return found


def is_estimate(subckt, element):
    if element.startswith(WIRE_LOAD_PREFIX):
        return True
    return element in PLATE_COUPLING.get(subckt, set())


def offending(text):
    return [(s, e) for s, e in plain_elements(text) if not is_estimate(s, e)]


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

SAMPLE = """
.subckt delay a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
cd y vss 90f
cw_y y vss 10f
Rload y vss 1k
+ tc1=0
* c_comment y vss 1f
xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends delay
.subckt int2_bank top out
cef top out 474f
.ends int2_bank
lstray a b 1n
"""


def test_sample_finds_plain_elements():
    assert offending(SAMPLE) == [("delay", "cd"), ("delay", "rload"), (None, "lstray")]


def test_plate_coupling_only_in_its_own_block():
    moved = SAMPLE.replace(".subckt int2_bank top out", ".subckt int1_bank top out")
    assert ("int1_bank", "cef") in offending(moved)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def test_blocks_hold_kit_devices_only():
    files = sorted(IP.glob("*.spice"))
    assert files, f"no netlists in {IP}"
    bad = [f"{path.name}: {subckt} {element}"
           for path in files
           for subckt, element in offending(path.read_text())]
    assert not bad, "plain elements in ip/: " + ", ".join(bad)
