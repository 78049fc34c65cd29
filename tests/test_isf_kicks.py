# =============================================================================
# test_isf_kicks.py  kick placement of the oscillator noise bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("vco_noise_bench", ROOT / "benches/vco_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spacing(bench, phases):
    places = np.array(bench.kick_cycles(phases)) + np.array(phases)
    return np.diff(places)


def test_rising_phases_keep_their_spacing(bench):
    assert bench.kick_cycles([0.0, 0.1, 0.5]) == [4, 8, 12]
    assert spacing(bench, [0.0, 0.1, 0.5]) == pytest.approx([4.1, 4.4])


def test_falling_phase_goes_a_cycle_later(bench):
    assert bench.kick_cycles([0.9, 0.0]) == [4, 9]
    assert bench.kick_cycles([0.0, 0.9]) == [4, 8]
    assert spacing(bench, [0.9, 0.0])[0] == pytest.approx(4.1)


def test_bench_kicks_all_a_full_spacing_apart(bench):
    phases = []
    for m in range(bench.KICKS_PER_NODE):
        phases += [m / bench.KICKS_PER_NODE, (m + 0.5) / bench.KICKS_PER_NODE]
    phases += [x for _, x, _ in bench.LINEARITY]
    assert spacing(bench, phases).min() >= bench.CYCLES_APART


@pytest.mark.parametrize("bad", [1.0, -0.1, float("nan")])
def test_phase_outside_a_cycle_raises(bench, bad):
    with pytest.raises(ValueError):
        bench.kick_cycles([0.2, bad])
