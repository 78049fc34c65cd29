# =============================================================================
# test_isf.py  tests of the ISF, corner and noise-file measures
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import isf

F0 = 3.6e9
STEPS = 100


def kicked(kick_phases, shifts, cycles_apart=6, drift=0.0):
    """Sine at F0 whose phase steps by SHIFTS at kicks placed at KICK_PHASES."""
    period = 1 / F0
    times = np.array([((k + 1) * cycles_apart + 3 + x) * period
                      for k, x in enumerate(kick_phases)])
    t = np.arange(int((times[-1] / period + cycles_apart) * STEPS)) * period / STEPS
    phase = 2 * np.pi * F0 * t * (1 + drift * t / t[-1])
    plain = np.sin(phase)
    for when, shift in zip(times, shifts):
        phase = phase + np.where(t > when, shift, 0.0)
    return t, np.sin(phase), plain, times


# =============================================================================
# kick shifts
# =============================================================================

def test_kick_shifts_known_isf():
    # a kick into the capacitor of an ideal tank moves the phase by -sin(x)
    phases = isf.grid(24) + 0.01
    expected = -0.004 * np.sin(2 * np.pi * phases)
    t, v, plain, times = kicked(phases, expected)
    shifts, measured, period, residual = isf.kick_shifts(t, v, t, plain, times)
    assert period == pytest.approx(1 / F0, rel=1e-6)
    # each kick lands later in the cycle by the shifts before it
    moved = phases + np.concatenate([[0], np.cumsum(expected)[:-1]]) / (2 * np.pi)
    assert measured == pytest.approx(moved, abs=1e-4)
    assert shifts == pytest.approx(expected, abs=5e-5)
    assert isf.rms(shifts) == pytest.approx(0.004 / np.sqrt(2), rel=0.02)
    assert abs(isf.dc(shifts)) < 1e-4


def test_period_of_unequal_half_cycles():
    # a 45 % duty cycle at either parity of the crossings before the first kick
    for first in (0.2, 0.7):
        t, _, plain, times = kicked([first, first + 0.1], [0.0, 0.0])
        skewed = np.sin(2 * np.pi * F0 * t) + 0.156
        _, _, period, _ = isf.kick_shifts(t, skewed, t, skewed, times)
        assert period == pytest.approx(1 / F0, rel=1e-4)


def test_kick_on_a_crossing():
    t, v, plain, times = kicked([0.0, 0.5, 0.0], [0.002, -0.003, 0.001])
    shifts, *_ = isf.kick_shifts(t, v, t, plain, times)
    assert shifts == pytest.approx([0.002, -0.003, 0.001], abs=5e-5)


def test_kick_delay_is_negative_shift():
    t, v, plain, times = kicked([0.3, 0.6], [-0.01, +0.02])
    shifts, *_ = isf.kick_shifts(t, v, t, plain, times)
    assert shifts == pytest.approx([-0.01, 0.02], abs=2e-4)


def test_kick_shifts_through_slow_drift():
    t, v, plain, times = kicked([0.2, 0.45, 0.7], [0.003, -0.002, 0.001], drift=2e-4)
    shifts, *_ = isf.kick_shifts(t, v, t, plain, times)
    assert shifts == pytest.approx([0.003, -0.002, 0.001], abs=1e-4)


def test_kick_outside_trace_fails():
    t, v, plain, times = kicked([0.2, 0.4], [0.001, 0.001])
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(t, v, t, plain, [times[0], t[-1] + 1e-9])


def test_kicks_out_of_order_fail():
    t, v, plain, times = kicked([0.2, 0.4], [0.001, 0.001])
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(t, v, t, plain, times[::-1])


def test_kick_far_off_plain_run_fails():
    t, v, plain, times = kicked([0.2, 0.4], [2.0, 0.001])
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(t, v, t, plain, times)


def test_garbled_trace_fails():
    t, v, plain, times = kicked([0.2, 0.4], [0.001, 0.001])
    v[100] = np.nan
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(t, v, t, plain, times)


# =============================================================================
# rates and phase noise
# =============================================================================

def test_white_rate_of_sine_isf():
    x = isf.grid(64)
    h = np.sin(2 * np.pi * x)
    assert isf.white_rate(h, np.full((1, 1, 64), 2.0)) == pytest.approx(1.0)


def test_white_rate_counts_correlation():
    # a current into a and out of b sees h_a - h_b
    x = isf.grid(64)
    h = np.vstack([np.sin(2 * np.pi * x), -np.sin(2 * np.pi * x)])
    cov = np.array([[1.0, -1.0], [-1.0, 1.0]])[:, :, None] * np.ones(64)
    assert isf.white_rate(h, cov) == pytest.approx(2.0)


def test_flicker_rate_is_dc_squared():
    x = isf.grid(64)
    h = 0.3 + np.sin(2 * np.pi * x)
    assert isf.flicker_rate(h, np.ones(64)) == pytest.approx(0.09)
    assert isf.flicker_rate(h, 2 * np.ones(64)) == pytest.approx(0.36)


def test_dbc_of_white_phase_rate():
    # rate 2 (2 pi f)^2 gives 1, so 0 dBc/Hz
    assert isf.dbc(2 * (2 * np.pi * 1e6) ** 2, 1e6) == pytest.approx(0.0)
    assert isf.dbc(1e-3, 1e6) == pytest.approx(10 * np.log10(1e-3 / (8 * np.pi ** 2 * 1e12)))


def test_pushed_scales_with_k_squared():
    assert isf.pushed(2e8, 1e-16, 1e6) == pytest.approx(4 * isf.pushed(1e8, 1e-16, 1e6))


# =============================================================================
# corners
# =============================================================================

OFFSETS = np.logspace(3, 7, 17)


def test_corner_of_synthetic_spectrum():
    white = 1.0 / OFFSETS ** 2
    flicker = 1.0e5 / OFFSETS ** 3
    assert isf.corner(OFFSETS, white, flicker) == pytest.approx(1e5, rel=1e-3)
    assert isf.corner(OFFSETS, white, 2 * flicker) == pytest.approx(2e5, rel=1e-3)


def test_corner_below_the_grid_extrapolates():
    white = 1.0 / OFFSETS ** 2
    assert isf.corner(OFFSETS, white, 200.0 / OFFSETS ** 3) == pytest.approx(200, rel=1e-3)


def test_corner_needs_matching_input():
    with pytest.raises(isf.IsfError):
        isf.corner(OFFSETS, np.ones(3), np.ones(17))
    with pytest.raises(isf.IsfError):
        isf.corner(OFFSETS, np.zeros(17), np.ones(17))


def test_fit_corner_of_device_density():
    f = np.logspace(2, 9, 29)
    assert isf.fit_corner(f, 1e-22 * (1 + 3e5 / f)) == pytest.approx(3e5, rel=1e-6)
    assert isf.fit_corner(f, 1e-22 * (1 + 6e5 / f)) == pytest.approx(6e5, rel=1e-6)


def test_worst_picks_largest_in_either_order():
    assert isf.worst({0: 120.0, 15: 80.0}) == (0, 120.0)
    assert isf.worst({15: 80.0, 0: 120.0}) == (0, 120.0)
    assert isf.worst({0: 80.0, 15: 120.0}) == (15, 120.0)
    with pytest.raises(isf.IsfError):
        isf.worst({})


# =============================================================================
# ngspice noise files
# =============================================================================

def summary(values):
    """ASCII noise file in ngspice's layout, one device of each kind."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xcore.xm1.nsg13_lv_nmos", "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker", "onoise_n.xcore.xm1.nsg13_lv_nmos_idid",
             "onoise_r.xcoil.r1a", "onoise_r.xcoil.r1a_1overf", "onoise_r.xcoil.r1a_thermal"]
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(values), "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (k, name) for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(values):
        lines.append(" %d\t%.12e" % (k, row[0]))
        lines += ["\t%.12e" % value for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


ROWS = [[1e3, 1.0, 2e-9, np.sqrt(4.001e-18), 0.0, 2e-9, np.sqrt(1e-21), 3e-11, 0.0, 3e-11],
        [1e6, 1.0, 7e-11, np.sqrt(5e-21), 0.0, np.sqrt(4e-21), np.sqrt(1e-21), 3e-11, 0.0, 3e-11]]


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text(summary(ROWS))
    return path


def test_device_noise_splits_white_and_flicker(case):
    frequency, devices = isf.device_noise(case)
    assert frequency == pytest.approx([1e3, 1e6])
    white, flicker = devices["n.xcore.xm1.nsg13_lv_nmos"]
    assert flicker == pytest.approx([4e-18, 4e-21])
    assert white == pytest.approx([1e-21, 1e-21])
    white, flicker = devices["r.xcoil.r1a"]
    assert white == pytest.approx([9e-22, 9e-22])
    assert flicker == pytest.approx([0, 0])
    assert "spectrum" not in devices


def test_noise_file_without_summary_fails(tmp_path):
    text = summary([row[:3] + [0.0] * 7 for row in ROWS]).splitlines()
    keep = [l for l in text if "onoise_n" not in l and "onoise_r" not in l]
    (tmp_path / "bare.txt").write_text("\n".join(keep) + "\n")
    with pytest.raises(isf.IsfError):
        isf.device_noise(tmp_path / "bare.txt")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.device_noise(tmp_path / "none.raw")


def test_garbled_noise_file_fails(case, tmp_path):
    text = case.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(isf.IsfError):
        isf.device_noise(tmp_path / "cut.raw")
    (tmp_path / "bad.raw").write_text("\n".join(l.replace("e-", "x-") for l in text) + "\n")
    with pytest.raises(isf.IsfError):
        isf.device_noise(tmp_path / "bad.raw")


# =============================================================================
# threshold flicker, pushing and figure of merit
# =============================================================================

def test_gate_referred_of_known_density():
    gm = np.array([0.0, 1e-4, 0.01, 0.02, 0.03])
    offsets = np.array([1e3, 1e6])
    s_v = 4e-12 / offsets
    flicker = np.outer(gm ** 2, s_v)
    # a point that hardly conducts, with a ratio far off, is left out
    flicker[1] = 1e3 * gm[1] ** 2 * s_v
    density, low, high = isf.gate_referred(flicker, gm)
    assert density == pytest.approx(s_v, rel=1e-12)
    assert low == pytest.approx(s_v) and high == pytest.approx(s_v)
    flicker[2] *= 2
    density, low, high = isf.gate_referred(flicker, gm)
    assert high == pytest.approx(2 * s_v)
    assert density == pytest.approx(s_v * (2 * 1e-4 + 4e-4 + 9e-4) / 14e-4)


def test_gate_referred_needs_conduction_and_clean_input():
    with pytest.raises(isf.IsfError):
        isf.gate_referred(np.ones((3, 2)), np.zeros(3))
    with pytest.raises(isf.IsfError):
        isf.gate_referred(np.ones((3, 2)), np.ones(4))
    with pytest.raises(isf.IsfError):
        isf.gate_referred(np.full((3, 2), np.nan), np.ones(3))


def test_fit_pushing_of_each_gate():
    # nominal and +/-10 mV at each device, with the gate means a little off
    shifts = np.array([[0.4e-3, -0.3e-3], [10.2e-3, -0.2e-3], [-9.9e-3, -0.4e-3],
                       [0.5e-3, 10.1e-3], [0.3e-3, -10.3e-3]])
    k = np.array([-5.0e8, -4.6e8])
    frequencies = 3.9e9 + shifts @ k
    found, f0, residual = isf.fit_pushing(shifts, frequencies)
    assert found == pytest.approx(k, rel=1e-9)
    assert f0 == pytest.approx(3.9e9)
    assert residual < 1.0
    found, *_ = isf.fit_pushing(shifts[:, ::-1], frequencies)
    assert found == pytest.approx(k[::-1], rel=1e-9)


def test_fit_pushing_needs_runs_that_move_each_gate():
    shifts = np.array([[0, 0], [0.01, 0.01], [-0.01, -0.01], [0.02, 0.02]])
    with pytest.raises(isf.IsfError):
        isf.fit_pushing(shifts, 3.9e9 + shifts.sum(axis=1) * 1e8)
    with pytest.raises(isf.IsfError):
        isf.fit_pushing(shifts[:3], np.ones(3))
    with pytest.raises(isf.IsfError):
        isf.fit_pushing([[0, 0], [1, 0], [0, 1], [np.nan, 0]], np.ones(4))


def test_fom_of_known_oscillator():
    assert isf.fom(-110.0, 3.9e9, 1.4e-3) == pytest.approx(
        110 + 20 * np.log10(3900) - 10 * np.log10(1.4))
    assert isf.fom(-110.0, 3.9e9, 2.8e-3) == pytest.approx(isf.fom(-110.0, 3.9e9, 1.4e-3) - 3.0103,
                                                          abs=1e-3)
    with pytest.raises(isf.IsfError):
        isf.fom(-110.0, 3.9e9, 0.0)
    with pytest.raises(isf.IsfError):
        isf.fom(float("nan"), 3.9e9, 1e-3)


def test_share_pct():
    assert isf.share_pct(25.0, 100.0) == pytest.approx(25.0)
    with pytest.raises(isf.IsfError):
        isf.share_pct(1.0, 0.0)
    with pytest.raises(isf.IsfError):
        isf.share_pct(2.0, 1.0)


def test_least_picks_smallest_in_either_order():
    assert isf.least({0: 180.5, 15: 179.0}) == (15, 179.0)
    assert isf.least({15: 179.0, 0: 180.5}) == (15, 179.0)
    assert isf.least({0: 178.0, 15: 179.0}) == (0, 178.0)
    with pytest.raises(isf.IsfError):
        isf.least({})


def test_device_noise_splits_rppd_flicker(tmp_path):
    # r3_cmc names its sources with spaces, one of them "body 1/f noise"
    names = ["frequency", "inoise_spectrum", "onoise_n.xcore.xrg1.nr1",
             "onoise_n.xcore.xrg1.nr1_body 1/f noise", "onoise_n.xcore.xrg1.nr1_body thermal noise",
             "onoise_n.xcore.xrg1.nr1_end 1 parasitic shot noise",
             "onoise_n.xcore.xrg1.nr1_end 1 resistance thermal noise", "onoise_spectrum"]
    rows = [[1e3, 1.0, np.sqrt(5.3e-23 + 2.1e-24), np.sqrt(5.3e-23), np.sqrt(2.0e-24), 0.0,
             np.sqrt(1e-25), 1.0],
            [1e6, 1.0, np.sqrt(5.3e-26 + 2.1e-24), np.sqrt(5.3e-26), np.sqrt(2.0e-24), 0.0,
             np.sqrt(1e-25), 1.0]]
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: 2", "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (k, name) for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(" %d\t%.12e" % (k, row[0]))
        lines += ["\t%.12e" % value for value in row[1:]]
        lines.append("")
    path = tmp_path / "rppd.raw"
    path.write_text("\n".join(lines) + "\n")
    _, devices = isf.device_noise(path)
    white, flicker = devices["n.xcore.xrg1.nr1"]
    assert flicker == pytest.approx([5.3e-23, 5.3e-26])
    assert white == pytest.approx([2.1e-24, 2.1e-24])
