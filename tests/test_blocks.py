# =============================================================================
# test_blocks.py  netlist reading of the model's block measurements
# =============================================================================

import re

import pytest

from assay import blocks

NETLIST = """
.subckt filter in vtune preset vdd vss
XR1     in     n1     vss    rppd w=1u l=92.6u
XC1a    n1     vss    cap_cmim w=126.5u l=126.5u
XC1b    n1     vss    cap_cmim w=126.5u
+ l=126.5u
* a comment line
XC2     in     vss    cap_cmim w=35.6u l=35.6u  $ inline note
Cw_in   in     vss    20f
XM1     n1 preset vss vss sg13_lv_nmos w=1u l=0.13u
.ends filter
"""


def test_passives_by_node_pair():
    found = blocks.passives(blocks.subckt(NETLIST, "filter"))
    assert [item[1] for item in blocks.between(found, "cap_cmim", "n1", "vss")] == ["XC1a", "XC1b"]
    assert blocks.between(found, "cap_cmim", "n1", "vss")[1][4] == "w=126.5u l=126.5u"
    assert [item[1] for item in blocks.between(found, "rppd", "n1", "in")] == ["XR1"]
    assert [item[4] for item in blocks.between(found, "c", "in", "vss")] == ["20f"]
    assert not any(item[1] == "XM1" for item in found)


def test_spice_values():
    assert blocks.spice_value("20f") == pytest.approx(20e-15)
    assert blocks.spice_value("1.5p") == pytest.approx(1.5e-12)
    assert blocks.spice_value("2meg") == pytest.approx(2e6)
    assert blocks.spice_value("3") == 3.0
    with pytest.raises(blocks.BlockError):
        blocks.spice_value("twenty")


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.BlockError):
        blocks.subckt(NETLIST, "pump")


def test_pump_deck_wires_every_port_of_the_pump(tmp_path):
    # the corner's netlist holds the kit buffer, so no cell file is added
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    corner = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 1.2}
    deck = blocks.pump_deck(corner, 16, 1, 0)
    instance = [line.split() for line in deck.splitlines() if line.startswith("Xdut")]
    pump = (blocks.ROOT / "circuits/cp.sp").read_text()
    declared = re.search(r"^\.subckt\s+cp\s+(.*)$", pump, re.MULTILINE).group(1).split()
    assert len(instance) == 1 and instance[0][-1] == "cp"
    assert len(instance[0]) - 2 == len(declared)
    assert "Vcode code 0 16" in deck
