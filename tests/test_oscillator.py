# =============================================================================
# test_oscillator.py  tests of the oscillator measures and deck
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import oscillator as osc

F0 = 3.6e9


def sine(f=F0, amplitude=0.6, offset=0.0, cycles=40, steps=50, phase=0.3):
    t = np.arange(cycles * steps) / (f * steps)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + phase)


# =============================================================================
# frequency
# =============================================================================

def test_frequency_of_sine():
    t, v = sine()
    assert osc.frequency_of(t, v) == pytest.approx(F0, rel=1e-4)


def test_frequency_after_start_ignores_early_cycles():
    t1, v1 = sine(f=2 * F0, cycles=40)
    t2, v2 = sine(f=F0, cycles=40)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    assert osc.frequency_of(t, v, start=t1[-1] + 1e-12) == pytest.approx(F0, rel=1e-3)


def test_frequency_same_for_swapped_nodes():
    t, v = sine(f=3.3e9)
    assert osc.frequency_of(t, -v) == pytest.approx(3.3e9, rel=1e-4)


def test_rising_zeros_are_rising():
    t, v = sine(phase=0.0)
    zeros = osc.rising_zeros(t, v, start=0.1 / F0)
    assert zeros[0] == pytest.approx(1 / F0, rel=1e-3)


def test_frequency_needs_cycles():
    t, v = sine(cycles=3)
    with pytest.raises(osc.MeasureError):
        osc.frequency_of(t, v)


def test_frequency_rejects_flat_trace():
    t = np.linspace(0, 10e-9, 500)
    with pytest.raises(osc.MeasureError):
        osc.frequency_of(t, np.full_like(t, 0.4))


@pytest.mark.parametrize("bad", ["nan", "shape", "backwards"])
def test_garbled_trace_raises(bad):
    t, v = sine()
    if bad == "nan":
        v[100] = np.nan
    elif bad == "shape":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(osc.MeasureError):
        osc.frequency_of(t, v)


# =============================================================================
# levels
# =============================================================================

def test_peak_amplitude_mean():
    t, v = sine(amplitude=0.6, offset=0.4)
    assert osc.peak(t, v) == pytest.approx(1.0, abs=2e-3)
    assert osc.amplitude(t, v) == pytest.approx(0.6, abs=2e-3)
    assert osc.mean(t, v) == pytest.approx(0.4, abs=5e-3)


def test_window_after_end_raises():
    t, v = sine()
    with pytest.raises(osc.MeasureError):
        osc.peak(t, v, start=1.0)


# =============================================================================
# band overlap
# =============================================================================

def test_overlap_known():
    bands = [(3.30e9, 3.36e9), (3.33e9, 3.39e9)]
    assert osc.overlap_pct(bands) == pytest.approx(50.0)


def test_overlap_picks_worst_in_both_orders():
    bands = [(3.30e9, 3.36e9), (3.33e9, 3.39e9), (3.384e9, 3.444e9)]
    assert osc.overlap_pct(bands) == pytest.approx(10.0)
    assert osc.overlap_pct(bands[::-1]) == pytest.approx(10.0)


def test_overlap_uses_narrower_span():
    bands = [(3.30e9, 3.40e9), (3.35e9, 3.40e9)]
    assert osc.overlap_pct(bands) == pytest.approx(100.0)


def test_gap_is_negative():
    bands = [(3.30e9, 3.36e9), (3.39e9, 3.45e9)]
    assert osc.overlap_pct(bands) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[(3.3e9, 3.36e9)], [(3.3e9, 3.36e9), (3.4e9, 3.4e9)],
                                   [(3.3e9, 3.36e9), (np.nan, 3.4e9)]])
def test_overlap_rejects_bad_bands(bands):
    with pytest.raises(osc.MeasureError):
        osc.overlap_pct(bands)


# =============================================================================
# deck
# =============================================================================

def test_has_body():
    text = (".subckt cmlbuf a b outp outn ibias vdd vss\n.ends cmlbuf\n"
            ".subckt bias ibias icp icml1 icml2 vdd vss\n* note\nR1 ibias vss 1k\n.ends bias\n")
    assert not osc.has_body(text, "cmlbuf")
    assert osc.has_body(text, "bias")
    assert not osc.has_body(text, "capbank")


def test_deck_band_bits(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt cmlbuf a b outp outn ibias vdd vss\n.ends cmlbuf\n")
    corner = {"header": tmp_path / "header.sp", "netlist": netlist}
    text = osc.deck(corner, 5, 0.5)
    assert "Vb0 bit0 0 {vdd}" in text and "Vb2 bit2 0 {vdd}" in text
    assert "Vb1 bit1 0 {0}" in text and "Vb3 bit3 0 {0}" in text
    assert "Cl1a a 0 3e-14" in text


def test_deck_rejects_band():
    with pytest.raises(ValueError):
        osc.deck({"header": "h", "netlist": "n"}, 16, 0.5)


# overlap between the window comparators' thresholds
def test_overlap_hz_known():
    bands = [(3.60e9, 3.65e9), (3.63e9, 3.70e9)]
    assert osc.overlap_hz(bands) == pytest.approx(20e6)


def test_overlap_hz_picks_worst_in_both_orders():
    bands = [(3.50e9, 3.60e9), (3.55e9, 3.65e9), (3.64e9, 3.72e9)]
    assert osc.overlap_hz(bands) == pytest.approx(10e6)
    assert osc.overlap_hz(bands[::-1]) == pytest.approx(10e6)


def test_overlap_hz_gap_is_negative():
    bands = [(3.50e9, 3.55e9), (3.57e9, 3.62e9)]
    assert osc.overlap_hz(bands) == pytest.approx(-20e6)


def test_overlap_hz_rejects_garbled():
    with pytest.raises(osc.MeasureError):
        osc.overlap_hz([(3.6e9, 3.5e9), (3.6e9, 3.7e9)])
    with pytest.raises(osc.MeasureError):
        osc.overlap_hz([(3.6e9, 3.7e9)])


# harmonics
def test_harmonics_of_a_known_wave():
    f = 3.6e9
    t = np.linspace(0, 5e-9, 50001)
    v = 0.4 + 0.5 * np.cos(2 * np.pi * f * t + 0.3) + 0.1 * np.cos(2 * np.pi * 2 * f * t - 1.0)
    mean_v, c = osc.harmonics(t, v, f, start=0.3e-9, count=3)
    assert mean_v == pytest.approx(0.4, abs=1e-4)
    assert abs(c[0]) == pytest.approx(0.5, abs=1e-4)
    assert np.angle(c[0]) == pytest.approx(0.3, abs=1e-3)
    assert abs(c[1]) == pytest.approx(0.1, abs=1e-4)
    assert np.angle(c[1]) == pytest.approx(-1.0, abs=1e-3)
    assert abs(c[2]) < 1e-4


def test_harmonics_of_antiphase_sides_differ_in_odd_terms():
    f = 1e9
    t = np.linspace(0, 8e-9, 8001)
    a = np.maximum(0, np.sin(2 * np.pi * f * t))
    b = np.maximum(0, -np.sin(2 * np.pi * f * t))
    _, ca = osc.harmonics(t, a, f, count=2)
    _, cb = osc.harmonics(t, b, f, count=2)
    assert ca[0] == pytest.approx(-cb[0], abs=1e-4)
    assert ca[1] == pytest.approx(cb[1], abs=1e-4)
    assert abs(ca[0]) == pytest.approx(0.5, abs=1e-3)


def test_harmonics_need_whole_periods():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(osc.MeasureError):
        osc.harmonics(t, np.sin(2 * np.pi * 2e9 * t), 2e9)
    with pytest.raises(osc.MeasureError):
        osc.harmonics(t, np.sin(2 * np.pi * 2e9 * t), -2e9)
    with pytest.raises(osc.MeasureError):
        osc.harmonics(t, np.full(1001, np.nan), 2e10)


# =============================================================================
# resonance and coupling
# =============================================================================

SWEEP = np.linspace(2e9, 10e9, 1601)


def tank_response(f0, q=10.0, r=500.0):
    """Impedance of a parallel RLC resonating at F0 over SWEEP."""
    x = SWEEP / f0 - f0 / SWEEP
    return r / (1 + 1j * q * x)


def test_resonance_of_rlc():
    assert osc.resonance(SWEEP, tank_response(3.6123e9)) == pytest.approx(3.6123e9, rel=2e-5)
    assert osc.resonance(SWEEP, tank_response(7.3e9)) == pytest.approx(7.3e9, rel=2e-5)


def test_resonance_picks_taller_peak_in_both_orders():
    low, high = tank_response(3.5e9, r=200.0), tank_response(7.5e9, r=400.0)
    assert osc.resonance(SWEEP, low + high) == pytest.approx(7.5e9, rel=5e-3)
    low, high = tank_response(3.5e9, r=400.0), tank_response(7.5e9, r=200.0)
    assert osc.resonance(SWEEP, low + high) == pytest.approx(3.5e9, rel=5e-3)


def test_resonance_outside_sweep_raises():
    with pytest.raises(osc.MeasureError):
        osc.resonance(SWEEP, tank_response(12e9))


def test_resonance_rejects_garbled():
    z = tank_response(3.6e9)
    z[10] = np.nan
    with pytest.raises(osc.MeasureError):
        osc.resonance(SWEEP, z)
    with pytest.raises(osc.MeasureError):
        osc.resonance(SWEEP[::-1], tank_response(3.6e9))


def test_coupling_known():
    t, va = sine(amplitude=0.4, offset=0.4)
    vb = 0.8 - va
    g1 = 0.47 + 0.9 * (vb - 0.4)
    g2 = 0.47 + 0.9 * (va - 0.4)
    assert osc.coupling(t, va, vb, g1, g2) == pytest.approx(0.9, rel=1e-3)
    assert osc.coupling(t, va, vb, g1, 0.47 + 0.45 * (va - 0.4)) == pytest.approx(0.675, rel=1e-3)


def test_coupling_without_swing_raises():
    t = np.linspace(0, 10e-9, 500)
    flat = np.full_like(t, 0.4)
    with pytest.raises(osc.MeasureError):
        osc.coupling(t, flat, flat, flat, flat)


# =============================================================================
# settled start
# =============================================================================

def first_run(gate_drop=0.006, tune_drop=0.004, common_drop=0.012, vbias=0.47, vtune=0.55,
              stop=4e-9):
    t = np.linspace(0, stop, 801)
    late = t >= 1e-9
    run = {"time": t, "v(a)": np.zeros_like(t), "v(b)": np.zeros_like(t),
           "i(Vcore)": np.zeros_like(t)}
    run["v(vbias)"] = np.full_like(t, vbias)
    run["v(xcore.g1)"] = np.where(late, vbias - gate_drop + 0.01, vbias)
    run["v(xcore.g2)"] = np.where(late, vbias - gate_drop - 0.01, vbias)
    run["v(vtune)"] = np.where(late, vtune - tune_drop, vtune)
    run["v(xcore.nvar)"] = np.where(late, vtune - common_drop, vtune)
    return run


def test_settled_start_lifts_by_the_drop():
    held = osc.settled_start(first_run(gate_drop=0.006, tune_drop=0.004, common_drop=0.012), 0.55)
    assert held["vbias"] == pytest.approx(0.47)
    assert held["xcore.g1"] == pytest.approx(0.476, abs=1e-6)
    assert held["xcore.g2"] == pytest.approx(0.476, abs=1e-6)
    assert held["vtune"] == pytest.approx(0.558, abs=1e-6)
    assert held["xcore.nvar"] == pytest.approx(0.558, abs=1e-6)


def test_settled_start_lowers_on_a_rise():
    held = osc.settled_start(first_run(gate_drop=-0.003, tune_drop=-0.002, common_drop=-0.004),
                             0.55)
    assert held["xcore.g1"] == pytest.approx(0.467, abs=1e-6)
    assert held["vtune"] == pytest.approx(0.547, abs=1e-6)


def test_settled_start_needs_its_vectors():
    run = first_run()
    del run["v(vtune)"]
    with pytest.raises(osc.MeasureError):
        osc.settled_start(run, 0.55)
    with pytest.raises(osc.MeasureError):
        osc.settled_start(first_run(stop=2.5e-9), 0.55)


# =============================================================================
# chained runs
# =============================================================================

def fed_run(held=None, vtune=0.6, vbias=0.47, gate_charge=6e-3, common_charge=0.1,
            stop=5e-9, f=3.8e9):
    """Tank run of a linear model of the fed bias nodes.

    Once the swing builds up (0.2 ns), the gates lose GATE_CHARGE and the
    common node COMMON_CHARGE of level, which flows back through their feed
    resistors, so the settled starts are those charges.
    """
    held = held or {"vbias": vbias, "xcore.g1": vbias, "xcore.g2": vbias,
                    "xcore.nvar": vtune, "vtune": vtune}
    dt = 1e-12
    t = np.arange(int(round(stop / dt)) + 1) * dt
    onset = 1 - np.exp(-t / 0.2e-9)
    gate, common, tune = (np.empty_like(t) for _ in range(3))
    gate[0], common[0], tune[0] = held["xcore.g1"], held["xcore.nvar"], held["vtune"]
    fed_gate = fed_common = 0.0
    for k in range(1, t.size):
        fed_gate += 1.8e7 * (vbias - gate[k - 1]) * dt
        into_common = (tune[k - 1] - common[k - 1]) * dt
        fed_common += 6e8 * into_common
        tune[k] = tune[k - 1] - 1.2e8 * into_common + 4.7e7 * (vtune - tune[k - 1]) * dt
        gate[k] = held["xcore.g1"] - gate_charge * onset[k] + fed_gate
        common[k] = held["xcore.nvar"] - common_charge * onset[k] + fed_common
    swing = 0.8 * np.sin(2 * np.pi * f * t)
    ripple = 5e-4 * np.cos(4 * np.pi * f * t)
    return {"time": t, "v(a)": 0.4 + swing / 2, "v(b)": 0.4 - swing / 2,
            "i(Vcore)": np.full_like(t, -4e-3),
            "v(xcore.g1)": gate + ripple - 0.4 * swing, "v(xcore.g2)": gate + ripple + 0.4 * swing,
            "v(xcore.nvar)": common, "v(vbias)": np.full_like(t, vbias), "v(vtune)": tune}


ZERO = {"gate": 0.0, "common": 0.0, "tune": 0.0}


def test_period_means_of_offset_sine():
    t, v = sine(offset=0.25, cycles=20, steps=200)
    edges = osc.rising_zeros(t, v - 0.25)
    assert np.allclose(osc.period_means(t, v, edges), 0.25, atol=1e-5)
    with pytest.raises(osc.MeasureError):
        osc.period_means(t, v, [t[0] - 1e-9, t[-1]])


def settled_levels(run, vtune=0.6, vbias=0.47, start=1e-9):
    """Largest distance of the bias nodes' means from their levels, per ns after START."""
    t = run["time"]
    gate = 0.5 * (run["v(xcore.g1)"] + run["v(xcore.g2)"])
    worst = 0.0
    for first in np.arange(start, t[-1] - 0.5e-9, 1e-9):
        keep = (t >= first) & (t <= first + 1e-9)
        worst = max(worst, abs(gate[keep].mean() - vbias),
                    abs(run["v(xcore.nvar)"][keep].mean() - vtune),
                    abs(run["v(vtune)"][keep].mean() - vtune))
    return worst


def test_start_offsets_from_the_operating_point():
    run = fed_run()
    assert settled_levels(run) > 0.01
    found, slopes = osc.start_offsets(run, 0.6, 0.47, ZERO)
    assert found["gate"] == pytest.approx(6e-3, rel=0.02)
    assert found["common"] == pytest.approx(0.113, rel=0.03)
    assert slopes["gate"] == pytest.approx(1.8e7, rel=0.1)
    assert slopes["common"] == pytest.approx(6e8, rel=0.05)
    assert slopes["tune"][0] == pytest.approx(1.2e8, rel=0.05)
    assert settled_levels(fed_run(osc.held_nodes(0.47, 0.6, found))) < 2e-4


def test_start_offsets_follow_the_sign_of_the_charge():
    found, slopes = osc.start_offsets(fed_run(gate_charge=-2e-3, common_charge=-0.03),
                                      0.6, 0.47, ZERO)
    assert found["gate"] == pytest.approx(-2e-3, rel=0.02)
    assert -0.036 < found["common"] < -0.03
    assert found["tune"] > 0
    run = fed_run(osc.held_nodes(0.47, 0.6, found), gate_charge=-2e-3, common_charge=-0.03)
    assert settled_levels(run) < 2e-4


def test_start_offsets_hold_at_their_own_start():
    found, slopes = osc.start_offsets(fed_run(), 0.6, 0.47, ZERO)
    run = fed_run(osc.held_nodes(0.47, 0.6, found))
    again, _ = osc.start_offsets(run, 0.6, 0.47, found, slopes)
    assert all(abs(again[key] - found[key]) <= osc.TOLERANCE[key] for key in found)
    read = osc.read(run, 0.6, 0.47, osc.chain_window(1e-9)[1])
    assert abs(read["bias_error_v"]) < 2e-4
    assert read["f_hz"] == pytest.approx(3.8e9, rel=1e-4)


def test_start_offsets_need_their_vectors():
    run = fed_run()
    del run["v(xcore.nvar)"]
    with pytest.raises(osc.MeasureError):
        osc.start_offsets(run, 0.6, 0.47, ZERO)
    with pytest.raises(osc.MeasureError):
        osc.start_offsets(fed_run(stop=1.5e-9), 0.6, 0.47, ZERO)


def test_read_stays_in_its_window():
    run = fed_run(stop=7e-9)
    t = run["time"]
    late = t > 5e-9
    run["v(a)"] = np.where(late, 0.4, run["v(a)"])
    run["v(b)"] = np.where(late, 0.4, run["v(b)"])
    read = osc.read(run, 0.6, 0.47, (2e-9, 5e-9))
    assert read["f_hz"] == pytest.approx(3.8e9, rel=1e-4)
    assert read["amplitude_v"] == pytest.approx(0.8, rel=1e-3)
    assert read["core_ma"] == pytest.approx(4.0)


def chained(monkeypatch, charges):
    calls = []

    def simulate(corner, band, vtune, folder, name, load, stop, held=None, cpu=None):
        calls.append((band, vtune))
        gate, common = charges(band, len(calls))
        return fed_run(held, vtune, gate_charge=gate, common_charge=common, stop=stop)

    monkeypatch.setattr(osc, "_simulate", simulate)
    return calls


def test_sweep_carries_offsets_between_bands(monkeypatch, tmp_path):
    calls = chained(monkeypatch, lambda band, _: (6e-3 + 2e-5 * band, 0.1 + 5e-4 * band))
    reads, carried = osc.sweep({}, range(6), 0.6, tmp_path)
    runs = [reads[band]["runs"] for band in range(6)]
    assert runs[0] >= 2 and runs[1:] == [1] * 5
    assert len(calls) == sum(runs)
    assert reads[5]["offsets"]["common"] == pytest.approx(1.13 * 0.1025, rel=0.03)
    assert all(abs(reads[band]["bias_error_v"]) < 2e-4 for band in range(6))
    assert carried["vbias"] == pytest.approx(0.47)

    more, _ = osc.sweep({}, [5, 4], 0.6, tmp_path, carried=carried)
    assert more[5]["runs"] == 1


def test_sweep_that_never_settles_raises(monkeypatch, tmp_path):
    chained(monkeypatch, lambda band, count: (6e-3, 0.02 * count))
    with pytest.raises(osc.MeasureError):
        osc.sweep({}, [0], 0.6, tmp_path)


def test_next_start_breaks_a_cycle():
    # found = 0.1 - 1.3 (start - 0.1): the plain step grows around 0.1
    estimate = lambda start: {"common": 0.1 - 1.3 * (start - 0.1)}
    gains = {}
    tried = [({"common": 0.0}, estimate(0.0))]
    step = osc.next_start(tried, gains)
    assert step["common"] == pytest.approx(0.23)
    tried.append(({"common": step["common"]}, estimate(step["common"])))
    assert osc.next_start(tried, gains)["common"] == pytest.approx(0.1, abs=1e-9)
    assert gains["common"] == pytest.approx(-1.3)
    assert osc.settled({"common": 0.11}, estimate(0.11), gains)["common"] == pytest.approx(0.1)


def test_next_start_takes_the_plain_step_on_a_rising_gain():
    gains = {}
    tried = [({"gate": 0.0}, {"gate": 0.004}), ({"gate": 0.004}, {"gate": 0.0072})]
    assert osc.next_start(tried, gains)["gate"] == pytest.approx(0.0072)
    assert gains == {}


def test_small_moves_leave_the_gain_unknown():
    gains = {}
    tried = [({"common": 0.1}, {"common": 0.1004}), ({"common": 0.1004}, {"common": 0.1002})]
    osc.next_start(tried, gains)
    assert gains == {}
    assert osc.settled({"common": 0.1}, {"common": 0.101}, gains)["common"] == pytest.approx(0.101)


def test_settle_time_of_a_growing_swing():
    t = np.arange(0, 6e-9, 1e-12)
    grown = 0.8 * (1 - np.exp(-t / 0.5e-9))
    v = grown * np.sin(2 * np.pi * 3.6e9 * t)
    settle = osc.settle_time(t, v)
    assert 0.5e-9 * np.log(100) - 0.3e-9 < settle < 0.5e-9 * np.log(100) + 0.3e-9
    assert osc.settle_time(t, 0.8 * np.sin(2 * np.pi * 3.6e9 * t)) < 0.3e-9
    with pytest.raises(osc.MeasureError):
        osc.settle_time(t[:500], v[:500])


def test_chain_window_moves_with_a_late_swing():
    assert osc.chain_window(0.7e-9) == (1e-9, (1.5e-9, 4.5e-9))
    fit, window = osc.chain_window(2.2e-9)
    assert fit == pytest.approx(2.2e-9)
    assert window == pytest.approx((2.7e-9, 5.7e-9))


def test_sweep_reruns_a_swing_that_settles_late(monkeypatch, tmp_path):
    stops = []

    def simulate(corner, band, vtune, folder, name, load, stop, held=None, cpu=None):
        stops.append(stop)
        run = fed_run(held, vtune, stop=stop)
        grown = 1 - np.exp(-run["time"] / 0.45e-9)
        middle = 0.5 * (run["v(a)"] + run["v(b)"])
        half = 0.5 * (run["v(a)"] - run["v(b)"]) * grown
        run["v(a)"], run["v(b)"] = middle + half, middle - half
        return run

    monkeypatch.setattr(osc, "_simulate", simulate)
    reads, carried = osc.sweep({}, [0, 1], 0.6, tmp_path)
    assert stops[0] == pytest.approx(4.5e-9)
    assert max(stops) > 5e-9
    assert reads[1]["window"][0] > 2e-9
    assert carried["settle"] > 1.5e-9
