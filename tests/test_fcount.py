# =============================================================================
# test_fcount.py  frequency counter readout and expected count
# =============================================================================

import numpy as np
import pytest

from assay import fcount

VDD = 1.2


def levels_of(value):
    return [VDD * ((value >> k) & 1) for k in range(fcount.BITS)]


# readout
def test_count_reads_count0_first():
    assert fcount.read_count(levels_of(717), VDD) == 717
    assert fcount.read_count(levels_of(1), VDD) == 1
    assert fcount.read_count(levels_of(512), VDD) == 512


def test_reversed_bits_read_otherwise():
    assert fcount.read_count(levels_of(716)[::-1], VDD) == 205


def test_weak_levels_still_read():
    levels = np.array(levels_of(300)) * 0.9 + 0.05
    assert fcount.read_count(levels, VDD) == 300


@pytest.mark.parametrize("levels", [levels_of(5)[:9], levels_of(5) + [0.0],
                                    [0.6] + levels_of(5)[1:], [np.nan] + levels_of(5)[1:]])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        fcount.read_count(levels, VDD)


# oscillator cycles
def test_cycles_of_a_known_tone():
    time = np.linspace(0, 100e-9, 200001)
    tone = np.sin(2 * np.pi * 3.6e9 * time)
    freq, cycles = fcount.oscillator_cycles(time, tone, 10e-9, 90e-9)
    assert freq == pytest.approx(3.6e9, rel=1e-4)
    assert cycles == pytest.approx(288, abs=0.05)


def test_too_few_cycles_fail():
    time = np.linspace(0, 10e-9, 1001)
    tone = np.sin(2 * np.pi * 0.3e9 * time)
    with pytest.raises(ValueError):
        fcount.oscillator_cycles(time, tone, 0, 10e-9)
    with pytest.raises(ValueError):
        fcount.oscillator_cycles(time, np.sin(2 * np.pi * 3.6e9 * time), 5e-9, 4e-9)


# prescaler count
PERIOD = 0.25e-9
DELAY = 0.3


def divided(lengths):
    """Oscillator edges and prescaler edges DELAY cycles after their cut."""
    positions = np.concatenate([[0], np.cumsum(lengths)])
    oscillator = PERIOD * np.arange(positions[-1] + 5)
    return oscillator, PERIOD * (positions + DELAY)


def at(phase):
    return PERIOD * (phase + DELAY)


def test_prescaler_count_of_known_cycles():
    oscillator, prescaler = divided([4, 4, 5, 4, 4, 4, 4, 4, 5, 4])
    count, lengths = fcount.prescaler_count(oscillator, prescaler, at(9), at(23), 1)
    assert count == pytest.approx(4 / 5 + 2 + 2 / 4, abs=1e-6)
    assert lengths == pytest.approx([5, 4, 4, 4], abs=1e-6)

    count, _ = fcount.prescaler_count(oscillator, prescaler, at(12.5), at(40), 1)
    assert count == pytest.approx(0.5 / 5 + 6 + 2 / 4, abs=1e-6)


def test_prescaler_count_at_s0_is_a_quarter_of_the_cycles():
    oscillator, prescaler = divided([4] * 12)
    count, _ = fcount.prescaler_count(oscillator, prescaler, at(3), at(33), 0)
    assert count == pytest.approx(7.5, abs=1e-6)


def test_prescaler_count_follows_the_order_of_the_cycles():
    five_first, _ = fcount.prescaler_count(*divided([5, 4, 4, 4]), at(1), at(4.5), 1)
    four_first, _ = fcount.prescaler_count(*divided([4, 5, 4, 4]), at(1), at(4.5), 1)
    assert five_first == pytest.approx(0.9 - 0.2, abs=1e-6)
    assert four_first == pytest.approx(1.1 - 0.25, abs=1e-6)


@pytest.mark.parametrize("lengths, swallow", [([4, 4, 6, 4, 4], 1), ([4, 5, 4, 4, 4], 0),
                                              ([4, 4.5, 4, 4, 4], 1), ([4, 4, 4, 4, 4], 3),
                                              ([4, 16, 4, 4, 4], 1)])
def test_prescaler_count_of_a_wrong_divider_fails(lengths, swallow):
    with pytest.raises(ValueError):
        fcount.prescaler_count(*divided(lengths), at(2), at(14), swallow)


def test_prescaler_count_of_a_garbled_span_fails():
    oscillator, prescaler = divided([4] * 6)
    for start, stop in ((at(-1), at(10)), (at(2), at(25)), (at(10), at(2)), (np.nan, at(10))):
        with pytest.raises(ValueError):
            fcount.prescaler_count(oscillator, prescaler, start, stop, 0)
    with pytest.raises(ValueError):
        fcount.prescaler_count(oscillator, prescaler[::-1], at(2), at(10), 0)
    with pytest.raises(ValueError):
        fcount.prescaler_count(oscillator[:1], prescaler, at(2), at(10), 0)
    oscillator[5] = np.nan
    with pytest.raises(ValueError):
        fcount.prescaler_count(oscillator, prescaler, at(2), at(10), 0)


# window
def test_window_edges_of_one_pulse():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time > 2e-9) & (time < 7e-9), VDD, 0.0)
    start, stop = fcount.window_edges(time, pulse, VDD)
    assert start == pytest.approx(2e-9, abs=2e-12)
    assert stop == pytest.approx(7e-9, abs=2e-12)


def test_window_of_two_pulses_or_none_fails():
    time = np.linspace(0, 10e-9, 10001)
    two = np.where(((time > 1e-9) & (time < 3e-9)) | ((time > 5e-9) & (time < 7e-9)), VDD, 0.0)
    with pytest.raises(ValueError):
        fcount.window_edges(time, two, VDD)
    with pytest.raises(ValueError):
        fcount.window_edges(time, np.zeros_like(time), VDD)
    inverted = np.where((time > 2e-9) & (time < 7e-9), 0.0, VDD)
    with pytest.raises(ValueError):
        fcount.window_edges(time, inverted, VDD)
