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

LEVELS = {"xcore.c1a": 0.018, "xcore.c1b": 0.018, "xcore.c2a": 0.146, "xcore.c2b": 0.146,
          "xcore.c3a": 0.273, "xcore.c3b": 0.273, "xcore.c4a": 0.40, "xcore.c4b": 0.40,
          "xcore.tap1": 0.018, "xcore.tap2": 0.146, "xcore.tap3": 0.273}


def first_run(gate_drop=0.006, tune_drop=0.004, common_drop=0.012, channel_drop=0.02,
              vbias=0.47, vtune=0.55, stop=4e-9):
    t = np.linspace(0, stop, 801)
    late = t >= 1e-9
    run = {"time": t, "v(a)": np.zeros_like(t), "v(b)": np.zeros_like(t),
           "i(Vcore)": np.zeros_like(t), "v(vcore)": np.full_like(t, 0.4)}
    run["v(vbias)"] = np.full_like(t, vbias)
    run["v(xcore.g1)"] = np.where(late, vbias - gate_drop + 0.01, vbias)
    run["v(xcore.g2)"] = np.where(late, vbias - gate_drop - 0.01, vbias)
    run["v(vtune)"] = np.where(late, vtune - tune_drop, vtune)
    run["v(xcore.nvar)"] = np.where(late, vtune - common_drop, vtune)
    for node, level in LEVELS.items():
        drop = channel_drop if node in osc.CHANNELS else 0.0
        run["v(%s)" % node] = np.where(late, level - drop, level)
    return run


def test_settled_start_lifts_by_the_drop():
    held = osc.settled_start(first_run(gate_drop=0.006, tune_drop=0.004, common_drop=0.012), 0.55)
    assert held["vbias"] == pytest.approx(0.47)
    assert held["xcore.g1"] == pytest.approx(0.476, abs=1e-6)
    assert held["xcore.g2"] == pytest.approx(0.476, abs=1e-6)
    assert held["vtune"] == pytest.approx(0.558, abs=1e-6)
    assert held["xcore.nvar"] == pytest.approx(0.558, abs=1e-6)
    assert held["xcore.c2a"] == pytest.approx(0.166, abs=1e-6)
    assert held["xcore.c4b"] == pytest.approx(0.42, abs=1e-6)
    assert held["xcore.tap2"] == pytest.approx(0.146, abs=1e-9)


def test_settled_start_lowers_on_a_rise():
    held = osc.settled_start(first_run(gate_drop=-0.003, tune_drop=-0.002, common_drop=-0.004,
                                       channel_drop=-0.01), 0.55)
    assert held["xcore.g1"] == pytest.approx(0.467, abs=1e-6)
    assert held["vtune"] == pytest.approx(0.547, abs=1e-6)
    assert held["xcore.c1a"] == pytest.approx(0.008, abs=1e-6)


def test_settled_start_needs_its_vectors():
    run = first_run()
    del run["v(vtune)"]
    with pytest.raises(osc.MeasureError):
        osc.settled_start(run, 0.55)
    run = first_run()
    del run["v(xcore.c3b)"]
    with pytest.raises(osc.MeasureError):
        osc.settled_start(run, 0.55)
    with pytest.raises(osc.MeasureError):
        osc.settled_start(first_run(stop=2.5e-9), 0.55)


def test_levels_of_reads_the_operating_point():
    run = first_run()
    run["v(xcore.c2a)"][1:] += 0.05
    assert osc.levels_of(run) == pytest.approx(LEVELS)
    run["v(xcore.tap3)"][0] = np.nan
    with pytest.raises(osc.MeasureError):
        osc.levels_of(run)
    del run["v(xcore.tap3)"]
    with pytest.raises(osc.MeasureError):
        osc.levels_of(run)


# =============================================================================
# chained runs
# =============================================================================

SLICE_RATE = 8e8            # channel feed, 5k against about 0.25 pF
SLICE_CHARGE = {"slice1": 0.03, "slice2": 0.02, "slice3": -0.004, "slice4": 0.006}


def fed_run(held=None, vtune=0.6, vbias=0.47, gate_charge=6e-3, common_charge=0.1,
            slice_charge=None, stop=5e-9, f=3.8e9):
    """Tank run of a linear model of the fed bias nodes.

    Once the swing builds up (0.2 ns), the gates lose GATE_CHARGE, the
    common node COMMON_CHARGE and each slice's channels their SLICE_CHARGE
    of level, which flows back through their feed resistors, so the settled
    starts are those charges.
    """
    slice_charge = SLICE_CHARGE if slice_charge is None else slice_charge
    held = held or osc.held_nodes(vbias, vtune, {key: 0.0 for key in osc.TOLERANCE}, LEVELS)
    dt = 1e-12
    t = np.arange(int(round(stop / dt)) + 1) * dt
    onset = 1 - np.exp(-t / 0.2e-9)
    gate, common, tune = (np.empty_like(t) for _ in range(3))
    gate[0], common[0], tune[0] = held["xcore.g1"], held["xcore.nvar"], held["vtune"]
    channels = {key: np.empty_like(t) for key in slice_charge}
    for key, side_a, _, _ in osc.SLICES:
        channels[key][0] = held[side_a]
    fed_gate = fed_common = 0.0
    fed_channel = {key: 0.0 for key in slice_charge}
    for k in range(1, t.size):
        fed_gate += 1.8e7 * (vbias - gate[k - 1]) * dt
        into_common = (tune[k - 1] - common[k - 1]) * dt
        fed_common += 6e8 * into_common
        tune[k] = tune[k - 1] - 1.2e8 * into_common + 4.7e7 * (vtune - tune[k - 1]) * dt
        gate[k] = held["xcore.g1"] - gate_charge * onset[k] + fed_gate
        common[k] = held["xcore.nvar"] - common_charge * onset[k] + fed_common
        for key, side_a, _, _ in osc.SLICES:
            rate = osc.FEED_RATE["slice3"] if key == "slice3" else SLICE_RATE
            fed_channel[key] += rate * (LEVELS[side_a] - channels[key][k - 1]) * dt
            channels[key][k] = held[side_a] - slice_charge[key] * onset[k] + fed_channel[key]
    swing = 0.8 * np.sin(2 * np.pi * f * t)
    ripple = 5e-4 * np.cos(4 * np.pi * f * t)
    run = {"time": t, "v(a)": 0.4 + swing / 2, "v(b)": 0.4 - swing / 2,
           "i(Vcore)": np.full_like(t, -4e-3), "v(vcore)": np.full_like(t, 0.4),
           "v(xcore.g1)": gate + ripple - 0.4 * swing, "v(xcore.g2)": gate + ripple + 0.4 * swing,
           "v(xcore.nvar)": common, "v(vbias)": np.full_like(t, vbias), "v(vtune)": tune}
    for key, side_a, side_b, _ in osc.SLICES:
        run["v(%s)" % side_a] = channels[key] + 0.15 * swing
        run["v(%s)" % side_b] = channels[key] - 0.15 * swing
    for node in osc.TAPS:
        run["v(%s)" % node] = np.full_like(t, LEVELS[node])
    return run


ZERO = {key: 0.0 for key in osc.TOLERANCE}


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
        for _, side_a, side_b, _ in osc.SLICES:
            channel = 0.5 * (run["v(%s)" % side_a] + run["v(%s)" % side_b])
            worst = max(worst, abs(channel[keep].mean() - LEVELS[side_a]))
    return worst


def test_build_up_known_answer():
    # drop grows as D (1 - exp(-s / tau)), node fed at RATE from its level
    rate, tau, drop, fit_start = 8e8, 0.2e-9, 0.03, 1e-9
    exact = drop + rate * drop * (np.exp((rate - 1 / tau) * fit_start) - 1) / (rate - 1 / tau)
    dt = 1e-13
    t = np.arange(int(round(2e-9 / dt)) + 1) * dt
    for start in (0.0, exact):
        offset, fed = np.empty_like(t), 0.0
        fed_trace = np.empty_like(t)
        offset[0], fed_trace[0] = start, 0.0
        for k in range(1, t.size):
            fed += rate * (-offset[k - 1]) * dt
            fed_trace[k] = fed_trace[k - 1] - offset[k - 1] * dt
            offset[k] = start - drop * (1 - np.exp(-t[k] / tau)) + fed
        found = osc.build_up(t, offset, fed_trace, start, drop, rate, fit_start)
        assert found == pytest.approx(exact, rel=2e-3)
    assert exact == pytest.approx(1.188 * drop, rel=2e-3)
    # above its level at FIT_START by the drop still to come, then level
    assert np.interp(fit_start, t, offset) == pytest.approx(drop * np.exp(-fit_start / tau),
                                                            rel=0.02)
    assert abs(offset[-1]) < 1e-3 * drop
    # a negative drop gives a negative start, and no feed no correction
    assert osc.build_up(t, -offset, -fed_trace, -exact, -drop, rate, fit_start) \
        == pytest.approx(-exact, rel=2e-3)
    assert osc.build_up(t, offset, fed_trace, exact, drop, 0.0, fit_start) == pytest.approx(drop)


def test_start_offsets_from_the_operating_point():
    run = fed_run()
    assert settled_levels(run) > 0.01
    found, slopes = osc.start_offsets(run, 0.6, 0.47, ZERO, LEVELS)
    assert found["gate"] == pytest.approx(6e-3, rel=0.02)
    assert found["common"] == pytest.approx(0.113, rel=0.03)
    assert found["slice1"] == pytest.approx(1.188 * 0.03, rel=0.02)
    assert found["slice3"] == 0.0
    assert slopes["gate"] == pytest.approx(1.8e7, rel=0.1)
    assert slopes["common"] == pytest.approx(6e8, rel=0.05)
    assert slopes["slice2"] == pytest.approx(SLICE_RATE, rel=0.05)
    assert slopes["tune"][0] == pytest.approx(1.2e8, rel=0.05)
    assert settled_levels(fed_run(osc.held_nodes(0.47, 0.6, found, LEVELS))) < 4e-4


def test_fast_channels_keep_their_start(monkeypatch):
    # a feed of 4e9/s settles the channels in 0.25 ns, long before the fit
    monkeypatch.setattr(sys.modules[__name__], "SLICE_RATE", 4e9)
    start = dict(ZERO, slice3=0.002)
    found, slopes = osc.start_offsets(fed_run(osc.held_nodes(0.47, 0.6, start, LEVELS)),
                                      0.6, 0.47, start, LEVELS)
    assert slopes["slice2"] == pytest.approx(4e9, rel=0.1)
    assert found["slice3"] == 0.002
    assert found["slice1"] == 0.0
    assert found["gate"] == pytest.approx(6e-3, rel=0.02)


def test_slice3_keeps_its_start_at_any_fit():
    # slice 3's own feed (about 0.3 ns) forgets the start even when its fit finds no slope
    start = dict(ZERO, slice3=-0.003)
    run = fed_run(osc.held_nodes(0.47, 0.6, start, LEVELS),
                  slice_charge=dict(SLICE_CHARGE, slice3=0.0))
    found, _ = osc.start_offsets(run, 0.6, 0.47, start, LEVELS)
    assert found["slice3"] == -0.003
    assert found["slice1"] != 0.0


def test_start_offsets_follow_the_sign_of_the_charge():
    charges = {key: -value for key, value in SLICE_CHARGE.items()}
    found, slopes = osc.start_offsets(fed_run(gate_charge=-2e-3, common_charge=-0.03,
                                              slice_charge=charges), 0.6, 0.47, ZERO, LEVELS)
    assert found["gate"] == pytest.approx(-2e-3, rel=0.02)
    assert -0.036 < found["common"] < -0.03
    assert found["tune"] > 0
    assert found["slice1"] == pytest.approx(1.188 * -0.03, rel=0.02)
    run = fed_run(osc.held_nodes(0.47, 0.6, found, LEVELS), gate_charge=-2e-3,
                  common_charge=-0.03, slice_charge=charges)
    assert settled_levels(run) < 4e-4


def test_start_offsets_hold_at_their_own_start():
    found, slopes = osc.start_offsets(fed_run(), 0.6, 0.47, ZERO, LEVELS)
    run = fed_run(osc.held_nodes(0.47, 0.6, found, LEVELS))
    again, _ = osc.start_offsets(run, 0.6, 0.47, found, LEVELS, slopes)
    assert all(abs(again[key] - found[key]) <= osc.TOLERANCE[key] for key in found)
    read = osc.read(run, 0.6, 0.47, osc.chain_window(1e-9)[1], LEVELS)
    assert abs(read["bias_error_v"]) < 3e-4
    assert read["f_hz"] == pytest.approx(3.8e9, rel=1e-4)


def test_start_offsets_need_their_vectors():
    run = fed_run()
    del run["v(xcore.nvar)"]
    with pytest.raises(osc.MeasureError):
        osc.start_offsets(run, 0.6, 0.47, ZERO, LEVELS)
    with pytest.raises(osc.MeasureError):
        osc.start_offsets(fed_run(stop=1.5e-9), 0.6, 0.47, ZERO, LEVELS)
    levels = dict(LEVELS)
    del levels["xcore.c4b"]
    with pytest.raises(osc.MeasureError):
        osc.start_offsets(fed_run(), 0.6, 0.47, ZERO, levels)


def test_held_nodes_put_channels_on_their_levels():
    offsets = dict(ZERO, gate=0.01, slice2=-0.02, slice4=0.005)
    held = osc.held_nodes(0.78, 0.5, offsets, LEVELS)
    assert held["xcore.g1"] == held["xcore.g2"] == pytest.approx(0.79)
    assert held["xcore.c2a"] == held["xcore.c2b"] == pytest.approx(0.126)
    assert held["xcore.c4b"] == pytest.approx(0.405)
    assert held["xcore.c1a"] == pytest.approx(0.018)
    assert held["xcore.tap2"] == pytest.approx(0.146)
    levels = dict(LEVELS)
    del levels["xcore.tap1"]
    with pytest.raises(osc.MeasureError):
        osc.held_nodes(0.78, 0.5, offsets, levels)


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


def test_read_gate_peak_and_channel_error():
    found, _ = osc.start_offsets(fed_run(), 0.6, 0.47, ZERO, LEVELS)
    run = fed_run(osc.held_nodes(0.47, 0.6, found, LEVELS))
    read = osc.read(run, 0.6, 0.47, (2e-9, 5e-9), LEVELS)
    assert read["gate_peak_v"] == pytest.approx(0.47 + 0.32 + 5e-4, abs=2e-3)
    assert abs(read["bias_error_v"]) < 1e-3
    levels = dict(LEVELS, **{"xcore.c3a": 0.283, "xcore.c3b": 0.283})
    assert osc.read(run, 0.6, 0.47, (2e-9, 5e-9), levels)["bias_error_v"] \
        == pytest.approx(-0.01, abs=1e-3)
    run["v(xcore.g2)"] = run["v(xcore.g2)"] + np.where(run["time"] > 3e-9, 0.2, 0.0)
    assert osc.read(run, 0.6, 0.47, (2e-9, 5e-9), LEVELS)["gate_peak_v"] \
        == pytest.approx(0.99, abs=3e-3)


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
    assert all(abs(reads[band]["bias_error_v"]) < osc.CHANNEL_ERROR for band in range(6))
    assert carried["vbias"] == pytest.approx(0.47)
    assert carried["levels"] == pytest.approx(LEVELS)

    more, _ = osc.sweep({}, [5, 4], 0.6, tmp_path, carried=carried)
    assert more[5]["runs"] == 1


def test_channel_errors_known():
    run = fed_run(osc.held_nodes(0.47, 0.6, ZERO, LEVELS),
                  slice_charge=dict(SLICE_CHARGE, slice2=0.0))
    errors = osc.channel_errors(run, LEVELS, (2e-9, 5e-9))
    assert abs(errors["slice2"]) < 1e-5
    assert -0.03 < errors["slice1"] < -0.001
    levels = dict(LEVELS, **{"xcore.c2a": 0.156, "xcore.c2b": 0.156})
    assert osc.channel_errors(run, levels, (2e-9, 5e-9))["slice2"] == pytest.approx(-0.01,
                                                                                    abs=1e-5)


def test_sweep_takes_a_settled_channel_window(monkeypatch, tmp_path):
    # slice 3's estimate scatters by 4 mV a run, while its channels sit level
    calls = []

    def simulate(corner, band, vtune, folder, name, load, stop, held=None, cpu=None):
        calls.append(held)
        return fed_run(held, vtune, stop=stop, slice_charge=dict(SLICE_CHARGE, slice3=0.0))

    def scattered(*args, **kwargs):
        found, slopes = start_offsets(*args, **kwargs)
        found["slice3"] += 0.004 * (-1) ** len(calls)
        return found, slopes

    start_offsets = osc.start_offsets
    monkeypatch.setattr(osc, "_simulate", simulate)
    monkeypatch.setattr(osc, "start_offsets", scattered)
    reads, _ = osc.sweep({}, [0], 0.6, tmp_path)
    assert reads[0]["runs"] <= 3
    assert abs(reads[0]["bias_error_v"]) < 1e-3


def test_sweep_needs_levels_with_offsets(monkeypatch, tmp_path):
    chained(monkeypatch, lambda band, _: (6e-3, 0.1))
    with pytest.raises(osc.MeasureError):
        osc.sweep({}, [0], 0.6, tmp_path, carried={"vbias": 0.47, "offsets": ZERO})


def test_first_point_gets_more_runs(monkeypatch, tmp_path):
    # the common node's charge keeps moving until run 10, then holds
    calls = chained(monkeypatch, lambda band, count: (6e-3, 0.1 + 0.01 * min(count, 10)))
    reads, carried = osc.sweep({}, [0], 0.6, tmp_path)
    assert 10 < reads[0]["runs"] <= osc.FIRST_RUNS
    calls = chained(monkeypatch, lambda band, count: (6e-3, 0.02 * count))
    with pytest.raises(osc.MeasureError):
        osc.sweep({}, [0], 0.6, tmp_path, carried=carried)
    assert len(calls) == osc.CHAIN_RUNS


def test_sweep_that_never_settles_raises(monkeypatch, tmp_path):
    chained(monkeypatch, lambda band, count: (6e-3, 0.02 * count))
    with pytest.raises(osc.MeasureError):
        osc.sweep({}, [0], 0.6, tmp_path)


def test_sweep_counts_a_stall_shift_in_its_start(monkeypatch, tmp_path):
    shifts = []

    def simulate(corner, band, vtune, folder, name, load, stop, held=None, cpu=None):
        shift = osc.STALL_SHIFT if held and not shifts[1:] else 0.0
        run = fed_run(osc.shifted(held, shift) if held else None, vtune, stop=stop)
        run["shift"] = shift
        shifts.append(shift)
        return run

    monkeypatch.setattr(osc, "_simulate", simulate)
    reads, _ = osc.sweep({}, [0], 0.6, tmp_path)
    assert shifts[1] == osc.STALL_SHIFT and len(shifts) >= 2
    assert abs(reads[0]["bias_error_v"]) < osc.CHANNEL_ERROR
    assert reads[0]["offsets"]["slice1"] == pytest.approx(1.188 * 0.03, rel=0.1)


def stalling_run(monkeypatch, tmp_path, stalls, message="timestep too small"):
    """_simulate against a fake ngspice that stalls on its first STALLS decks."""
    decks = []

    def run(deck, folder, name="run", timeout=1800, cpu=None):
        decks.append(deck)
        if len(decks) <= stalls:
            (Path(folder) / (name + ".log")).write_text("Error: %s\n" % message)
            raise osc.spice.SimError("stalled")
        return ""

    columns = [np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * len(osc.PROBED)
    monkeypatch.setattr(osc.spice, "run", run)
    monkeypatch.setattr(osc.spice, "wrdata", lambda path, count: columns[:count + 1])
    corner = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"}
    (tmp_path / "n.sp").write_text(".subckt cmlbuf a b outp outn ibias vdd vss\n.ends cmlbuf\n")
    held = osc.held_nodes(0.78, 0.5, dict(ZERO, slice1=0.01), LEVELS)
    return decks, lambda: osc._simulate(corner, 0, 0.5, tmp_path, "tank", "auto", 2e-9, held)


def test_stalled_run_moves_its_channels(monkeypatch, tmp_path):
    decks, simulate = stalling_run(monkeypatch, tmp_path, 1)
    assert simulate()["shift"] == pytest.approx(osc.STALL_SHIFT)
    assert ".ic v(xcore.c1a)=0.028" in decks[0] and ".ic v(xcore.c1a)=0.03\n" in decks[1]
    assert ".ic v(xcore.g1)=0.78\n" in decks[1] and ".ic v(xcore.tap1)=0.018\n" in decks[1]

    decks, simulate = stalling_run(monkeypatch, tmp_path, 2)
    assert simulate()["shift"] == pytest.approx(-osc.STALL_SHIFT)
    assert ".ic v(xcore.c1a)=0.026\n" in decks[2]

    decks, simulate = stalling_run(monkeypatch, tmp_path, 3)
    assert simulate()["shift"] == 0.0
    assert "reltol=0.0001" in decks[3] and ".ic v(xcore.c1a)=0.028\n" in decks[3]

    decks, simulate = stalling_run(monkeypatch, tmp_path, 4)
    with pytest.raises(osc.spice.SimError):
        simulate()


def test_repeated_stop_time_is_dropped(monkeypatch, tmp_path):
    decks, simulate = stalling_run(monkeypatch, tmp_path, 0)
    time = np.array([0.0, 1e-9, 2e-9, 2e-9])
    values = [np.array([0.4, 0.5, 0.6, 0.7])] * len(osc.PROBED)
    monkeypatch.setattr(osc.spice, "wrdata", lambda path, count: [time] + values[:count])
    run = simulate()
    assert list(run["time"]) == [0.0, 1e-9, 2e-9]
    assert list(run["v(a)"]) == [0.4, 0.5, 0.7]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    decks, simulate = stalling_run(monkeypatch, tmp_path, 1, message="singular matrix")
    with pytest.raises(osc.spice.SimError):
        simulate()
    assert len(decks) == 1


# =============================================================================
# Broyden start
# =============================================================================

def test_next_start_breaks_a_cycle():
    # found = 0.1 - 1.3 (start - 0.1): the plain step grows around 0.1
    estimate = lambda start: {"common": 0.1 - 1.3 * (start - 0.1)}
    jacobian = {}
    tried = [({"common": 0.0}, estimate(0.0))]
    step = osc.next_start(tried, jacobian)
    assert step["common"] == pytest.approx(0.23)
    tried.append(({"common": step["common"]}, estimate(step["common"])))
    assert osc.next_start(tried, jacobian)["common"] == pytest.approx(0.1, abs=1e-9)
    assert jacobian["matrix"][0][0] == pytest.approx(-2.3)
    assert osc.settled({"common": 0.11}, estimate(0.11), jacobian)["common"] \
        == pytest.approx(0.1)


def coupled(start):
    """Linear estimate in which the common node follows the tuning node's start."""
    return {"common": 0.1 - 1.3 * (start["common"] - 0.1) + 2.0 * start["tune"],
            "tune": -0.004 + 0.4 * start["tune"] - 0.02 * (start["common"] - 0.1),
            "slice2": -0.05 + 0.8 * (start["slice2"] + 0.05)}


def test_next_start_solves_coupled_offsets():
    start = {"common": 0.0, "tune": 0.0, "slice2": 0.0}
    jacobian = {}
    tried = []
    for _ in range(8):
        found = coupled(start)
        if all(abs(found[key] - start[key]) <= osc.TOLERANCE[key] for key in found):
            break
        tried.append((start, found))
        start = osc.next_start(tried, jacobian)
    else:
        pytest.fail("no convergence in 8 steps: %s" % start)
    assert start["slice2"] == pytest.approx(-0.05, abs=osc.TOLERANCE["slice2"] * 5)
    assert start["tune"] == pytest.approx(-0.00667, abs=osc.TOLERANCE["tune"] * 3)


def test_settled_holds_its_step():
    # a gain of 0.95 asks 20 plain steps, held to STEP_LIMIT
    jacobian = {"keys": ["slice1"], "matrix": [[-0.05]]}
    step = osc.settled({"slice1": 0.0}, {"slice1": 0.002}, jacobian)["slice1"]
    assert step == pytest.approx(osc.STEP_LIMIT * 0.002)
    jacobian = {"keys": ["slice1"], "matrix": [[-0.5]]}
    assert osc.settled({"slice1": 0.0}, {"slice1": 0.002}, jacobian)["slice1"] \
        == pytest.approx(0.004)


def test_small_moves_leave_the_jacobian_alone():
    jacobian = {}
    tried = [({"common": 0.1}, {"common": 0.1004}), ({"common": 0.1004}, {"common": 0.1002})]
    osc.next_start(tried, jacobian)
    assert jacobian == {}
    assert osc.settled({"common": 0.1}, {"common": 0.101}, jacobian)["common"] \
        == pytest.approx(0.101)


def test_jacobian_of_other_keys_is_not_used():
    jacobian = {"keys": ["common"], "matrix": [[-2.3]]}
    step = osc.settled({"gate": 0.0}, {"gate": 0.001}, jacobian)
    assert step["gate"] == pytest.approx(0.001)


# =============================================================================
# settling
# =============================================================================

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


# =============================================================================
# local Kvco
# =============================================================================

VTUNES = np.arange(0.35, 0.8001, 0.05)


def test_local_slopes_known():
    f = 3.9e9 - 150e6 * VTUNES
    assert np.allclose(osc.local_slopes(VTUNES, f), -150e6)
    order = np.r_[5:10, 0:5]
    assert np.allclose(osc.local_slopes(VTUNES[order], f[order]), -150e6)


def test_kvco_ratio_known():
    # slopes 100 and 200 MHz/V in one band: ratio 2, not 0.5
    f = np.concatenate([3.9e9 - 100e6 * (VTUNES[:5] - 0.35),
                        3.9e9 - 20e6 - 200e6 * (VTUNES[5:] - 0.55)])
    flat = 3.4e9 - 120e6 * VTUNES
    assert osc.kvco_ratio([(VTUNES, f)]) == pytest.approx(2.0, rel=1e-6)
    assert osc.kvco_ratio([(VTUNES, flat), (VTUNES, f)]) == pytest.approx(2.0, rel=1e-6)
    assert osc.kvco_ratio([(VTUNES, f), (VTUNES, flat)]) == pytest.approx(2.0, rel=1e-6)
    assert osc.kvco_ratio([(VTUNES, flat)]) == pytest.approx(1.0)
    assert osc.kvco_ratio([(VTUNES, -f)]) == pytest.approx(2.0, rel=1e-6)


def test_kvco_ratio_is_per_band():
    # two straight bands of unequal slope have no spread inside either
    low = 3.4e9 - 100e6 * VTUNES
    high = 3.9e9 - 160e6 * VTUNES
    assert osc.kvco_ratio([(VTUNES, low), (VTUNES, high)]) == pytest.approx(1.0)


def test_kvco_ratio_rejects_garbled():
    f = 3.9e9 - 150e6 * VTUNES
    bent = f.copy()
    bent[4] = bent[3] + 1e6
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([(VTUNES, bent)])
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([(VTUNES, f[:-1])])
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([(VTUNES[:2], f[:2])])
    nan = f.copy()
    nan[2] = np.nan
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([(VTUNES, nan)])
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([(np.r_[VTUNES, 0.8], np.r_[f, f[-1]])])
    with pytest.raises(osc.MeasureError):
        osc.kvco_ratio([])
