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


# expected count
def test_expected_count_follows_the_modulus():
    assert fcount.expected_count(400, 0) == pytest.approx(100)
    assert fcount.expected_count(290, 1) == pytest.approx(70)
    assert fcount.expected_count(300, 2) == pytest.approx(70)
    with pytest.raises(ValueError):
        fcount.expected_count(100, 3)
    with pytest.raises(ValueError):
        fcount.expected_count(-1, 0)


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
