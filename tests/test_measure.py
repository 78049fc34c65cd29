# =============================================================================
# test_measure.py  tests of the loop measures
# =============================================================================

import numpy as np
import pytest

from assay import measure
from assay.measure import MeasureError


def square(t, period, delay=0.0, rise=20e-12):
    phase = np.mod(t - delay, period) / period
    return 0.5 * (1 + np.tanh(np.sin(2 * np.pi * phase) * period / (2 * np.pi * rise)))


T = np.linspace(0, 80e-9, 400001)


# edges
def test_edges_rising_times():
    found = measure.edges(T, np.sin(2 * np.pi * 125e6 * (T - 1e-9)), 0.0)
    np.testing.assert_allclose(found, 1e-9 + 8e-9 * np.arange(10), atol=1e-14)


def test_edges_falling_differ_from_rising():
    wave = np.sin(2 * np.pi * 125e6 * T)
    falling = measure.edges(T, wave, 0.0, rising=False)
    np.testing.assert_allclose(falling, 4e-9 + 8e-9 * np.arange(10), atol=1e-14)


def test_edges_interpolate_between_samples():
    found = measure.edges([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.25)
    assert found == pytest.approx([1.25])


def test_edges_after():
    found = measure.edges(T, np.sin(2 * np.pi * 125e6 * T - 1.0), 0.0, after=30e-9)
    assert found[0] > 30e-9 and found.size == 6


def test_edges_too_few_raise():
    with pytest.raises(MeasureError):
        measure.edges(T, np.zeros_like(T), 0.5)
    with pytest.raises(MeasureError):
        measure.edges(T, np.sin(2 * np.pi * 125e6 * T), 0.0, least=20)


@pytest.mark.parametrize("t, v", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_edges_garbled_raise(t, v):
    with pytest.raises(MeasureError):
        measure.edges(t, v, 0.5)


# counts
def test_counts_per_cycle():
    fast = np.arange(0, 100) * 1.0 + 0.5
    slow = np.array([1.0, 29.0, 58.0, 88.0])
    assert list(measure.counts(fast, slow)) == [28, 29, 30]


def test_counts_catch_half_rate():
    period = 1 / 3.5e9
    fast = measure.edges(T, np.sin(2 * np.pi * T / period), 0.0)
    slow = measure.edges(T, square(T, 28 * period, 1e-9), 0.5)
    assert set(measure.counts(fast, slow)) == {28}
    assert set(measure.counts(fast[::2], slow)) == {14}


def test_counts_garbled_raise():
    with pytest.raises(MeasureError):
        measure.counts([0.5, 1.5], [0.0])
    with pytest.raises(MeasureError):
        measure.counts([3.0, 4.0], [0.0, 5.0])
    with pytest.raises(MeasureError):
        measure.counts([0.5, 1.5, 1.0], [0.0, 2.0])


# charge
def test_charge_of_pulses_and_sign():
    t = np.linspace(0, 30e-9, 3001)
    current = np.where((t > 2e-9) & (t < 3e-9), 40e-6, 0.0)
    current -= np.where((t > 12e-9) & (t < 14e-9), 40e-6, 0.0)
    q = measure.charge(t, current, [0.0, 10e-9, 20e-9, 30e-9])
    np.testing.assert_allclose(q, [40e-15, -80e-15, 0.0], rtol=0.02, atol=1e-18)
    assert list(measure.signs(q, dead=1e-18)) == [1, -1, 0]


def test_charge_bounds_inside_a_step():
    q = measure.charge([0.0, 1.0], [0.0, 2.0], [0.0, 0.5, 1.0])
    np.testing.assert_allclose(q, [0.25, 0.75])


def test_charge_garbled_raise():
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1.0], [1.0, 1.0], [0.0, 2.0])
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1.0], [1.0, 1.0], [0.5])
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1.0], [1.0], [0.0, 1.0])


def test_signs_empty_raise():
    with pytest.raises(MeasureError):
        measure.signs([])


# phase error
def test_phase_errors_sign():
    ref = 8e-9 * np.arange(1, 11)
    div = ref + 20e-12
    np.testing.assert_allclose(measure.phase_errors(div, ref, 1e-9), 20e-12, atol=1e-18)
    np.testing.assert_allclose(measure.phase_errors(ref, div, 1e-9), -20e-12, atol=1e-18)


def test_phase_errors_pair_nearest():
    ref = np.array([0.0, 8e-9, 16e-9])
    div = np.array([7.9e-9, 16.3e-9])
    np.testing.assert_allclose(measure.phase_errors(div, ref, 1e-9), [-0.1e-9, 0.3e-9])


def test_phase_errors_outside_window_raise():
    with pytest.raises(MeasureError):
        measure.phase_errors([4e-9], [0.0, 8e-9], 1e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([], [0.0], 1e-9)


def test_worst_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-1.0, 3.0]) == 3.0
    assert measure.worst([3.0, -1.0]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


# settling
def test_settling_time_of_decay():
    times = np.arange(0, 1000) * 8e-9
    errors = 138e-12 * np.exp(-times / 1e-6) + 5e-12
    settle, final = measure.settling(times, errors, 1e-12)
    expected = 1e-6 * np.log(138e-12 / (1e-12 + final - 5e-12))
    assert final == pytest.approx(5e-12, abs=0.1e-12)
    assert abs(settle - expected) <= 8e-9


def test_settling_late_excursion():
    times = np.arange(0, 200) * 1.0
    errors = np.zeros(200)
    errors[100] = 3.0
    errors[50] = -3.0
    assert measure.settling(times, errors, 1.0)[0] == 101.0
    errors[100], errors[50] = -3.0, 3.0
    assert measure.settling(times, errors, 1.0)[0] == 101.0


def test_settling_never_is_inf():
    times = np.arange(0, 100) * 1.0
    errors = np.where(np.arange(100) % 2, 2.0, -2.0)
    assert measure.settling(times, errors, 1.0)[0] == float("inf")


def test_settling_garbled_raise():
    with pytest.raises(MeasureError):
        measure.settling([0.0, 1.0], [0.0, 0.0], 1.0)
    with pytest.raises(MeasureError):
        measure.settling(np.arange(30.0), np.zeros(29), 1.0)
    with pytest.raises(MeasureError):
        measure.settling(np.arange(30.0), np.zeros(30), 0.0)


# cycle means
def test_means_of_ramp():
    t = np.linspace(0, 4, 401)
    np.testing.assert_allclose(measure.means(t, 2 * t, [0, 1, 3]), [1.0, 4.0])


# behavioural oscillator fit
def test_fit_finds_lock_point_and_gain():
    from assay import behave
    vtune = np.linspace(0.35, 0.80, 5)
    freq = 3.65e9 - 165e6 * (vtune - 0.35) - 40e6 * (vtune - 0.35) ** 2
    fit = behave.Fit(vtune, freq, 3.625e9)
    v0 = 0.35 + (-165e6 + np.sqrt(165e6 ** 2 + 4 * 40e6 * 25e6)) / (2 * 40e6)
    assert fit.v0 == pytest.approx(v0, abs=1e-6)
    assert fit.kvco == pytest.approx(-165e6 - 80e6 * (v0 - 0.35), rel=1e-6)
    assert fit.excess(fit.v0) == pytest.approx(0.0, abs=1.0)
    assert fit.residual() < 1.0


def test_fit_rejects_bad_curves():
    from assay import behave
    vtune = np.linspace(0.35, 0.80, 5)
    with pytest.raises(ValueError):
        behave.Fit(vtune, 3.6e9 + 1e8 * vtune, 3.9e9)
    with pytest.raises(ValueError):
        behave.Fit(vtune, 3.6e9 + 1e8 * (vtune - 0.5) ** 2, 3.601e9)
    with pytest.raises(ValueError):
        behave.Fit(vtune[:2], [3.6e9, 3.7e9], 3.65e9)


# oscillator frequency
def test_edge_frequency_of_even_edges():
    times = 2e-9 + np.arange(30) / 3.5625e9
    assert measure.edge_frequency(times) == pytest.approx(3.5625e9, rel=1e-9)
    assert measure.edge_frequency(times[::2]) == pytest.approx(3.5625e9 / 2, rel=1e-9)


def test_edge_frequency_averages_jitter():
    jitter = np.where(np.arange(40) % 2, 0.2e-12, -0.2e-12)
    times = np.arange(40) / 3.6e9 + jitter
    assert measure.edge_frequency(times) == pytest.approx(3.6e9, rel=5e-6)


def test_edge_frequency_garbled_raise():
    with pytest.raises(MeasureError):
        measure.edge_frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.edge_frequency([3e-9, 2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.edge_frequency([1e-9, float("nan"), 3e-9])


# lock point
def test_balance_from_one_cycle():
    # sink first: charge = -46 uA x (error - static), static -12 ps
    gain = -46e-6
    assert measure.balance(30e-12, gain * 42e-12, gain) == pytest.approx(-12e-12)
    assert measure.balance(-40e-12, gain * -28e-12, gain) == pytest.approx(-12e-12)
    assert measure.balance(30e-12, gain * 42e-12, -gain) != pytest.approx(-12e-12, abs=5e-12)


def test_balance_from_two_cycles_in_either_order():
    line = lambda error: -50e-6 * (error - 7e-12)
    for pair in ((-20e-12, 25e-12), (25e-12, -20e-12)):
        errors = np.array(pair)
        assert measure.balance(errors, line(errors), 1.0) == pytest.approx(7e-12)


def test_balance_garbled_raise():
    with pytest.raises(MeasureError):
        measure.balance([1e-12, 1e-12], [1e-15, 2e-15], -46e-6)
    with pytest.raises(MeasureError):
        measure.balance([1e-12, 2e-12, 3e-12], [1e-15, 2e-15, 3e-15], -46e-6)
    with pytest.raises(MeasureError):
        measure.balance(1e-12, float("nan"), -46e-6)
    with pytest.raises(MeasureError):
        measure.balance(1e-12, 1e-15, 0.0)


# window
def test_outside_counts_both_sides():
    errors = np.array([-3.7, -3.5, 0.0, 3.5, 3.7]) * 1e-12 + 10e-12
    assert measure.outside(errors, 10e-12, 3.6e-12) == 2
    assert measure.outside(errors, 0.0, 3.6e-12) == 5
    assert measure.outside(errors - 10e-12, 0.0, 3.6e-12) == 2
    assert measure.outside(errors, 10e-12, 1.8e-12) == 4


def test_outside_catches_alternation():
    # one-cycle slip of the DTC code at N 28.5: half a period either way
    errors = np.where(np.arange(10) % 2, 70e-12, -70e-12)
    assert measure.outside(errors, 0.0, 3 * 1.19e-12) == 10


def test_outside_garbled_raise():
    with pytest.raises(MeasureError):
        measure.outside([], 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.outside([1.0, float("inf")], 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.outside([1.0], 0.0, 0.0)
