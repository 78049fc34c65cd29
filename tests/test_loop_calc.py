# =============================================================================
# test_loop_calc.py  checks of the loop hand calculation
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import loop_calc  # noqa: E402


# second-order loop: C2 and C3 negligible, R3 shorted
def second_order(icp=50e-6, kvco=100e6, n=30.0, r1=20e3, c1=100e-12):
    network = {"r1": r1, "c1": c1, "c2": 1e-19, "r3": 1e-3, "c3": 1e-19}
    a = icp * kvco / n / c1
    tau = r1 * c1
    x = (a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2
    omega = math.sqrt(x)
    return network, omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


def test_second_order_crossover_and_margin():
    network, crossover, margin = second_order()
    result = loop_calc.response(50e-6, 100e6, 30.0, network)
    assert result["crossover"] == pytest.approx(crossover, rel=2e-3)
    assert result["phase_margin"] == pytest.approx(margin, abs=0.3)


def test_gain_scales_crossover():
    network, crossover, _ = second_order(icp=100e-6)
    result = loop_calc.response(100e-6, 100e6, 30.0, network)
    assert result["crossover"] == pytest.approx(crossover, rel=2e-3)
    low = loop_calc.response(50e-6, 100e6, 30.0, network)
    assert result["crossover"] > 1.5 * low["crossover"]


def test_third_pole_costs_margin():
    plain = loop_calc.response(46e-6, 115e6, 28.7, loop_calc.FILTER)
    loaded = loop_calc.response(46e-6, 115e6, 28.7,
                                dict(loop_calc.FILTER, **loop_calc.VARACTOR))
    assert loaded["phase_margin"] < plain["phase_margin"]
    assert loaded["peaking_db"] > plain["peaking_db"]


def test_worst_in_both_orders():
    small = {"peaking_db": 0.4}
    large = {"peaking_db": 1.3}
    assert loop_calc.worst([small, large], "peaking_db") == 1.3
    assert loop_calc.worst([large, small], "peaking_db") == 1.3


def test_missing_filter_value_fails():
    network = dict(loop_calc.FILTER)
    del network["c3"]
    with pytest.raises(ValueError):
        loop_calc.response(46e-6, 115e6, 28.7, network)


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        loop_calc.response(-46e-6, 115e6, 28.7, loop_calc.FILTER)
    with pytest.raises(ValueError):
        loop_calc.response(46e-6, float("nan"), 28.7, loop_calc.FILTER)
    with pytest.raises(ValueError):
        loop_calc.worst([], "peaking_db")
