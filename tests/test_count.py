# ============================================================================
# test_count.py                MOSFET count of an expanded netlist
# ============================================================================

import re

import pytest

import cpu
import netlist_count
from netlist_count import CountError

NETLIST = """
* two inverters, one of them twice, and a cap that is no MOSFET
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlvt y a vss vss
+ sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends pair
.subckt top a y vdd vss
x1 a b vdd vss pair
x2 b c vdd vss pair
x3 c y vdd vss inv
.ends top
"""


def test_hierarchy_expands():
    assert netlist_count.mosfets(NETLIST, "inv") == 2
    assert netlist_count.mosfets(NETLIST, "pair") == 5
    assert netlist_count.mosfets(NETLIST, "top") == 12


def test_one_more_instance_counts():
    more = NETLIST.replace("x3 c y vdd vss inv", "x3 c y vdd vss inv\nx4 c y vdd vss inv")
    assert netlist_count.mosfets(more, "top") == 14


def test_undefined_subcircuit_fails():
    with pytest.raises(CountError):
        netlist_count.mosfets(NETLIST.replace("x3 c y vdd vss inv", "x3 c y vdd vss nand"), "top")


def test_unclosed_subcircuit_fails():
    with pytest.raises(CountError):
        netlist_count.mosfets(NETLIST.replace(".ends top", ""), "top")


def test_missing_top_fails():
    with pytest.raises(CountError):
        netlist_count.mosfets(NETLIST, "rudder_sigma")


def test_iteration_count_read_once():
    log = "Total iterations = 1624\nTransient iterations = 1619\n"
    assert [int(n) for n in cpu.ITERATIONS.findall(log)] == [1624]
    assert cpu.ITERATIONS.findall("Total iterations = \n") == []
    assert len(cpu.ITERATIONS.findall(log + log)) == 2
    assert re.compile(cpu.ITERATIONS.pattern)
