# =============================================================================
# test_loop_bench.py  loop bench's run bookkeeping
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


# rusage report
def test_effort_reads_the_last_report():
    figures = loop.effort((CASES / "rusage_steered.log").read_text())
    assert figures["points"] == 250000
    assert figures["rejected"] == 50000
    assert figures["iterations"] == 1000100
    assert figures["load_s"] == pytest.approx(2.25)
    assert figures["analysis_s"] == pytest.approx(2.5)


def test_effort_keeps_iterations_apart_from_the_last_point():
    text = (CASES / "rusage_steered.log").read_text()
    text = text.replace("Transient iterations = 1000100\n", "")
    assert loop.effort(text)["iterations"] == 300100


def test_effort_fails_on_a_missing_or_garbled_report():
    text = (CASES / "rusage_steered.log").read_text()
    with pytest.raises(loop.LoopError):
        loop.effort(text.replace("Rejected timepoints", "Rejected points"))
    with pytest.raises(loop.LoopError):
        loop.effort(text.replace("Transient load time = 2.25", "Transient load time = n/a")
                    .replace("Transient load time = 0.09", "Transient load time = n/a"))
    with pytest.raises(loop.LoopError):
        loop.effort("")


# CPU of a running child
def test_child_cpu_counts_a_busy_child():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                             "while time.process_time() < end: pass\ninput()"],
                            stdin=subprocess.PIPE)
    try:
        idle = loop.child_cpu(busy.pid)
        while loop.child_cpu(busy.pid) < 0.6:
            assert busy.poll() is None
        assert idle < 0.6
        assert loop.child_cpu(busy.pid) < 1.5
    finally:
        busy.communicate(b"\n", timeout=10)


def test_child_cpu_fails_for_no_process():
    with pytest.raises(OSError):
        loop.child_cpu(2 ** 22 + os.getpid() % 1000 + 7)


# truncation limit of the whole deck
def test_truncation_of_one_is_required():
    loop.check_truncation("Reducing trtol to 1 for xspice 'A' devices\n", "cycles")
    with pytest.raises(loop.LoopError):
        loop.check_truncation("Override trtol to 7 for xspice 'A' devices\n", "cycles")
    with pytest.raises(loop.LoopError):
        loop.check_truncation("", "cycles")


def test_truncation_report_of_a_bridged_deck(tmp_path):
    deck = "\n".join(["bridged", "V1 a 0 pulse(0 1 1n 100p 100p 2n 4n)",
                      "abridge [a] [d] bridge",
                      ".model bridge adc_bridge in_low=0.5 in_high=0.5",
                      "R1 a 0 1k", ".tran 1p 5n", ".control", "run", ".endc", ".end", ""])
    loop.check_truncation(loop.spice.run(deck, tmp_path), "bridged")


# oscillator snapshot
FREQ = 3.6e9
VCORE = 0.396
VBIAS = 0.79
OHM = 0.6
TAPS = {"xosc.xcore.tap1": 0.0183, "xosc.xcore.tap2": 0.1443, "xosc.xcore.tap3": 0.2701,
        "vcore": VCORE}
OFFSETS = {node: -0.004 - 0.001 * k for k, node in enumerate(sorted(loop.CHANNELS))}
COIL = {"a": {"ohm": OHM, "paths": [("l.xosc.xcoil.la", 1.0)]},
        "b": {"ohm": OHM, "paths": [("l.xosc.xcoil.lb", -1.0)]}}


def inductive(t):
    """Inductive voltage of each coil half, never zero at once."""
    c = np.cos(2 * np.pi * FREQ * t)
    return {"a": 0.05 * c + 0.02, "b": -0.03 * c + 0.01}


def running_column():
    """Warm-up columns of a steady tank, every biased node off its level."""
    t = np.arange(0, 24e-9, 2e-12)
    phase = 2 * np.pi * FREQ * t
    swing = 0.3 * np.sin(phase)
    drop = inductive(t)
    a, b = VCORE + swing, VCORE - swing
    column = {"time": t, "v(xosc.a)": a, "v(xosc.b)": b,
              "v(div)": np.where((t > 5e-9) & (t < 9e-9) | (t > 21e-9), 1.2, 0.0),
              "i(l.xosc.xcoil.la)": (a - VCORE - drop["a"]) / OHM,
              "i(l.xosc.xcoil.lb)": -(b - VCORE - drop["b"]) / OHM,
              "v(xosc.vbias)": VBIAS - 0.001 + 0 * t,
              "v(xosc.xcore.g1)": VBIAS - 0.03 - 0.4 * np.sin(phase),
              "v(xosc.xcore.g2)": VBIAS - 0.03 + 0.4 * np.sin(phase),
              "v(xosc.xcore.nvar)": 0.55 - 0.002 + 0.01 * np.cos(2 * phase)}
    for tap, level in TAPS.items():
        ripple = 0.002 * np.cos(2 * phase) if tap.startswith("xosc.") else 0.0
        column["v(%s)" % tap] = level + ripple + 0 * t
    for node, (side, tap) in loop.CHANNELS.items():
        sign = 1 if side == "a" else -1
        column["v(%s)" % node] = TAPS[tap] + OFFSETS[node] + sign * 0.25 * np.sin(phase)
    return column


def test_slice_channels_are_biased_nodes():
    assert len(loop.CHANNELS) == 8
    assert sorted(side for side, _ in loop.CHANNELS.values()) == ["a"] * 4 + ["b"] * 4
    assert all(loop.CHANNELS[node][0] == node[-1] for node in loop.CHANNELS)
    assert {tap for _, tap in loop.CHANNELS.values()} == set(TAPS)
    assert loop.CHANNELS["xosc.xcore.c4b"] == ("b", "vcore")
    assert set(loop.CHANNELS) <= set(loop.BIASED)
    assert {"xosc.vbias", "xosc.xcore.g1", "xosc.xcore.g2", loop.VARACTOR} <= set(loop.BIASED)


def test_steady_levels_of_the_gates_and_common_node():
    levels = loop.steady_levels({"xosc.vbias": VBIAS, "xosc.xcore.g1": 0.5,
                                 loop.VARACTOR: 0.3}, 0.55)
    assert set(levels) == set(loop.BIASED) - set(loop.CHANNELS)
    assert levels["xosc.xcore.g1"] == levels["xosc.xcore.g2"] == VBIAS
    assert levels[loop.VARACTOR] == 0.55
    with pytest.raises(loop.LoopError):
        loop.steady_levels({"xosc.xcore.g1": 0.5}, 0.55)


def first_snapshot(column):
    levels = loop.steady_levels({"xosc.vbias": VBIAS}, 0.55)
    return loop.snapshot(column, COIL, 7, 0.55, 1.2, settle=levels)


def test_first_snapshot_settles_the_channels_at_their_taps():
    column = running_column()
    state = first_snapshot(column)
    k = int(np.argmin(np.abs(column["time"] - state.instant)))
    drop = {side: value[k] for side, value in inductive(column["time"]).items()}

    # a channel keeps its coupling capacitor's charge across the restart and
    # loses exactly what its mean was off its tap's
    for node, (side, tap) in loop.CHANNELS.items():
        expected = column["v(%s)" % node][k] - drop[side] - OFFSETS[node]
        assert state.values[node] == pytest.approx(expected, abs=2e-5)
        assert state.means[node] == pytest.approx(TAPS[tap], abs=2e-5)
    assert state.values["xosc.a"] == pytest.approx(column["v(xosc.a)"][k] - drop["a"], abs=1e-9)
    assert state.values["xosc.xcore.g1"] == pytest.approx(
        column["v(xosc.xcore.g1)"][k] + 0.03, abs=2e-5)
    assert state.values[loop.VARACTOR] == pytest.approx(
        column["v(xosc.xcore.nvar)"][k] - 0.5 * (drop["a"] + drop["b"]) + 0.002, abs=2e-5)
    assert state.values["xosc.xcore.tap1"] == column["v(xosc.xcore.tap1)"][k]

    # carried into the whole deck, and corrected with the other biased nodes
    lines = state.synth_ics(0.55, 1.2)
    for node in loop.CHANNELS:
        assert sum(line.startswith(".ic v(xsynth.%s)=" % node) for line in lines) == 1
    assert set(state.corrections) == set(loop.BIASED)


def test_later_snapshot_keeps_the_channel_means():
    column = running_column()
    state = loop.snapshot(column, COIL, 7, 0.55, 1.2)
    k = int(np.argmin(np.abs(column["time"] - state.instant)))
    side_a = next(node for node, (side, _) in loop.CHANNELS.items() if side == "a")
    tap = loop.CHANNELS[side_a][1]
    assert state.means[side_a] == pytest.approx(TAPS[tap] + OFFSETS[side_a], abs=2e-5)
    assert state.values[side_a] == pytest.approx(
        column["v(%s)" % side_a][k] - inductive(column["time"])["a"][k], abs=1e-9)


def test_calibration_aims_each_channel_at_its_tap():
    column = running_column()
    state = first_snapshot(column)
    restart = running_column()
    restart["v(xosc.xcore.tap2)"] = restart["v(xosc.xcore.tap2)"] - 0.003
    missed = state.correct(restart, 0.55)
    for node, (_, tap) in loop.CHANNELS.items():
        shift = -0.003 if tap == "xosc.xcore.tap2" else 0.0
        assert missed[node] == pytest.approx(shift - OFFSETS[node], abs=2e-5)
        assert state.corrections[node] == pytest.approx(missed[node], abs=1e-12)
    assert missed["xosc.xcore.g1"] == pytest.approx(0.03, abs=2e-5)


def test_snapshot_without_a_channel_or_a_tap_fails():
    levels = loop.steady_levels({"xosc.vbias": VBIAS}, 0.55)
    for gone in (sorted(loop.CHANNELS)[-1], "xosc.xcore.tap3"):
        column = running_column()
        del column["v(%s)" % gone]
        with pytest.raises(loop.LoopError):
            loop.snapshot(column, COIL, 7, 0.55, 1.2, settle=levels)
    with pytest.raises(loop.LoopError):
        loop.snapshot(running_column(), COIL, 7, 0.55, 1.2,
                      settle=dict(levels, **{sorted(loop.CHANNELS)[0]: 0.1}))
