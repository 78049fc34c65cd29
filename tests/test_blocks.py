# =============================================================================
# test_blocks.py  netlist reading of the model's block measurements
# =============================================================================

import re
from pathlib import Path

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


# -----------------------------------------------------------------------------
# preset levels
# -----------------------------------------------------------------------------

def preset_log(levels, ohms, codes=None):
    codes = range(len(levels)) if codes is None else codes
    return "\n".join("preset %d %.6f %.6f" % (code, level, level + 10e-6 * ohm)
                     for code, level, ohm in zip(codes, levels, ohms)) + "\n"


def fake_run(monkeypatch, log):
    decks = []

    def run(deck, folder, name="run"):
        decks.append(deck)
        return log
    monkeypatch.setattr(blocks.spice, "run", run)
    return decks


CORNER = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.2}
LEVELS = [0.4 + 0.0234 * code for code in range(16)]
OHMS = [300 + 10 * code for code in range(16)]


def test_preset_points_reads_every_code(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch, preset_log(LEVELS, OHMS))
    found = blocks.preset_points(CORNER, tmp_path)
    assert found["levels"] == pytest.approx(LEVELS)
    assert found["ohms"] == pytest.approx(OHMS, abs=0.2)
    assert found["low"] == pytest.approx((LEVELS[0], 300), abs=0.2)
    assert found["mid"] == pytest.approx((LEVELS[8], 380), abs=0.2)
    assert found["high"] == pytest.approx((LEVELS[15], 450), abs=0.2)

    # one instance with every port of the filter, code bits in order
    instance = [line.split() for line in decks[0].splitlines() if line.startswith("Xf ")]
    declared = re.search(r"^\.subckt\s+filter\s+(.*)$", (blocks.ROOT / "circuits/filter.sp").read_text(),
                         re.MULTILINE).group(1).split()
    assert len(instance) == 1 and len(instance[0]) - 2 == len(declared)
    assert instance[0][3:8] == ["p", "c0", "c1", "c2", "c3"]
    assert "Vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}" in decks[0]


def test_preset_points_missing_code_fails(monkeypatch, tmp_path):
    codes = [code for code in range(16) if code != 7]
    fake_run(monkeypatch, preset_log(LEVELS[:15], OHMS[:15], codes))
    with pytest.raises(blocks.BlockError):
        blocks.preset_points(CORNER, tmp_path)


def test_preset_points_out_of_order_levels_fail(monkeypatch, tmp_path):
    swapped = LEVELS[:]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    fake_run(monkeypatch, preset_log(swapped, OHMS))
    with pytest.raises(blocks.BlockError):
        blocks.preset_points(CORNER, tmp_path)


def test_preset_points_garbled_log_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, preset_log(LEVELS, OHMS).replace("preset 12 ", "preset 12 nan "))
    with pytest.raises(blocks.BlockError):
        blocks.preset_points(CORNER, tmp_path)
    fake_run(monkeypatch, preset_log(LEVELS, [-value for value in OHMS]))
    with pytest.raises(blocks.BlockError):
        blocks.preset_points(CORNER, tmp_path)
