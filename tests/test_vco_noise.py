# =============================================================================
# test_vco_noise.py  tests of the oscillator noise bench's helpers
# =============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from assay import isf, oscillator


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("vco_noise_bench", "benches/vco_noise.py")


@pytest.fixture(scope="module")
def plot():
    return load("plot_noise_tool", "tools/plot_noise.py")


CORE = """
.subckt vcocore a b vtune vcore vbias vss
XM1 a g1 vss vss sg13_lv_nmos w=160u l=0.3u ng=40
XM2 b g2 vss vss sg13_lv_nmos w=160u l=0.3u ng=40
XCc1 b g1 cap_cmim w=65.8u l=65.8u
XCc2 a g2 cap_cmim w=65.8u l=65.8u
XRg1 g1 vbias vss rppd w=0.5u l=15.2u
XRg2 g2 vbias vss rppd w=0.5u l=15.2u
XMV1 a nvar a vss sg13_lv_nmos w=96u l=0.25u ng=32 rfmode=1
XMV2 b nvar b vss sg13_lv_nmos w=96u l=0.25u ng=32 rfmode=1
XRv nvar vtune vss rppd w=0.5u l=9.6u
XCf1 a vss cap_cmim w=20.25u l=20.25u
XCr vcore vss cap_cmim w=51.6u l=51.6u
Cw_g1 g1 vss 4f
.ends vcocore
"""

# two slices on channel nodes, coupled through MIM and fed from a ladder on the core rail
SLICES = """
.subckt vcocore a b vtune vcore vbias vss
XM1 a g1 vss vss sg13_lv_nmos w=160u l=0.3u ng=40
XM2 b g2 vss vss sg13_lv_nmos w=160u l=0.3u ng=40
XCc1 b g1 cap_cmim w=65.8u l=65.8u
XCc2 a g2 cap_cmim w=65.8u l=65.8u
XRg1 g1 vbias vss rppd w=0.5u l=15.2u
XRg2 g2 vbias vss rppd w=0.5u l=15.2u
XMV1a ch1a vtune ch1a vss sg13_lv_nmos w=24u l=0.25u ng=8 rfmode=1
XMV1b ch1b vtune ch1b vss sg13_lv_nmos w=24u l=0.25u ng=8 rfmode=1
XMV2a ch2a vtune ch2a vss sg13_lv_nmos w=24u l=0.25u ng=8 rfmode=1
XMV2b ch2b vtune ch2b vss sg13_lv_nmos w=24u l=0.25u ng=8 rfmode=1
XCk1a a ch1a cap_cmim w=20u l=20u
XCk1b b ch1b cap_cmim w=20u l=20u
XCk2a a ch2a cap_cmim w=20u l=20u
XCk2b b ch2b cap_cmim w=20u l=20u
XRs1a ch1a tap1 vss rppd w=0.5u l=100u
XRs1b ch1b tap1 vss rppd w=0.5u l=100u
XRs2a ch2a tap2 vss rppd w=0.5u l=100u
XRs2b ch2b tap2 vss rppd w=0.5u l=100u
XRl1 vcore tap1 vss rppd w=0.5u l=50u
XRl2 tap1 tap2 vss rppd w=0.5u l=50u
XRl3 tap2 vss vss rppd w=0.5u l=50u
XCt1 tap1 vss cap_cmim w=30u
+ l=30u
.ends vcocore
"""


# =============================================================================
# netlist
# =============================================================================

def test_core_nodes_of_the_present_core(bench):
    nodes = bench.core_nodes(CORE)
    assert [p["name"] for p in nodes["pair"]] == ["xm1", "xm2"]
    assert nodes["gates"] == ["g1", "g2"]
    assert nodes["controls"] == ["nvar"]
    assert nodes["coupled"] == {"g1": "b", "g2": "a"}
    groups = nodes["groups"]
    assert [groups[n] for n in ("xm1", "xm2")] == ["pair", "pair"]
    assert [groups[n] for n in ("xrg1", "xrg2", "cw_g1")] == ["bias"] * 3
    assert groups["xrv"] == "tune"
    assert [groups[n] for n in ("xcc1", "xmv1", "xcf1", "xcr")] == ["tank"] * 4


def test_core_nodes_of_slices_on_a_ladder(bench):
    nodes = bench.core_nodes(SLICES)
    assert sorted(nodes["controls"]) == ["ch1a", "ch1b", "ch2a", "ch2b"]
    groups = nodes["groups"]
    for name in ("xrs1a", "xrs2b", "xrl1", "xrl2", "xrl3", "xct1"):
        assert groups[name] == "tune", name
    for name in ("xck1a", "xmv2b"):
        assert groups[name] == "tank", name


def test_core_nodes_of_the_four_slice_core(bench):
    nodes = bench.core_nodes((ROOT / "circuits/vcocore.sp").read_text())
    assert len(nodes["varactors"]) == 8
    groups = nodes["groups"]
    feeds = [name for name in groups if re.fullmatch(r"xrv\d[ab]", name)]
    ladder = [name for name in groups if re.fullmatch(r"xr?l\d|xct\d", name)]
    assert len(feeds) == 8 and len(ladder) >= 4
    assert {groups[name] for name in feeds + ladder + ["xrv"]} == {"tune"}
    assert {groups[name] for name in groups if name.startswith(("xmv", "xcv"))} == {"tank"}
    assert {groups[name] for name in ("xrg1", "xrg2")} == {"bias"}


def test_unplaced_element_fails(bench):
    stray = CORE.replace(".ends vcocore", "XRx n1 n2 vss rppd w=0.5u l=1u\n.ends vcocore")
    with pytest.raises(bench.BenchError):
        bench.core_nodes(stray)


def test_missing_pair_or_cell_fails(bench):
    with pytest.raises(bench.BenchError):
        bench.core_nodes(CORE.replace("XM2 b g2", "XM2 g2 b"))
    with pytest.raises(bench.BenchError):
        bench.core_nodes(CORE.replace("vcocore", "vcocell"))


def test_source_of_places_or_fails(bench):
    nodes = bench.core_nodes(CORE)
    assert bench.source_of("n.xcore.xm1.nsg13_lv_nmos", nodes) == ("pair", "core xm1")
    assert bench.source_of("n.xcore.xrg2.nr1", nodes) == ("bias", "core xrg2")
    assert bench.source_of("n.xvbias.xrt3.nr1", nodes) == ("bias", "vcobias")
    # band bits through Xbit0 to Xbit3, cmlbuf loads Xbuf1 and Xbuf2
    assert bench.source_of("n.xbit2.xx1", nodes) == ("tank", "drivers and loads")
    assert bench.source_of("n.xbuf2.xx1", nodes) == ("tank", "drivers and loads")
    assert bench.source_of("rcore", nodes) is None
    assert bench.source_of("rtune", nodes) is None
    for device in ("n.xcore.xq9.nr1", "n.xother.xm1.nsg13_lv_nmos", "rfoo", "n.xbits2.xx1",
                   "n.xbit.xx1"):
        with pytest.raises(bench.BenchError):
            bench.source_of(device, nodes)


def test_pushed_core_steps_one_gate(bench):
    nodes = bench.core_nodes(CORE)
    text = bench.pushed_core(nodes, "xm2", -0.01)
    assert ".subckt vcocore_push a b vtune vcore vbias vss" in text
    assert "XM2 b push_gate vss vss" in text
    assert "XM1 a g1 vss vss" in text
    # the device's gate sits STEP above the gate node
    assert "Vpush push_gate g2 dc -0.01" in text
    with pytest.raises(bench.BenchError):
        bench.pushed_core(nodes, "xmv1", 0.01)


def test_control_pushing_signs(bench):
    assert bench.control_pushing(bench.core_nodes(CORE), -184e6) == {"nvar": pytest.approx(-184e6)}
    pushing = bench.control_pushing(bench.core_nodes(SLICES), -120e6)
    assert pushing == {node: pytest.approx(30e6) for node in ("ch1a", "ch1b", "ch2a", "ch2b")}


def test_weighted_sum_chain(bench):
    lines, out = bench.weighted_sum("gsum", {"g1": -5e8, "g2": -4e8})
    assert lines == ["Egsum0 gsum0 0 xcore.g1 0 -500000000", "Egsum1 gsum1 gsum0 xcore.g2 0 -400000000"]
    assert out == "gsum1"


def test_read_gm(bench):
    nodes = bench.core_nodes(CORE)
    log = "\n".join("@n.xcore.%s.nsg13_lv_nmos[gm] = %.3e" % (d, g)
                    for g in (0.01, 0.02) for d in ("xm1", "xm2"))
    gm = bench.read_gm(log, nodes, 2)
    assert gm["xm1"] == pytest.approx([0.01, 0.02])
    with pytest.raises(bench.BenchError):
        bench.read_gm(log, nodes, 3)


# =============================================================================
# measures
# =============================================================================

def test_whole_mean_ignores_a_cut_period(bench):
    f0 = 3.9e9
    t = np.arange(0, 9e-9, 2.5e-12)
    swing = np.sin(2 * np.pi * f0 * t)
    v = {"v(a)": 0.4 + 0.4 * swing, "v(b)": 0.4 - 0.4 * swing}
    gate = 0.467 + 0.4 * np.cos(2 * np.pi * f0 * t)
    assert bench.whole_mean(t, v, gate) == pytest.approx(0.467, abs=2e-5)
    assert abs(oscillator.mean(t, gate, bench.SETTLE) - 0.467) > 1e-3
    with pytest.raises(bench.BenchError):
        bench.whole_mean(t, v, gate, start=8.9e-9)


def rates(bench, tank_white=1.0, bias_white=0.0, pair_flicker=1e5, threshold=0.0):
    f = bench.OFFSETS
    return ({("tank", "coil", "tank nodes"): [tank_white * f ** 0, 0 * f],
             ("pair", "core xm1", "tank nodes"): [0 * f, pair_flicker / f],
             ("bias", "vcobias", "gates"): [bias_white * f ** 0, 0 * f]}, threshold / f)


def test_corner_against_tank_and_pair_alone(bench):
    # the rates are densities of the phase's rate, so the corner is flicker over white
    quiet = bench.figures(bench.totals(*rates(bench), "drain"))
    noisy = bench.figures(bench.totals(*rates(bench, bias_white=100.0), "drain"))
    assert quiet["corner"] == pytest.approx(1e5, rel=1e-6)
    assert noisy["corner"] == pytest.approx(1e5, rel=1e-6)
    assert noisy["shares"]["bias"] == pytest.approx(100 * 100 / (101 + 0.1), rel=1e-6)
    doubled = bench.figures(bench.totals(*rates(bench, pair_flicker=2e5), "drain"))
    assert doubled["corner"] == pytest.approx(2e5, rel=1e-6)


def test_threshold_count_replaces_drain_flicker(bench):
    entries, threshold = rates(bench, pair_flicker=1e5, threshold=4e5)
    drain = bench.figures(bench.totals(entries, threshold, "drain"))
    by_threshold = bench.figures(bench.totals(entries, threshold, "threshold"))
    assert drain["corner"] == pytest.approx(1e5, rel=1e-6)
    assert by_threshold["corner"] == pytest.approx(4e5, rel=1e-6)
    assert by_threshold["pn"] > drain["pn"]
    # the other way round the drain count is the worse
    entries, threshold = rates(bench, pair_flicker=4e5, threshold=1e5)
    assert (bench.figures(bench.totals(entries, threshold, "drain"))["pn"]
            > bench.figures(bench.totals(entries, threshold, "threshold"))["pn"])
    with pytest.raises(ValueError):
        bench.totals(entries, threshold, "both")
    with pytest.raises(ValueError):
        bench.totals({("other", "x", "gates"): [0 * threshold, 0 * threshold]}, threshold, "drain")


# =============================================================================
# table and plot
# =============================================================================

def test_table_reads_back_in_the_plot(bench, plot, tmp_path):
    entries, threshold = rates(bench, bias_white=3.0, pair_flicker=1e5, threshold=4e5)
    entries[("tank", "drivers, loads", "tank nodes")] = [0 * threshold, 0 * threshold]
    result = {"rates": {k: tuple(v) for k, v in entries.items()}, "threshold": threshold}
    path = tmp_path / "phase_noise.csv"
    path.write_text(bench.table({0: result}))
    offset, rows = plot.read(path, 0)
    assert offset == pytest.approx(bench.OFFSETS)
    lines = plot.curves(rows)
    assert lines["pair, threshold"] == pytest.approx(4e5 / offset)
    assert lines["pair, drain current"] == pytest.approx(1e5 / offset)
    assert lines["total"] == pytest.approx(1.0 + 3.0 + 4e5 / offset)
    with pytest.raises(ValueError):
        plot.read(path, 15)


def test_plot_rejects_garbled_table(plot, tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("band,source,offset_hz,white,flicker\n0,coil,1e3,1,0\n")
    with pytest.raises(ValueError):
        plot.read(path, 0)
    path.write_text("band,group,source,path,offset_hz,white,flicker\n0,tank,coil,tank nodes,1e3,1,0\n")
    with pytest.raises(ValueError):
        plot.read(path, 0)


# =============================================================================
# decks
# =============================================================================

@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"header": header, "netlist": netlist}


def test_held_deck_adds_each_gate_to_its_tank_node(bench, corner):
    nodes = bench.core_nodes(CORE)
    points = [{"a": 0.3, "b": 0.5, "g1": 0.6, "g2": 0.3}]
    deck = bench.held(corner, 0, 0.575, nodes, points, "h", {"g1": 0.9, "g2": 0.8})
    lines = deck.splitlines()
    assert "Ha0 sa0 0 Va 1" in lines and "Ha1 sa sa0 Vg1 0.8" in lines
    assert "Hb0 sb0 0 Vb 1" in lines and "Hb1 sb sb0 Vg0 0.9" in lines
    assert "alter Vg0 dc=0.600000" in lines and "alter Vg1 dc=0.300000" in lines
    assert "print @n.xcore.xm2.nsg13_lv_nmos[gm]" in lines


def test_slow_deck_weights_by_pushing(bench, corner):
    nodes = bench.core_nodes(CORE)
    deck, outputs = bench.slow(corner, 0, 0.575, nodes, {"g1": -5e8, "g2": -4e8}, {"nvar": -1.8e8}, "s")
    assert outputs == [("v(gsum1)", "gates"), ("v(tsum0)", "tuning")]
    assert "Etsum0 tsum0 0 xcore.nvar 0 -180000000" in deck.splitlines()
    deck, outputs = bench.slow(corner, 0, 0.575, nodes, {}, {"nvar": 0.0}, "s")
    assert outputs == []


def test_circuit_swaps_in_the_pushed_core(bench, corner):
    nodes = bench.core_nodes(CORE)
    plain = bench.circuit(corner, 3, 0.575)
    assert "Xcore a b vtune vcore vbias 0 vcocore\n" in plain
    pushed = bench.circuit(corner, 3, 0.575, bench.pushed_core(nodes, "xm1", 0.01))
    assert "Xcore a b vtune vcore vbias 0 vcocore_push\n" in pushed
    assert pushed.count(".subckt vcocore_push") == 1
