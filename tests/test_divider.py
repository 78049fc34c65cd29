# =============================================================================
# test_divider.py  divider cycle counting
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from assay import divider

F_IN = 4.0e9


def edges_for(counts, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(counts)]) / F_IN


# crossings
def test_crossings_of_a_sine():
    time = np.linspace(0.1e-9, 1.9e-9, 1801)
    voltage = np.sin(2 * np.pi * 1e9 * time)
    rising = divider.crossings(time, voltage, 0.0)
    falling = divider.crossings(time, voltage, 0.0, rising=False)
    assert rising == pytest.approx([1e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_crossings_reject_garbled_time():
    with pytest.raises(ValueError):
        divider.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        divider.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(ValueError):
        divider.crossings([0, 1, 2], [0, 1], 0.5)


# known schedules
def test_counts_follow_the_schedule():
    counts = [28, 29, 30, 28]
    edges = edges_for(counts)
    # each change sits half a cycle ahead of the edge that takes it
    changes = [edges[0] + 14 / F_IN, edges[1] + 14 / F_IN, edges[2] + 14 / F_IN]
    result = divider.check(edges, F_IN, changes, [0, 1, 2, 0], guard=1e-9)
    assert list(result["counts"]) == counts
    assert list(result["expected"]) == [28, 29, 30, 28]
    assert result["misses"] == 0


def test_mapping_of_swallow_to_count():
    assert [divider.modulus(s) for s in (0, 1, 2)] == [28, 29, 30]
    with pytest.raises(ValueError):
        divider.modulus(3)


# misses
def test_miscount_is_detected():
    edges = edges_for([28, 30, 28])
    result = divider.check(edges, F_IN, [edges[0] + 3e-9], [0, 1, 0][:2], guard=1e-9)
    assert result["misses"] == 2


def test_swapped_schedule_is_detected():
    counts = [29, 30]
    edges = edges_for(counts)
    change = [edges[0] + 3e-9]
    assert divider.check(edges, F_IN, change, [1, 2], guard=1e-9)["misses"] == 0
    assert divider.check(edges, F_IN, change, [2, 1], guard=1e-9)["misses"] == 2


def test_fractional_cycle_is_a_miss():
    edges = edges_for([28, 28.5, 28])
    assert divider.check(edges, F_IN, [], [0], guard=1e-9)["misses"] == 1


def test_change_near_an_edge_is_a_miss():
    edges = edges_for([28, 28])
    result = divider.check(edges, F_IN, [edges[1] - 0.2e-9], [0, 0], guard=1e-9)
    assert result["misses"] == 1


# garbled input
@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, np.nan]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        divider.check(edges, F_IN, [], [0], guard=1e-9)


def test_garbled_schedule_fails():
    edges = edges_for([28, 28])
    with pytest.raises(ValueError):
        divider.check(edges, F_IN, [1e-9], [0], guard=1e-9)
    with pytest.raises(ValueError):
        divider.check(edges, F_IN, [], [5], guard=1e-9)
    with pytest.raises(ValueError):
        divider.check(edges, -F_IN, [], [0], guard=1e-9)


# deck support
NETLIST = """* two cells
.subckt inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends inv
.subckt pair in out vdd vss
XR in mid vss rppd w=0.5u l=10u
XC mid vss cap_cmim w=5u l=5u
Cw_hold hold vss 2f
X1 mid hold vdd vss inv
X2 hold out vdd vss inv
.ends pair
"""


def test_inner_nodes_leave_out_ports():
    assert divider.inner_nodes(NETLIST, "pair") == ["hold", "mid"]
    assert divider.inner_nodes(NETLIST, "inv") == []


def test_inner_nodes_of_a_missing_cell_fail():
    with pytest.raises(ValueError):
        divider.inner_nodes(NETLIST, "nand")
    with pytest.raises(ValueError):
        divider.inner_nodes(NETLIST.replace(".ends pair", ""), "pair")


# swallow sources of the bench's steered trial
def bench_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swallow_lists_follow_the_schedule():
    bench = bench_module()
    changes, values, last = bench.schedule_after(1e-9, F_IN)
    lists = bench.pwl_values(changes, values, 1.2)
    for bit, numbers in enumerate(lists):
        numbers = [float(x) for x in numbers.split()]
        times, levels = numbers[0::2], numbers[1::2]
        assert times == sorted(times) and times[0] == 0.0
        # level after each change's 100 ps edge
        for when, value in zip(changes, values[1:]):
            after = levels[times.index(min(t for t in times if t > when + 50e-12))]
            assert after == pytest.approx(((value >> bit) & 1) * 1.2)
    assert last == pytest.approx(1e-9 + sum(divider.modulus(v) for v in values) / F_IN)


# release on the ref edge
STEP = 1e-12


def square(time, rises, width):
    """1.2 V pulses of WIDTH from each of RISES, 10 ps edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level = np.maximum(level, np.interp(time, [rise - 5e-12, rise + 5e-12,
                                                   rise + width - 5e-12, rise + width + 5e-12],
                                            [0.0, 1.2, 1.2, 0.0], left=0.0, right=0.0))
    return level


def release_waves(div_rise, div_fall, release=16.3e-9):
    time = np.arange(0.0, 26e-9, STEP)
    ref = square(time, [0.1e-9, 8.1e-9, 16.1e-9, 24.1e-9], 3e-9)
    # div held high, falls at DIV_FALL and rises again at DIV_RISE
    div = np.where(time < div_fall, 1.2, 0.0) + square(time, [div_rise], 2e-9)
    run = np.where(time < release, 0.0, 1.2)
    return time, ref, div, run


def test_release_error_known_answer():
    time, ref, div, run = release_waves(24.25e-9, 20.0e-9)
    error, edge = divider.release_error(time, ref, div, run, 0.6)
    assert error == pytest.approx(150e-12, abs=2e-12)
    assert edge == pytest.approx(24.1e-9, abs=2e-12)


def test_release_error_early_div_is_negative():
    time, ref, div, run = release_waves(23.85e-9, 20.0e-9)
    error, _ = divider.release_error(time, ref, div, run, 0.6)
    assert error == pytest.approx(-250e-12, abs=2e-12)


def test_release_error_takes_the_rising_edge():
    # a falling div edge 100 ps before the ref edge must not count
    time, ref, div, run = release_waves(24.3e-9, 24.0e-9)
    error, _ = divider.release_error(time, ref, div, run, 0.6)
    assert error == pytest.approx(200e-12, abs=2e-12)


def test_release_off_the_ref_edge_fails():
    time, ref, div, run = release_waves(24.25e-9, 20.0e-9, release=19.0e-9)
    with pytest.raises(ValueError):
        divider.release_error(time, ref, div, run, 0.6)


@pytest.mark.parametrize("missing", ["run", "div", "ref"])
def test_release_with_a_missing_input_fails(missing):
    time, ref, div, run = release_waves(24.25e-9, 20.0e-9)
    flat = np.zeros_like(time)
    waves = {"ref": ref, "div": div, "run": run}
    waves[missing] = flat
    if missing == "div":
        waves["div"] = np.where(time < 20e-9, 1.2, 0.0)
    with pytest.raises(ValueError):
        divider.release_error(time, waves["ref"], waves["div"], waves["run"], 0.6)
    with pytest.raises(ValueError):
        divider.release_error(time[:-1], ref, div, run, 0.6)


def test_worst_keeps_the_sign_in_either_order():
    assert divider.worst([-200e-12, 150e-12]) == pytest.approx(-200e-12)
    assert divider.worst([150e-12, -200e-12]) == pytest.approx(-200e-12)
    assert divider.worst([200e-12, -150e-12]) == pytest.approx(200e-12)
    with pytest.raises(ValueError):
        divider.worst([])


def test_phase_bound():
    # errors over one period of 280 ps, sampled a quarter apart
    errors = [-140e-12, -70e-12, 0.0, 70e-12]
    assert divider.phase_bound(errors, 280e-12) == pytest.approx(210e-12)
    assert divider.phase_bound(errors[::-1], 280e-12) == pytest.approx(210e-12)
    with pytest.raises(ValueError):
        divider.phase_bound([0.0, 300e-12], 280e-12)
    with pytest.raises(ValueError):
        divider.phase_bound([0.0], -280e-12)


def test_release_ics_set_both_flops():
    lines = divider.release_ics("xsynth.xdetect.xpfd", 1.2)
    assert len(lines) == 8
    assert ".ic v(xsynth.xdetect.xpfd.xrel2.net5)=1.2" in lines
    assert ".ic v(xsynth.xdetect.xpfd.xrel1.net2)=0" in lines
    assert ".ic v(xsynth.xdetect.xpfd.xrel1.net6)=0" in lines


def test_release_ics_refuse_garbled_input():
    with pytest.raises(ValueError):
        divider.release_ics("xpfd", float("nan"))
    with pytest.raises(ValueError):
        divider.release_ics("", 1.2)
