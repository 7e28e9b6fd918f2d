"""Tests of the netlist device count"""
import pytest

from gopshare import netlist

CELLS = """* two levels
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
.ends inv
.subckt buf a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
xc b vss cap_cmim w=2u l=2u
.ends buf
"""


def test_nested_count():
    assert netlist.count_mosfets([CELLS], "buf") == 4
    assert netlist.count_mosfets([CELLS], "inv") == 2


def test_top_level_devices_counted():
    deck = "xb in out vdd 0 buf\nxs out g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
    assert netlist.count_mosfets([CELLS, deck], None) == 5


def test_extracted_fingers_count_apart():
    extracted = ".subckt core a b\nX0 a g b vss sg13_lv_nmos w=1u l=0.13u\nX1 a g b vss sg13_lv_nmos w=1u l=0.13u\n.ends core\n"
    assert netlist.count_mosfets([extracted], "core") == 2


def test_missing_top_fails():
    with pytest.raises(ValueError):
        netlist.count_mosfets([CELLS], "modulator")


def test_dangling_continuation_fails():
    with pytest.raises(ValueError):
        netlist.count_mosfets(["+ l=0.13u\n"], None)
