# =============================================================================
# test_pump.py  icp DAC current law
# =============================================================================

import numpy as np
import pytest

from assay import pump


def test_current_at_range_ends_and_middle():
    assert pump.current(0) == pytest.approx(22 * 0.844e-6)
    assert pump.current(31) == pytest.approx(53 * 0.844e-6)
    assert pump.current(32) == pytest.approx(22 * 0.844e-6 * 2.5)
    assert pump.current(36) == pytest.approx(26 * 0.844e-6 * 2.5)
    assert pump.current(63) == pytest.approx(53 * 0.844e-6 * 2.5)


def test_current_rises_in_steps_of_five_percent_or_less():
    currents = np.array([pump.current(code) for code in range(64)])
    steps = np.diff(currents) / currents[:-1]
    assert np.all(steps > 0)
    assert steps.max() <= 0.05
    assert steps[31] == pytest.approx(22 * 2.5 / 53 - 1)
    assert currents[-1] / currents[0] >= 5


def test_code_for_picks_nearest_both_ways():
    assert pump.code_for(46e-6) == 32
    assert pump.code_for(45.0e-6) == 31
    assert pump.code_for(100e-6) == 57
    assert pump.code_for(1e-6) == 0
    assert pump.code_for(1e-3) == 63


def test_bad_codes_and_currents_fail():
    with pytest.raises(ValueError):
        pump.current(64)
    with pytest.raises(ValueError):
        pump.current(-1)
    with pytest.raises(ValueError):
        pump.code_for(-46e-6)
    with pytest.raises(ValueError):
        pump.code_for(float("nan"))
