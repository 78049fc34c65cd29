# =============================================================================
# test_gate_sweep.py  figures, table and netlist edits of the gate sweep
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import gate_sweep as sweep

NETLIST = """* cells
.subckt vcocore a b vtune vcore vbias vss
XM1 a g1 vss vss sg13_lv_nmos w=60u l=0.3u ng=16
XM2 b g2 vss vss sg13_lv_nmos w=60u l=0.3u ng=16
XRg1 g1 vbias vss rppd w=1u l=4.35u
.ends vcocore
.subckt vcobias vbias vcore vdd vss
XMo nd nd vcore vss sg13_lv_nmos w=120u l=5u ng=12
.ends vcobias
"""


# =============================================================================
# pushing
# =============================================================================

def test_pushing_known_slope():
    assert sweep.pushing(3.901e9, 3.899e9, 0.010) == pytest.approx(-100.0)


def test_pushing_sign_follows_order():
    assert sweep.pushing(3.899e9, 3.901e9, 0.010) == pytest.approx(100.0)


def test_pushing_step_is_half_the_span():
    assert sweep.pushing(0.0, 2e6, 0.005) == pytest.approx(200.0)


@pytest.mark.parametrize("low, high, step", [(1e9, 1e9, 0.0), (float("nan"), 1e9, 0.01),
                                             (1e9, float("inf"), 0.01)])
def test_pushing_rejects_bad_input(low, high, step):
    with pytest.raises(sweep.SweepError):
        sweep.pushing(low, high, step)


# =============================================================================
# start-up time
# =============================================================================

def growth(start=10e-9, tau=3e-9, final=0.8):
    t = np.linspace(0, 100e-9, 20001)
    swing = np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, swing, start + tau * math.log(10)


def test_startup_time_at_ninety_percent():
    t, swing, expected = growth()
    assert sweep.startup_time(t, swing) == pytest.approx(expected, abs=20e-12)


def test_startup_time_scales_with_growth():
    t, swing, expected = growth(tau=6e-9)
    assert sweep.startup_time(t, swing) == pytest.approx(expected, abs=20e-12)


def test_startup_time_reads_final_from_the_window():
    t, swing, _ = growth(final=0.8)
    swing = swing.copy()
    swing[t < 5e-9] = 0.79        # early transient below the final peak
    assert sweep.startup_time(t, swing) == pytest.approx(0.0)
    swing[t < 5e-9] = 0.3
    assert sweep.startup_time(t, swing) > 10e-9


def test_startup_time_never_started():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(sweep.SweepError):
        sweep.startup_time(t, 1e-3 * np.sin(2 * np.pi * 3.5e9 * t))


@pytest.mark.parametrize("cut", ["short", "nan", "shape"])
def test_startup_time_rejects_garbled_trace(cut):
    t, swing, _ = growth()
    if cut == "short":
        t, swing = t[t < 90e-9], swing[t < 90e-9]
    elif cut == "nan":
        swing = swing.copy()
        swing[100] = float("nan")
    else:
        swing = swing[:-1]
    with pytest.raises(sweep.SweepError):
        sweep.startup_time(t, swing)


# =============================================================================
# gate peak
# =============================================================================

def gate_run(first, second):
    t = np.linspace(0, 10e-9, 1001)
    g1 = 0.75 + first * np.sin(2 * np.pi * 1e9 * t)
    g2 = 0.75 - second * np.sin(2 * np.pi * 1e9 * t)
    g1[t < 2e-9] = 1.5                    # outside the window
    return {"time": t, "v(xcore.g1)": g1, "v(xcore.g2)": g2}


@pytest.mark.parametrize("first, second", [(0.4, 0.5), (0.5, 0.4)])
def test_gate_peak_takes_the_higher_gate(first, second):
    assert sweep.gate_peak(gate_run(first, second), (3e-9, 9e-9)) == pytest.approx(1.25, abs=1e-3)


def test_gate_peak_empty_window():
    with pytest.raises(sweep.SweepError):
        sweep.gate_peak(gate_run(0.4, 0.4), (11e-9, 12e-9))


# =============================================================================
# recommended bias
# =============================================================================

def row(vgate, band, push, peak, start=None):
    return {"corner": "tt", "temp": 27.0, "vgate": vgate, "band": band, "f_ghz": 3.9,
            "bias_push_mhz_v": push, "device_push_mhz_v": push / 2, "drain_peak_v": 0.8,
            "gate_peak_v": peak, "amplitude_v": 0.7, "startup_ns": start,
            "startup_b15_080_ns": None}


@pytest.mark.parametrize("order", [1, -1])
def test_recommend_judges_the_worse_band(order):
    rows = [row(0.70, 0, -300, 1.2), row(0.70, 15, -100, 1.1),
            row(0.75, 0, -150, 1.25), row(0.75, 15, -200, 1.15)][::order]
    best = sweep.recommend(rows, 1.32)
    assert (best["vgate"], best["band"]) == (0.75, 15)


def test_recommend_respects_the_gate_limit():
    rows = [row(0.70, 0, -300, 1.2), row(0.80, 0, -50, 1.35)]
    assert sweep.recommend(rows, 1.32)["vgate"] == 0.70
    assert sweep.recommend(rows, 1.40)["vgate"] == 0.80


def test_recommend_skips_a_bias_that_did_not_start_or_read():
    rows = [row(0.60, 0, -400, 1.0, start=20.0), row(0.65, 0, -100, 1.0, start=float("nan")),
            row(0.70, 0, float("nan"), 1.1)]
    assert sweep.recommend(rows, 1.32)["vgate"] == 0.60


def test_recommend_none_when_every_gate_is_too_high():
    assert sweep.recommend([row(0.8, 0, -10, 1.4)], 1.32) is None


# =============================================================================
# table
# =============================================================================

def test_table_round_trip(tmp_path):
    rows = [row(0.70, 0, -250.5, 1.21, start=12.5), row(0.70, 15, -180.0, 1.1)]
    rows[1]["startup_b15_080_ns"] = float("nan")
    path = tmp_path / "tt_27.csv"
    sweep.write_table(rows, path)
    back = sweep.read_table(path)
    assert [r["band"] for r in back] == [0, 15]
    assert back[0]["bias_push_mhz_v"] == pytest.approx(-250.5)
    assert back[0]["startup_ns"] == pytest.approx(12.5)
    assert back[1]["startup_ns"] is None
    assert math.isnan(back[1]["startup_b15_080_ns"])


def test_table_missing(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "",
    "corner,temp,vgate\ntt,27,0.7\n",
    ",".join(sweep.COLUMNS) + "\n",
    ",".join(sweep.COLUMNS) + "\ntt,27,0.7,0,3.9,-200,-100,0.8,1.2,0.7,\n",
    ",".join(sweep.COLUMNS) + "\ntt,27,0.7,0,3.9,abc,-100,0.8,1.2,0.7,,\n",
    ",".join(sweep.COLUMNS) + "\ntt,27,0.7,0,3.9,,-100,0.8,1.2,0.7,,\n",
])
def test_table_garbled(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_table(path)


# =============================================================================
# netlist edits
# =============================================================================

def test_forced_netlist_replaces_the_bias_alone():
    text = sweep.forced_netlist(NETLIST, 0.725)
    body = text.split(".subckt vcobias")[1].split(".ends")[0]
    assert "Vforce force vss dc 0.725" in body
    assert "XRforce force vbias vss rppd" in body
    assert "XMo" not in body
    assert "XM1 a g1 vss vss" in text


def test_pushed_netlist_puts_the_step_at_one_gate():
    text = sweep.pushed_netlist(NETLIST, -0.01)
    body = text.split(".subckt vcocore")[1].split(".ends")[0]
    assert "XM1 a push_gate vss vss" in body
    assert "Vpush push_gate g1 dc -0.01" in body
    assert "XM2 b g2 vss vss" in body


@pytest.mark.parametrize("edit", [lambda: sweep.forced_netlist(NETLIST.replace("vcobias", "other"), 0.7),
                                  lambda: sweep.pushed_netlist(NETLIST, 0.01, device="XM9"),
                                  lambda: sweep.pushed_netlist("* empty\n", 0.01)])
def test_netlist_edits_fail_without_their_target(edit):
    with pytest.raises(sweep.SweepError):
        edit()


def test_merged_keeps_other_biases(tmp_path):
    path = tmp_path / "tt_27.csv"
    sweep.write_table([row(0.70, 0, -250, 1.2), row(0.80, 0, -150, 1.3)], path)
    rows = sweep.merged(path, [row(0.90, 0, -100, 1.35), row(0.80, 0, -160, 1.31)])
    assert [(r["vgate"], r["bias_push_mhz_v"]) for r in rows] == [(0.70, -250), (0.80, -160),
                                                                 (0.90, -100)]
    assert [r["vgate"] for r in sweep.merged(tmp_path / "none.csv", [row(0.9, 0, -1, 1)])] == [0.9]
