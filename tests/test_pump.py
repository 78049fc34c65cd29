# =============================================================================
# test_pump.py  icp DAC current law
# =============================================================================

import numpy as np
import pytest

from assay import pump


def test_current_at_range_ends_and_nominal():
    assert pump.current(0) == pytest.approx(26.25e-6)
    assert pump.current(15) == pytest.approx(45e-6)
    assert pump.current(16) == pytest.approx(21 * 1.25e-6 * 32 / 18)
    assert pump.current(31) == pytest.approx(80e-6)


def test_current_rises_in_steps_of_five_percent_or_less():
    currents = np.array([pump.current(code) for code in range(32)])
    steps = np.diff(currents) / currents[:-1]
    assert np.all(steps > 0)
    assert steps.max() <= 0.05
    assert currents[-1] / currents[0] >= 3


def test_code_for_picks_nearest_both_ways():
    assert pump.code_for(46e-6) == 16
    assert pump.code_for(45.2e-6) == 15
    assert pump.code_for(1e-6) == 0
    assert pump.code_for(1e-3) == 31


def test_bad_codes_and_currents_fail():
    with pytest.raises(ValueError):
        pump.current(32)
    with pytest.raises(ValueError):
        pump.current(-1)
    with pytest.raises(ValueError):
        pump.code_for(-46e-6)
    with pytest.raises(ValueError):
        pump.code_for(float("nan"))
