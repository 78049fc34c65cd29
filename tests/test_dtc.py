# =============================================================================
# test_dtc.py  DTC sweep stimulus and linearity figures
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from assay import dtc, spice

CASES = Path(__file__).resolve().parent / "cases"


def square(time, starts, width, rise, vdd=1.2):
    """Trapezoid pulses of WIDTH starting at STARTS, with linear RISE and fall."""
    value = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - width) / rise, 0, 1)
        value += vdd * (up - down)
    return value


def linear_table(step=1.2, offset=400.0):
    return offset + step * np.arange(dtc.CODES)


def charge(time, starts, tau, vdd=1.2):
    """RC rises of time constant TAU from 0 V at STARTS, each a period long."""
    value = np.zeros_like(time)
    for start in starts:
        inside = (time > start) & (time < start + 4e-9)
        value[inside] = vdd * (1 - np.exp(-(time[inside] - start) / tau))
    return value


# -----------------------------------------------------------------------------
# crossings and delays
# -----------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 0.8, 1.2])
    assert dtc.crossings(time, value, 0.6) == pytest.approx([1.5])


def test_falling_edges_are_ignored():
    time = np.linspace(0, 4, 5)
    value = np.array([1.2, 0.0, 1.2, 0.0, 0.0])
    assert dtc.crossings(time, value, 0.6) == pytest.approx([1.5])


def test_known_delays_are_recovered():
    time = np.arange(0, 32e-9, 1e-12)
    starts = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    lags = np.array([300e-12, 301.2e-12, 302.4e-12, 350e-12])
    ref = square(time, starts, 4e-9, 100e-12)
    out = square(time, starts + lags, 4e-9, 30e-12)
    result = dtc.delays(time, ref, out, 0.6, 4)
    assert result == pytest.approx(lags + 15e-12 - 50e-12, abs=1e-15)


def test_swapped_traces_fail():
    time = np.arange(0, 16e-9, 1e-12)
    starts = np.array([1e-9, 9e-9])
    ref = square(time, starts, 4e-9, 100e-12)
    out = square(time, starts + 300e-12, 4e-9, 30e-12)
    with pytest.raises(dtc.DtcError):
        dtc.delays(time, out, ref, 0.6, 2)
    assert np.all(dtc.delays(time, ref, out, 0.6, 2) > 0)


def test_missing_output_edge_fails():
    time = np.arange(0, 16e-9, 1e-12)
    ref = square(time, [1e-9, 9e-9], 4e-9, 100e-12)
    out = square(time, [1.3e-9], 4e-9, 30e-12)
    with pytest.raises(dtc.DtcError):
        dtc.delays(time, ref, out, 0.6, 2)


def test_wrong_edge_count_fails():
    time = np.arange(0, 16e-9, 1e-12)
    ref = square(time, [1e-9, 9e-9], 4e-9, 100e-12)
    out = square(time, [1.3e-9, 9.3e-9], 4e-9, 30e-12)
    with pytest.raises(dtc.DtcError):
        dtc.delays(time, ref, out, 0.6, 3)


def test_garbled_trace_fails():
    time = np.array([0.0, 1.0, np.nan, 3.0])
    with pytest.raises(dtc.DtcError):
        dtc.crossings(time, np.zeros(4), 0.6)
    with pytest.raises(dtc.DtcError):
        dtc.crossings(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.6)
    with pytest.raises(dtc.DtcError):
        dtc.crossings(np.zeros(3), np.zeros(4), 0.6)


def test_bent_edge_on_a_coarse_grid():
    tau = 20e-12
    exact = 100e-12 + tau * np.log(2)
    for offset in np.linspace(0, 4e-12, 9):
        time = np.arange(0, 300e-12, 4e-12) + offset
        value = charge(time, [100e-12], tau)
        assert dtc.crossings(time, value, 0.6) == pytest.approx([exact], abs=5e-15)


def test_known_delays_of_bent_edges():
    time = np.arange(0, 32e-9, 5e-12) + 1.3e-12
    starts = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    lags = np.array([400e-12, 401.2e-12, 402.4e-12, 1000e-12])
    ref = charge(time, starts, 40e-12)
    out = charge(time, starts + lags, 15e-12)
    result = dtc.delays(time, ref, out, 0.6, 4)
    assert result == pytest.approx(lags + (15e-12 - 40e-12) * np.log(2), abs=1e-14)
    with pytest.raises(dtc.DtcError):
        dtc.delays(time, out, ref, 0.6, 4)


def test_repeated_sample_fails():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(dtc.DtcError):
        dtc.crossings(time, np.array([0.0, 0.4, 0.8, 1.2]), 0.6)


def edge_trace(codes, lag_ps, rise_ps=30.0):
    """Reference edges of a sweep of CODES after its warm-up cycle, and
    output edges LAG_PS(code) after them."""
    cycles = len(codes) + 1
    time = np.arange(0, (dtc.rise_time_ns(cycles) + 1.0) * 1e-9, 2e-12) + 0.7e-12
    starts = np.array([dtc.rise_time_ns(cycle) for cycle in range(cycles)]) * 1e-9
    lags = np.array([lag_ps(codes[0])] + [lag_ps(code) for code in codes]) * 1e-12
    ref = square(time, starts, 4e-9, dtc.EDGE_PS * 1e-12)
    out = square(time, starts + lags, 4e-9, rise_ps * 1e-12)
    return time, ref, out


def write_edges(path, time, first, second):
    np.savetxt(path, np.column_stack([time, first, time, second]), fmt="%.12e")
    return path


def linear_lag(code):
    return 400.0 + 1.2 * code


def test_edge_file_gives_the_known_step(tmp_path):
    codes = [255, 256, 0, 511]
    path = write_edges(tmp_path / "edges.txt", *edge_trace(codes, linear_lag))
    result, step = dtc.edge_file(path, 0.6, len(codes))
    offset_ps = 15.0 - dtc.EDGE_PS / 2
    assert result * 1e12 == pytest.approx([linear_lag(code) + offset_ps for code in codes],
                                          abs=1e-3)
    assert (result[1] - result[0]) * 1e12 == pytest.approx(1.2, abs=1e-3)
    assert (result[3] - result[2]) * 1e12 == pytest.approx(1.2 * 511, abs=1e-3)
    assert step == pytest.approx(2e-12, rel=1e-6)


def test_edge_file_drops_the_warm_up_cycle(tmp_path):
    codes = [3, 4]
    time, ref, out = edge_trace(codes, linear_lag)
    out[(time > 0.2e-9) & (time < 0.4e-9)] = 1.2
    path = write_edges(tmp_path / "edges.txt", time, ref, out)
    result, _ = dtc.edge_file(path, 0.6, 2)
    assert (result[1] - result[0]) * 1e12 == pytest.approx(1.2, abs=1e-3)


def test_edge_file_with_swapped_columns_fails(tmp_path):
    time, ref, out = edge_trace([10, 11, 12], linear_lag)
    path = write_edges(tmp_path / "edges.txt", time, out, ref)
    with pytest.raises(dtc.DtcError):
        dtc.edge_file(path, 0.6, 3)


def test_garbled_edge_file_fails(tmp_path):
    time, ref, out = edge_trace([10, 11], linear_lag)
    path = write_edges(tmp_path / "edges.txt", time, ref, out)
    lines = path.read_text().splitlines()

    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dtc.DtcError):
        dtc.edge_file(path, 0.6, 2)

    lines = write_edges(path, time, ref, out).read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((dtc.DtcError, spice.SimError)):
        dtc.edge_file(path, 0.6, 2)

    with pytest.raises(spice.SimError):
        dtc.edge_file(tmp_path / "none.txt", 0.6, 2)


def test_edge_file_cut_short_fails(tmp_path):
    time, ref, out = edge_trace([10, 11, 12], linear_lag)
    keep = time < (dtc.rise_time_ns(3) + 0.2) * 1e-9
    path = write_edges(tmp_path / "edges.txt", time[keep], ref[keep], out[keep])
    with pytest.raises(dtc.DtcError):
        dtc.edge_file(path, 0.6, 3)


def test_predecessor_change_picks_the_worst_either_way():
    table = linear_table()
    codes = [511, 0, 256]
    check = table[codes] + np.array([0.03, -0.05, 0.0])
    assert dtc.predecessor_change(table, codes, check) == pytest.approx(0.05)
    check = table[codes] + np.array([-0.05, 0.03, 0.0])
    assert dtc.predecessor_change(table, codes, check) == pytest.approx(0.05)
    assert dtc.predecessor_change(table, codes, table[codes]) == 0.0


def test_predecessor_change_of_a_traced_rerun(tmp_path):
    codes = list(dtc.CHECK_CODES)
    memory = {0: 0.2}
    path = write_edges(tmp_path / "edges.txt",
                       *edge_trace(codes, lambda code: linear_lag(code) + memory.get(code, 0.0)))
    check, _ = dtc.edge_file(path, 0.6, len(codes))
    table = linear_lag(np.arange(dtc.CODES)) + 15.0 - dtc.EDGE_PS / 2
    assert dtc.predecessor_change(table, codes, check * 1e12) == pytest.approx(0.2, abs=2e-3)


def test_predecessor_change_of_bad_input_fails():
    table = linear_table()
    with pytest.raises(dtc.DtcError):
        dtc.predecessor_change(table[:-1], [0], [400.0])
    with pytest.raises(dtc.DtcError):
        dtc.predecessor_change(table, [0, 1], [400.0])
    with pytest.raises(dtc.DtcError):
        dtc.predecessor_change(table, [0], [np.nan])
    with pytest.raises(dtc.DtcError):
        dtc.predecessor_change(table, [], [])


def test_check_order_moves_every_code_off_its_sweep_predecessor():
    codes = list(dtc.CHECK_CODES)
    before = [codes[0]] + codes[:-1]
    assert all(previous != code - 1 for previous, code in zip(before, codes))
    assert {0, 255, 256, 511} <= set(codes)


def test_fine_blocks_follow_the_sweep_order():
    codes, compared = dtc.fine_order([(0, 2), (254, 256)])
    assert codes == [0, 1, 2, 253, 254, 255, 256]
    assert list(compared) == [True, True, True, False, True, True, True]
    codes, compared = dtc.fine_order([(510, 511)])
    assert codes == [509, 510, 511] and list(compared) == [False, True, True]


def test_bad_fine_blocks_fail():
    with pytest.raises(dtc.DtcError):
        dtc.fine_order([(3, 2)])
    with pytest.raises(dtc.DtcError):
        dtc.fine_order([(510, 512)])


def test_case_file_through_the_reader():
    time, ref, out = spice.wrdata(CASES / "dtc_edges.txt", 2)
    result = dtc.delays(time, ref, out, 0.6, 3) * 1e12
    assert result == pytest.approx([400.0, 401.2, 402.4], abs=1e-6)


# -----------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------

def test_straight_line():
    result = dtc.figures(linear_table(1.2))
    assert result["step_max_ps"] == pytest.approx(1.2)
    assert result["step_ps"] == pytest.approx(1.2)
    assert result["range_ps"] == pytest.approx(1.2 * 511)
    assert result["delay0_ps"] == pytest.approx(400.0)
    assert result["inl_ps"] == pytest.approx(0, abs=1e-9)
    assert result["bow_ps"] == pytest.approx(0, abs=1e-9)


def test_quadratic_counts_in_inl_not_bow():
    codes = np.arange(dtc.CODES)
    table = linear_table() + 4.0 * ((codes - 255.5) / 255.5) ** 2
    result = dtc.figures(table)
    assert result["inl_ps"] > 2.0
    assert result["bow_ps"] == pytest.approx(0, abs=1e-9)


def test_cubic_shows_as_bow():
    x = (np.arange(dtc.CODES) - 255.5) / 255.5
    result = dtc.figures(linear_table() + 2.0 * (x ** 3 - 0.6 * x))
    assert 0.5 < result["bow_ps"] < 1.0
    assert result["bow_ps"] == pytest.approx(result["inl_ps"], rel=0.05)


def test_largest_step_in_either_order():
    table = linear_table()
    table[256:] += 1.3
    table[100:] -= 2.0
    first = dtc.figures(table)["step_max_ps"]
    assert first == pytest.approx(2.5)

    table = linear_table()
    table[256:] -= 2.0
    table[100:] += 1.3
    assert dtc.figures(table)["step_max_ps"] == pytest.approx(2.5)


def test_step_of_a_mid_scale_carry():
    table = linear_table()
    table[256:] += 1.2
    result = dtc.figures(table)
    assert result["step_max_ps"] == pytest.approx(2.4)
    assert result["range_ps"] == pytest.approx(1.2 * 512)


def test_bad_tables_fail():
    with pytest.raises(dtc.DtcError):
        dtc.figures(linear_table()[:-1])
    table = linear_table()
    table[7] = np.nan
    with pytest.raises(dtc.DtcError):
        dtc.figures(table)
    with pytest.raises(dtc.DtcError):
        dtc.figures(linear_table(-1.2))


# -----------------------------------------------------------------------------
# stimulus and deck
# -----------------------------------------------------------------------------

def test_code_bits_change_half_a_period_before_their_edge():
    points = dtc.code_waveform([0, 1, 2, 3], 0, 1.2).split()
    times = [float(text.rstrip("n")) for text in points[0::2]]
    levels = [float(text) for text in points[1::2]]
    half = dtc.PERIOD_NS / 2
    assert times[1] == pytest.approx(dtc.rise_time_ns(1) - half)
    assert levels[:3] == [0.0, 0.0, 1.2]
    assert times[3] == pytest.approx(dtc.rise_time_ns(2) - half)
    assert levels[-1] == 1.2


def test_deck_holds_cells_loads_and_codes(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt refbuf in out vdd vss\n.ends\n")
    corner = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 1.2}
    text = dtc.deck(corner, range(4))
    assert "Xrefbuf ref_in clk_ref vdut 0 refbuf" in text
    assert "sg13g2_dfrbp_1" in text and "sg13g2_nand2_1" in text
    assert text.count("sg13g2_buf_2") == dtc.BITS + 1
    assert "sg13g2_stdcell.spice" in text
    assert "Vbit3 drive3 0 pwl(" in text
    assert "Rbit3 drive3 bit3 1k" in text
    assert "Xbit3 code3 bit3 vaux 0 sg13g2_buf_2" in text


def test_deck_takes_the_fine_settings(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("")
    corner = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 1.2}
    text = dtc.deck(corner, range(3), tmax_ps=1.0, reltol=1e-6, trtol=0.5, vntol=1e-7)
    assert "reltol=1e-06 abstol=1e-12 vntol=1e-07 trtol=0.5" in text
    assert "tran 0.1p 28.0000n 0 1p" in text
    assert "save v(ref_in) v(ref_d) i(Vdut)" in text


def test_codes_out_of_range_fail(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("")
    corner = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 1.2}
    with pytest.raises(dtc.DtcError):
        dtc.deck(corner, [0, 512])
    with pytest.raises(dtc.DtcError):
        dtc.deck(corner, [])


# -----------------------------------------------------------------------------
# sweep in parts
# -----------------------------------------------------------------------------

def sweep_lag(code, previous):
    """Known delay in ps that also remembers a predecessor other than CODE - 1."""
    lag = 400.0 + 1.2 * code + 0.3 * np.sin(code)
    return lag + (0.2 if previous != code - 1 and code > 0 else 0.0)


def deck_codes(text):
    """Warm-up code and codes of a deck, read back from its code bits."""
    stop = float(re.search(r"tran 0\.1p ([0-9.]+)n", text).group(1))
    cycles = int(round((stop - 3.0 - dtc.FIRST_EDGE_NS) / dtc.PERIOD_NS)) + 1
    times = [dtc.rise_time_ns(cycle) for cycle in range(cycles)]
    codes = np.zeros(cycles, dtype=int)
    for bit in range(dtc.BITS):
        points = re.search(r"Vbit%d \S+ 0 pwl\(([^)]*)\)" % bit, text).group(1).split()
        time = [float(word.rstrip("n")) for word in points[0::2]]
        level = [float(word) for word in points[1::2]]
        codes += (np.interp(times, time, level) > 0.6).astype(int) << bit
    return list(codes)


# the first cycle after the warm-up still remembers the operating point, and
# the load on the output toggles its state on every output edge
START_PS = 0.16
TOGGLE_PS = 0.01


def corner_trace(codes, lag):
    """Trapezoid ref and out edges sampled at their corners only."""
    rise = dtc.EDGE_PS * 1e-12
    starts = np.array([dtc.rise_time_ns(cycle) for cycle in range(len(codes))]) * 1e-9
    lags = np.array([lag(code, previous) for previous, code
                     in zip(codes[:1] + codes[:-1], codes)])
    lags[1] += START_PS
    lags += TOGGLE_PS * (np.arange(len(codes)) % 2)
    edges = starts + lags * 1e-12
    corners = [0.0]
    for start, edge in zip(starts, edges):
        corners += [start - 0.2e-9, start, start + rise, start + 4e-9, start + 4e-9 + rise,
                    edge, edge + 30e-12, edge + 4e-9, edge + 4e-9 + 30e-12]
    time = np.unique(corners)
    return time, square(time, starts, 4e-9, rise), square(time, edges, 4e-9, 30e-12)


def fake_run(garble=None):
    """Stand-in for ngspice that writes the edges of sweep_lag for a deck's codes."""
    def run(text, folder, name="run", timeout=0, cpu=None):
        folder.mkdir(parents=True, exist_ok=True)
        path = write_edges(folder / "edges.txt", *corner_trace(deck_codes(text), sweep_lag))
        if garble and garble in str(folder):
            path.write_text(path.read_text().replace("e", "x", 5))
        if cpu is not None:
            cpu.append(1.0)
        return "idut = -1.0e-03\n"
    return run


def table_of(lag):
    table = np.array([lag(code, max(code - 1, 0)) for code in range(dtc.CODES)])
    table[0] += START_PS
    return table + TOGGLE_PS * ((np.arange(dtc.CODES) + 1) % 2)


def test_parts_start_early_from_an_even_code():
    parts = dtc.chunks((0, 148, 297, 444), lead_in=4)
    assert [warmup for warmup, _, _ in parts] == [0, 0, 0, 0]
    assert [codes[0] for _, codes, _ in parts] == [0, 144, 292, 440]
    assert all(codes[-len(kept):] == kept for _, codes, kept in parts)
    assert sum((kept for _, _, kept in parts), []) == list(range(dtc.CODES))
    assert dtc.chunks((0, 3), lead_in=4)[1][1][:4] == [0, 1, 2, 3]


def test_bad_parts_fail():
    with pytest.raises(dtc.DtcError):
        dtc.chunks((1, 148))
    with pytest.raises(dtc.DtcError):
        dtc.chunks((0, 296, 148))
    with pytest.raises(dtc.DtcError):
        dtc.chunks((0, 148, 148))


def test_parts_join_to_the_known_table(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run())
    cpu = {}
    corner = {"header": tmp_path / "h.sp", "netlist": tmp_path / "cells.sp", "vdd": 1.2}
    corner["netlist"].write_text("")
    result = dtc.characterise(corner, tmp_path, cpu=cpu)
    offset_ps = 15.0 - dtc.EDGE_PS / 2
    assert result["delays"] == pytest.approx(table_of(sweep_lag) + offset_ps, abs=1e-3)
    assert result["predecessor_ps"] == pytest.approx(0.2 + START_PS + TOGGLE_PS, abs=1e-3)
    assert result["resolution_ps"] == pytest.approx(0.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(1.2)
    assert len(cpu["sweep"]) == 4 and len(cpu["order"]) == len(cpu["fine"]) == 1


def test_garbled_part_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(garble="from_296"))
    corner = {"header": tmp_path / "h.sp", "netlist": tmp_path / "cells.sp", "vdd": 1.2}
    corner["netlist"].write_text("")
    with pytest.raises((dtc.DtcError, spice.SimError)):
        dtc.characterise(corner, tmp_path)


def test_join_puts_parts_in_order():
    table = linear_table()
    parts = [(kept, table[kept]) for _, _, kept in dtc.chunks()]
    assert np.array_equal(dtc.join(parts[::-1]), table)
    assert np.array_equal(dtc.join([parts[2], parts[0], parts[3], parts[1]]), table)


def test_join_of_a_missing_or_repeated_part_fails():
    table = linear_table()
    parts = [(kept, table[kept]) for _, _, kept in dtc.chunks()]
    with pytest.raises(dtc.DtcError):
        dtc.join(parts[:2] + parts[3:])
    with pytest.raises(dtc.DtcError):
        dtc.join(parts + parts[1:2])
    with pytest.raises(dtc.DtcError):
        dtc.join(parts[:1] + [(parts[1][0], parts[1][1][:-1])] + parts[2:])
