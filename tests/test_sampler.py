# =============================================================================
# test_sampler.py  sampler and PFD measures
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from assay import sampler
from assay.measure import MeasureError

PS = 1e-12
NS = 1e-9


def trace(pulses, stop=20 * NS, edge=20 * PS, step=1 * PS):
    """A 0/1 trace with linear edges, from (start, width) pairs."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start, width in pulses:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += rise - fall
    return t, v


# edge pairing
def test_skews_sign_follows_div():
    ref = np.array([1, 9, 17]) * NS
    div = ref + np.array([3, -2, 0.5]) * PS
    assert np.allclose(sampler.skews(ref, div, 1 * NS) / PS, [3, -2, 0.5])


def test_skews_picks_nearest_div_edge():
    ref = np.array([8]) * NS
    div = np.array([1, 8.004, 15]) * NS
    assert sampler.skews(ref, div, 1 * NS)[0] == pytest.approx(4 * PS)


def test_skews_beyond_window_fails():
    with pytest.raises(MeasureError):
        sampler.skews(np.array([1 * NS]), np.array([3 * NS]), 1 * NS)


def test_skews_without_edges_fails():
    with pytest.raises(MeasureError):
        sampler.skews(np.array([1 * NS]), np.array([]), 1 * NS)


# pulses
def test_pulses_width_and_rise():
    t, v = trace([(1 * NS, 500 * PS), (9 * NS, 300 * PS)])
    rise, width = sampler.pulses(t, v, 0.5, [1 * NS, 9 * NS], 200 * PS)
    assert np.allclose(rise / PS, [1010, 9010], atol=0.01)
    assert np.allclose(width / PS, [500, 300], atol=0.01)


def test_pulses_missing_fails():
    t, v = trace([(1 * NS, 500 * PS)])
    with pytest.raises(MeasureError):
        sampler.pulses(t, v, 0.5, [1 * NS, 9 * NS], 200 * PS)


def test_pulses_never_falling_fails():
    t, v = trace([(1 * NS, 50 * NS)])
    with pytest.raises(MeasureError):
        sampler.pulses(t, v, 0.5, [1 * NS], 200 * PS)


def test_levels_reads_high_and_low():
    t, v = trace([(1 * NS, 2 * NS)])
    assert list(sampler.levels(t, v, 0.5, [0.5 * NS, 2 * NS, 5 * NS])) == [0, 1, 0]


def test_levels_garbled_trace_fails():
    t, v = trace([(1 * NS, 2 * NS)])
    with pytest.raises(MeasureError):
        sampler.levels(t, v[:-5], 0.5, [2 * NS])


def test_levels_outside_trace_fails():
    t, v = trace([(1 * NS, 2 * NS)])
    with pytest.raises(MeasureError):
        sampler.levels(t, v, 0.5, [30 * NS])


# decision point
def test_decision_point_clean_step():
    skew = np.arange(-5, 6) * PS
    bit = (skew < 2.5 * PS).astype(int)
    point, region = sampler.decision_point(skew, bit)
    assert point / PS == pytest.approx(2.5)
    assert region / PS == pytest.approx(-1)


def test_decision_point_ambiguous_region():
    skew = np.array([-3, -1, 0, 1, 3]) * PS
    bit = np.array([1, 0, 1, 0, 0])
    point, region = sampler.decision_point(skew, bit)
    assert point / PS == pytest.approx(-0.5)
    assert region / PS == pytest.approx(1)
    point, region = sampler.decision_point(skew[::-1], bit[::-1])
    assert point / PS == pytest.approx(-0.5)


def test_decision_point_swapped_sign_fails():
    skew = np.arange(-5, 6) * PS
    with pytest.raises(MeasureError):
        sampler.decision_point(skew, (skew > 0).astype(int))


def test_decision_point_without_change_fails():
    skew = np.arange(-5, 6) * PS
    with pytest.raises(MeasureError):
        sampler.decision_point(skew, np.ones(skew.size, dtype=int))


def test_decision_point_garbled_bits_fail():
    with pytest.raises(MeasureError):
        sampler.decision_point(np.array([0, 1]) * PS, np.array([1, 2]))


def test_next_skew_splits_the_bracket():
    skew = np.array([-64, 0, 64]) * PS
    assert sampler.next_skew(skew, [1, 1, 0], 0.5 * PS) / PS == pytest.approx(32)
    assert sampler.next_skew(skew[::-1], [0, 1, 1], 0.5 * PS) / PS == pytest.approx(32)
    assert sampler.next_skew(skew, [1, 0, 0], 0.5 * PS) / PS == pytest.approx(-32)


def test_next_skew_bisects_to_a_known_point():
    skew, bit = [-64 * PS, 64 * PS], [1, 0]
    while True:
        target = sampler.next_skew(skew, bit, 0.6 * PS)
        if target is None:
            break
        skew.append(target)
        bit.append(int(target < 27.3 * PS))
    point, region = sampler.decision_point(np.array(skew), np.array(bit))
    assert len(skew) == 2 + 8
    assert -0.6 * PS <= region < 0
    assert point / PS == pytest.approx(27.3, abs=0.25)


def test_next_skew_steps_outward_both_ways():
    skew = np.array([-2, 2]) * PS
    assert sampler.next_skew(skew, [1, 1], 1 * PS, 0, 16 * PS) / PS == pytest.approx(6)
    assert sampler.next_skew(skew, [0, 0], 1 * PS, 0, 16 * PS) / PS == pytest.approx(-6)


def test_next_skew_beyond_reach_fails():
    skew = np.array([-64, 0, 64]) * PS
    with pytest.raises(MeasureError):
        sampler.next_skew(skew, [1, 1, 1], 0.5 * PS, 0, 64 * PS)
    with pytest.raises(MeasureError):
        sampler.next_skew(skew, [0, 0, 0], 0.5 * PS, 0, 64 * PS)


def test_next_skew_garbled_input_fails():
    with pytest.raises(MeasureError):
        sampler.next_skew(np.array([0, 1]) * PS, [1, 2], 0.5 * PS)
    with pytest.raises(MeasureError):
        sampler.next_skew(np.array([0, np.nan]) * PS, [1, 0], 0.5 * PS)
    with pytest.raises(MeasureError):
        sampler.next_skew(np.array([0, 1]) * PS, [1], 0.5 * PS)
    with pytest.raises(MeasureError):
        sampler.next_skew(np.array([0, 1]) * PS, [0, 1], 0.5 * PS)


# balance point
def test_balance_point_of_a_line():
    skew = np.arange(-20, 21) * PS
    up = 540 * PS + 0.5 * (skew - 2 * PS)
    dn = 540 * PS - 0.5 * (skew - 2 * PS)
    point, slope = sampler.balance_point(skew, up, dn)
    assert point / PS == pytest.approx(2)
    assert slope == pytest.approx(1)


def test_balance_point_span_follows_local_slope():
    skew = np.arange(-20, 21) * PS
    difference = (skew - 1 * PS) + 0.02 * (skew - 1 * PS) ** 2 / PS
    point, _ = sampler.balance_point(skew, difference, np.zeros(skew.size))
    near, _ = sampler.balance_point(skew, difference, np.zeros(skew.size), span=5 * PS)
    assert abs(point / PS - 1) > 1
    assert near / PS == pytest.approx(1, abs=0.1)


def test_balance_point_swapped_outputs_fail():
    skew = np.arange(-5, 6) * PS
    with pytest.raises(MeasureError):
        sampler.balance_point(skew, 500 * PS - skew, 500 * PS + skew)


def test_balance_point_too_few_points_fail():
    with pytest.raises(MeasureError):
        sampler.balance_point(np.array([0, 1]) * PS, [1, 2], [0, 0])


def test_value_at_interpolates_and_bounds():
    x = np.array([1, -1, 0]) * PS
    y = np.array([30, 10, 20])
    assert sampler.value_at(x, y, 0.5 * PS) == pytest.approx(25)
    with pytest.raises(MeasureError):
        sampler.value_at(x, y, 2 * PS)


# output timing
def test_delays_after_latest_start():
    starts = np.array([0, 8, 16]) * NS
    events = np.array([0.6, 8.7, 16.65]) * NS
    assert np.allclose(sampler.delays_after(starts, events) / PS, [600, 700, 650])


def test_delays_before_first_start_fail():
    with pytest.raises(MeasureError):
        sampler.delays_after(np.array([8]) * NS, np.array([1]) * NS)
    with pytest.raises(MeasureError):
        sampler.delays_after(np.array([8]) * NS, np.array([]))


# zero net charge
def test_zero_charge_point_of_a_sink_line():
    skew = np.arange(-40, 41, 10) * PS
    charge = -47e-6 * (skew - 12 * PS)
    zero, slope = sampler.zero_charge_point(skew, charge, -1)
    assert zero / PS == pytest.approx(12, abs=1e-6)
    assert slope == pytest.approx(-47e-6)


def test_zero_charge_point_swapped_polarity_fails():
    skew = np.arange(-40, 41, 10) * PS
    with pytest.raises(MeasureError):
        sampler.zero_charge_point(skew, 47e-6 * skew, -1)


def test_zero_charge_point_garbled_input_fails():
    skew = np.arange(-20, 21, 10) * PS
    charge = -47e-6 * skew
    charge[2] = np.nan
    with pytest.raises(MeasureError):
        sampler.zero_charge_point(skew, charge, -1)
    with pytest.raises(MeasureError):
        sampler.zero_charge_point(skew[:2], charge[:2], -1)


# balance trim
def test_trim_shifts_relative_to_mid_code():
    codes = [16, 0, 31]
    delays = np.array([146, 105, 184]) * PS
    ordered, shifts = sampler.trim_shifts(codes, delays, 16)
    assert list(ordered) == [0, 16, 31]
    assert np.allclose(shifts / PS, [41, 0, -38])


def test_trim_shifts_non_monotonic_fails():
    with pytest.raises(MeasureError):
        sampler.trim_shifts([0, 16, 31], np.array([105, 146, 140]) * PS, 16)
    with pytest.raises(MeasureError):
        sampler.trim_shifts([0, 16, 31], np.array([146, 105, 67]) * PS, 16)


def test_trim_shifts_missing_mid_code_fails():
    with pytest.raises(MeasureError):
        sampler.trim_shifts([0, 31], np.array([105, 184]) * PS, 16)


def test_null_code_cancels_gap_both_signs():
    codes = np.array([0, 16, 31])
    shifts = np.array([40, 0, -30]) * PS
    code, left = sampler.null_code(codes, shifts, 10 * PS)
    assert code == 21 and left / PS == pytest.approx(0)
    code, left = sampler.null_code(codes, shifts, -6 * PS)
    assert code == 14 and left / PS == pytest.approx(-1)


def test_null_code_beyond_reach_gives_end_and_residue():
    codes = np.array([0, 16, 31])
    shifts = np.array([40, 0, -30]) * PS
    code, left = sampler.null_code(codes, shifts, 64 * PS)
    assert code == 31 and left / PS == pytest.approx(34)


def test_trim_reach_takes_the_nearer_end():
    shifts = np.array([40, 0, -30]) * PS
    assert sampler.trim_reach(shifts, 10 * PS) / PS == pytest.approx(20)
    assert sampler.trim_reach(shifts, -6 * PS) / PS == pytest.approx(34)
    assert sampler.trim_reach(shifts, 35 * PS) / PS == pytest.approx(-5)


def test_trim_reach_garbled_fails():
    with pytest.raises(MeasureError):
        sampler.trim_reach(np.array([40 * PS]), 0.0)
    with pytest.raises(MeasureError):
        sampler.trim_reach(np.array([40, -30]) * PS, np.nan)


def test_null_code_garbled_gap_fails():
    with pytest.raises(MeasureError):
        sampler.null_code([0, 31], np.array([-40, 30]) * PS, np.nan)


# the bench's cycle reader and trim sources
ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches/sampler.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def edge_trace(t, pulses, vdd=1.2, edge=20 * PS):
    v = np.zeros_like(t)
    for start, width in pulses:
        v += np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1)
    return vdd * v


def synthetic(skews, bits, stop):
    """Start pulses and the place cycle, then one cycle for each of SKEWS."""
    lead = bench.LEAD + 1
    t = np.arange(0.0, stop, 2 * PS)
    refs = 6 * NS + 8 * NS * np.arange(lead + len(skews)) + 0.9 * NS
    divs = refs + np.concatenate((np.full(lead, 620 * PS), skews))
    ref = edge_trace(t, [(r, 4 * NS) for r in refs])
    div = edge_trace(t, [(d, 3 * NS) for d in divs])
    diva = edge_trace(t, [(d + 175 * PS, 3 * NS) for d in divs])
    up = edge_trace(t, [(r, 530 * PS) for r in refs])
    dn = edge_trace(t, [(d, 540 * PS) for d in divs])
    early = edge_trace(t, [(r + 0.4 * NS, 6 * NS) for r, b in zip(refs[lead:], bits) if b])
    widths = 50 * PS + np.concatenate((np.zeros(lead), skews))
    current = edge_trace(t, list(zip(refs, widths)), vdd=-40e-6)
    return [t, ref, div, early, diva, up, dn, current], refs.size


def test_cycles_reads_known_cycles():
    columns, count = synthetic(np.array([-20, 30]) * PS, [1, 0], 48 * NS)
    read = bench.cycles(columns, count, 0.6)
    assert np.allclose(read["skew"] / PS, [-20, 30], atol=0.05)
    assert list(read["bit"]) == [1, 0]
    assert np.allclose(read["delay"] / PS, [175, 175], atol=0.05)
    assert np.allclose(read["up"] / PS, [530, 530], atol=0.05)
    assert np.allclose(read["dn"] / PS, [540, 540], atol=0.05)
    assert np.allclose(read["charge"] / 1e-15, [-1.2, -3.2], atol=0.01)


def test_cycles_reads_the_last_bit_at_the_stop():
    columns, count = synthetic(np.array([5]) * PS, [1], 33 * NS)
    read = bench.cycles(columns, count, 0.6)
    assert list(read["bit"]) == [1]
    assert np.isnan(read["charge"][0])


def test_cycles_missing_edge_fails():
    columns, count = synthetic(np.array([-20, 30]) * PS, [1, 0], 48 * NS)
    with pytest.raises(MeasureError):
        bench.cycles(columns, count + 1, 0.6)


def test_ref_source_leads_with_both_start_pulses():
    first = bench.FIRST
    points = bench.ref_points([first, first + bench.PERIOD], 1.2, warm=True)
    times, levels = np.array(points[::2]), np.array(points[1::2])
    assert np.all(np.diff(times) >= 0)
    rises = times[:-1][(levels[:-1] == 0) & (levels[1:] == 1.2)]
    assert rises / NS == pytest.approx([0.8, 3.1, 11.1, 19.1])
    assert rises.size == bench.LEAD + 2
    falls = times[:-1][(levels[:-1] == 1.2) & (levels[1:] == 0)]
    assert falls / NS == pytest.approx([1.8, 7.1, 15.1, 23.1])


def test_warm_pulse_is_shaped_as_the_cycle_before_the_place_cycle():
    assert bench.WARM[0] + bench.PERIOD == pytest.approx(bench.FIRST)
    assert bench.WARM[1] == pytest.approx(bench.REF_HIGH)


def test_counter_clock_starts_its_count_on_one_edge_at_every_corner():
    clock = bench.PERIOD / bench.DIVISION
    rises = bench.CLOCK_START + bench.CLOCK_EDGE / 2 + clock * np.arange(12)
    first = []
    for after in (0.87, 1.21, 1.78):        # run after the second start pulse: fast, tt, slow
        run = bench.WARM[0] + after * NS
        assert np.count_nonzero(rises < run - 0.4 * NS) >= 3
        first.append(rises[rises > run + 0.05 * NS][0])
    assert first == pytest.approx([first[0]] * 3)


def test_deck_starts_released_by_enable_not_by_ics():
    corner = {"header": Path("header.sp"), "netlist": Path("cells.sp"), "vdd": 1.2}
    text = bench.deck(corner, [6 * NS], [32])
    assert ".ic" not in text.lower()
    source = [line for line in text.splitlines() if line.startswith("Ven ")][0]
    assert "PWL(0 0 1.000000e-10 0 2.000000e-10 {vdd})" in source
    pfd = [line for line in text.splitlines() if line.startswith("Xpfd ")][0]
    assert pfd.split()[7] == "enable"


def run_columns(run_rise, run_fall=None):
    t = np.arange(0.0, 20 * NS, 2 * PS)
    ref = edge_trace(t, [(0.9 * NS, 1 * NS), (2.8 * NS, 1 * NS), (6.9 * NS, 4 * NS)])
    run = edge_trace(t, [(run_rise, (run_fall or 30 * NS) - run_rise)])
    return [t, ref] + [np.zeros_like(t)] * 9 + [run]


def test_released_takes_run_high_from_the_place_edge():
    bench.released(run_columns(3.2 * NS), 0.6)


def test_released_fails_when_run_rises_late_or_falls():
    with pytest.raises(MeasureError):
        bench.released(run_columns(7.2 * NS), 0.6)
    with pytest.raises(MeasureError):
        bench.released(run_columns(3.2 * NS, 15 * NS), 0.6)


def test_released_garbled_run_fails():
    columns = run_columns(3.2 * NS)
    columns[11] = np.full_like(columns[0], np.nan)
    with pytest.raises(MeasureError):
        bench.released(columns, 0.6)
    columns[11] = run_columns(3.2 * NS)[11][:100]
    with pytest.raises(MeasureError):
        bench.released(columns, 0.6)


def test_lead_pairs_cycle_one_with_the_next_div_edge():
    assert bench.lead(-1.67 * NS) == pytest.approx(-1.67 * NS)
    assert bench.lead(0.36 * NS) == pytest.approx(0.36 * NS)
    assert bench.lead(-0.1 * NS) == pytest.approx(-0.1 * NS)


def test_lead_garbled_skew_fails():
    for skew in (np.nan, 4.5 * NS, -4.5 * NS, -3 * NS):
        with pytest.raises(MeasureError):
            bench.lead(skew)


def place_columns(up_pulses, dn_pulses, stop=17 * NS):
    """Start pulses, the place cycle's ref edge at 12.2 ns and its detector pulses."""
    t = np.arange(0.0, stop, 2 * PS)
    ref = edge_trace(t, [(1.9 * NS, 1 * NS), (4.2 * NS, 4 * NS), (12.2 * NS, 4 * NS)])
    columns = [t, ref] + [np.zeros_like(t)] * 10
    columns[5] = edge_trace(t, up_pulses)
    columns[6] = edge_trace(t, dn_pulses)
    return columns


def test_paired_takes_either_order_of_the_place_edges():
    bench.paired(place_columns([(12.8 * NS, 0.7 * NS)], [(12.9 * NS, 0.6 * NS)]), 0.6, 0.36 * NS)
    bench.paired(place_columns([(12.8 * NS, 0.8 * NS)], [(12.6 * NS, 1.0 * NS)]), 0.6, -0.1 * NS)


def test_paired_fails_on_a_div_edge_lost_in_the_release():
    # the up pulse stays open for the next div edge, which lies beyond the stop
    with pytest.raises(MeasureError):
        bench.paired(place_columns([(12.8 * NS, 10 * NS)], []), 0.6, -1.97 * NS)
    # a dn pulse from another div edge, and up still high at the stop
    with pytest.raises(MeasureError):
        bench.paired(place_columns([(12.8 * NS, 0.7 * NS)], [(14.5 * NS, 0.7 * NS)]), 0.6, 0.36 * NS)
    with pytest.raises(MeasureError):
        bench.paired(place_columns([(12.8 * NS, 0.7 * NS), (16.5 * NS, 2 * NS)],
                                   [(12.9 * NS, 0.6 * NS)]), 0.6, 0.36 * NS)


def test_paired_garbled_trace_fails():
    columns = place_columns([(12.8 * NS, 0.7 * NS)], [(12.9 * NS, 0.6 * NS)])
    columns[6] = columns[6][:100]
    with pytest.raises(MeasureError):
        bench.paired(columns, 0.6, 0.36 * NS)


def test_trim_sources_switch_ahead_of_each_new_code():
    rises = [6 * NS, 14 * NS, 22 * NS]
    assert bench.trim_points(rises, [32, 0, 0, 63], 5, 1.2) == pytest.approx(
        [0, 1.2, 10 * NS, 1.2, 10.1 * NS, 0, 26 * NS, 0, 26.1 * NS, 1.2])
    assert bench.trim_points(rises, [32, 32, 32, 32], 0, 1.2) == [0.0, 0.0]


# arbiter imbalance
def test_imbalance_reads_after_each_time():
    t = np.arange(0.0, 10 * NS, 1 * PS)
    low = np.zeros_like(t)
    high = t / NS
    rows = sampler.imbalance(t, low, high, [1 * NS, 4 * NS], [0, 50 * PS])
    assert np.allclose(rows, [[1, 1.05], [4, 4.05]])
    assert np.allclose(sampler.imbalance(t, high, low, [1 * NS], [0]), [[-1]])


def test_imbalance_outside_trace_fails():
    t = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        sampler.imbalance(t, t, t, [0.99 * NS], [50 * PS])


def test_crossing_takes_latest_read_within_limit():
    gain = np.array([0.01, 0.02, 0.04, 0.08, 0.16])
    early = (10 * PS, -2 * gain)
    late = (16 * PS, 4 * gain)
    # the last read exceeds the limit on the late side, so the fourth is used
    assert sampler.crossing(early, late, 0.5) / PS == pytest.approx(12)
    assert sampler.crossing(late, early, 0.5) is None


def test_crossing_skips_reads_of_one_sign():
    early = (0.0, np.array([0.003, -0.01, -0.02]))
    late = (1 * PS, np.array([0.003, 0.03, 0.06]))
    assert sampler.crossing(early, late, 0.5) / PS == pytest.approx(0.25)


def test_crossing_garbled_rows_fail():
    with pytest.raises(MeasureError):
        sampler.crossing((0.0, np.array([-1.0, np.nan])), (1.0, np.array([1.0, 1.0])), 0.5)
    with pytest.raises(MeasureError):
        sampler.crossing((0.0, np.array([-1.0])), (1.0, np.array([1.0, 1.0])), 0.5)


class FakeRun:
    """Bench run stand-in: an arbiter that decides at arrival skew DELTA and
    regenerates with a time constant of 20 ps, and a div path whose delay
    falls by 2.7 ps a trim code."""

    def __init__(self, delta, codes=(32, 0, 63), skews=(0, 0, 0), far=35 * PS):
        self.delta = delta
        self.far = far
        self.half = 0.6
        self.rises = [bench.FIRST]
        self.codes = [bench.TRIM_MID]
        self.plan(list(skews) + list(bench.CHARGE), list(codes) + [bench.TRIM_MID] * 2)

    count = property(lambda self: len(self.rises) + bench.LEAD)
    measured = property(lambda self: self.codes[1:])

    def plan(self, targets, codes):
        for target, code in zip(targets, codes):
            self.rises.append(bench.FIRST + bench.PERIOD * len(self.rises) - target)
            self.codes.append(code)

    def trace(self):
        t = np.arange(0.0, self.rises[-1] + bench.STOP_AFTER, 1 * PS)
        refs = np.array([bench.RELEASE[0], bench.WARM[0]] + self.rises) + 0.84 * NS
        divs = np.array(self.rises) + 0.84 * NS + np.array([0.62 * NS] + [0.0] * (len(self.rises) - 1))
        divs = bench.FIRST + 0.84 * NS + bench.PERIOD * np.arange(len(self.rises))
        divs[0] += 0.62 * NS
        refa = refs[bench.LEAD:] + 198 * PS
        diva = divs + (270 - 2.7 * np.array(self.codes)) * PS
        arrival = diva - refa
        bits = (arrival < self.delta)[1:]
        middle = 0.5 * (refa + diva)
        difference = latch(t, middle, arrival - self.delta)

        # the far arbiter's ref input is late by its offset
        far_refa = refa + self.far
        far_arrival = diva - far_refa
        far_bits = (far_arrival > self.delta)[1:]
        far_difference = latch(t, 0.5 * (far_refa + diva), far_arrival - self.delta)
        ref = edge_trace(t, [(r - 10 * PS, 1.5 * NS) for r in refs])
        div = edge_trace(t, [(d - 10 * PS, 2 * NS) for d in divs])
        columns = [t, ref, div,
                   edge_trace(t, [(r + 0.4 * NS, 6 * NS) for r, b in zip(refs[bench.LEAD + 1:], bits) if b]),
                   edge_trace(t, [(d - 10 * PS, 2 * NS) for d in diva]),
                   edge_trace(t, [(r, 530 * PS) for r in refs[bench.LEAD:]]),
                   edge_trace(t, [(d, 540 * PS) for d in divs]),
                   np.zeros_like(t),
                   edge_trace(t, [(r - 10 * PS, 2 * NS) for r in refa]),
                   0.6 - difference / 2, 0.6 + difference / 2,
                   np.full_like(t, 1.2),
                   edge_trace(t, [(r + 0.4 * NS, 6 * NS) for r, b in zip(refs[bench.LEAD + 1:], far_bits) if b]),
                   edge_trace(t, [(r - 10 * PS, 2 * NS) for r in far_refa]),
                   edge_trace(t, [(d - 10 * PS, 2 * NS) for d in diva]),
                   0.6 - far_difference / 2, 0.6 + far_difference / 2]
        return columns


def latch(t, starts, skews):
    """Imbalance of a latch that regenerates with a time constant of 20 ps."""
    difference = np.zeros_like(t)
    for start, skew in zip(starts, skews):
        later = (t >= start) & (t < start + 300 * PS)
        difference[later] = np.clip(0.01 * skew / PS * np.exp((t[later] - start) / (20 * PS)), -0.6, 0.6)
    return difference


def test_locate_brackets_the_decision_point_in_few_cycles():
    run = FakeRun(-1.5 * PS)
    point, region = bench.locate(run, 32, 0.7 * PS, 0.0, 64 * PS)
    truth = -1.5 + 198 - (270 - 2.7 * 32)
    assert point / PS == pytest.approx(truth, abs=0.1)
    assert -0.7 <= region / PS < 0
    assert len(run.measured) - 5 <= 5


def test_locate_without_a_change_of_bit_fails():
    run = FakeRun(-500 * PS)
    with pytest.raises(MeasureError):
        bench.locate(run, 32, 0.7 * PS, 0.0, 64 * PS)


def test_crossing_nearest_read_when_every_read_saturates():
    early = (0.0, np.array([-0.1, -0.6]))
    late = (10 * PS, np.array([0.6, 0.6]))
    assert sampler.crossing(early, late, 0.25) is None
    assert sampler.crossing(early, late, 0.25, nearest=True) / PS == pytest.approx(10 / 7)


def test_locate_at_a_second_code_steps_past_a_one_sided_pair():
    run = FakeRun(-1.5 * PS)
    bench.locate(run, 32, 0.7 * PS, 0.0, 64 * PS)
    truth = -1.5 + 198 - (270 - 2.7 * 40)
    predicted = truth + 1.0
    run.plan([(predicted - 0.5) * PS, (predicted + 0.5) * PS], [40, 40])
    before = len(run.measured)
    point, region = bench.locate(run, 40, 1.2 * PS, predicted * PS, 16 * PS)
    assert point / PS == pytest.approx(truth, abs=0.1)
    assert len(run.measured) - before == 1


# far arbiter
def test_far_search_finds_the_threshold_after_the_decision_point():
    run = FakeRun(-1.5 * PS)
    point, _ = bench.locate(run, 32, 0.7 * PS, 0.0, 64 * PS)
    far, region = bench.locate(run, 32, 1 * PS, point, 128 * PS, bench.far_side)
    assert (far - point) / PS == pytest.approx(35, abs=0.3)
    assert -1 <= region / PS < 0


def test_far_search_other_offset_and_sign():
    run = FakeRun(-1.5 * PS, far=-22 * PS)
    point, _ = bench.locate(run, 32, 0.7 * PS, 0.0, 64 * PS)
    far, _ = bench.locate(run, 32, 1 * PS, point, 128 * PS, bench.far_side)
    assert (far - point) / PS == pytest.approx(-22, abs=0.3)


def test_far_side_marks_late_div_with_a_low_bit():
    run = FakeRun(-1.5 * PS, skews=(0, 60 * PS, -60 * PS))
    skew, bit, _, _ = bench.far_side(run.trace(), run.count, 0.6)
    order = np.argsort(skew)
    assert bit[order][0] == 1 and bit[order][-1] == 0
    for k in range(skew.size):
        arrival = skew[k] + (270 - 2.7 * run.codes[k + 1]) * PS - 198 * PS - 35 * PS
        assert bit[k] == int(arrival < -1.5 * PS)


def test_far_side_garbled_flag_fails():
    run = FakeRun(-1.5 * PS)
    columns = run.trace()
    columns[12] = columns[12][:50]
    with pytest.raises(MeasureError):
        bench.far_side(columns, run.count, 0.6)


def test_far_delays_read_the_far_div_path():
    run = FakeRun(-1.5 * PS)
    delays = bench.far_delays(run.trace(), run.count, 0.6)
    expected = (270 - 2.7 * np.array(run.codes[1:])) * PS
    assert np.allclose(delays, expected, atol=0.05 * PS)


def test_worst_difference_both_orders():
    a = np.array([1.0, -2.0, 3.0])
    b = np.array([1.5, -2.0, -1.0])
    assert sampler.worst_difference(a, b) == pytest.approx(4.0)
    assert sampler.worst_difference(b, a) == pytest.approx(4.0)


def test_worst_difference_garbled_fails():
    with pytest.raises(MeasureError):
        sampler.worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        sampler.worst_difference([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError):
        sampler.worst_difference([], [])


def test_deck_puts_the_far_arbiter_last_on_ref_div_and_trim():
    corner = {"header": Path("header.sp"), "netlist": Path("cells.sp"), "vdd": 1.2}
    lines = [line for line in bench.deck(corner, [bench.FIRST], [32]).splitlines()
             if line.startswith("X")]
    far = [line for line in lines if line.startswith("Xfar ")][0].split()
    assert far[1:4] == ["ref", "div", "far"]
    assert far[4:10] == ["trim%d" % k for k in range(6)]
    assert far[-1] == "farbiter"
    names = [line.split()[0] for line in lines]
    assert names.index("Xfar") > names.index("Xcp")
    assert names.index("Xfar") > names.index("Xsam")
