# =============================================================================
# test_kvco_shape.py  local Kvco shape table from tuning curves
# =============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import kvco_shape  # noqa: E402
from kvco_shape import ShapeError  # noqa: E402
from model.package import read_package  # noqa: E402

K = read_package(kvco_shape.NAMES)
LOW, HIGH = K["KVCO_LOW_FRACTION"] * 1.2, K["KVCO_HIGH_FRACTION"] * 1.2


def drop(v):
    """Fall of the test curve, in units of 100 MHz, whose slope runs from
    100 to 200 MHz/V over 0.35 to 0.80 V."""
    return (v - 0.35) + (v - 0.35) ** 2 / 0.9


def slope(v):
    return 1 + (v - 0.35) / 0.45


CHORD = (drop(HIGH) - drop(LOW)) / (HIGH - LOW)


def doubling_shape(place):
    """Exact shape of the test curve at a place in the chord's frequency."""
    wanted = drop(LOW) + place * (drop(HIGH) - drop(LOW))
    # drop(v) = wanted, solved for v
    u = 0.45 * (-1 + np.sqrt(1 + 4 * wanted / 0.9))
    return slope(0.35 + u) / CHORD


def test_straight_curves_give_a_flat_shape():
    curves = kvco_shape.read_tuning(CASES / "tuning_straight.csv")
    table, mean, bands = kvco_shape.shape_table(curves, K, 1.2)
    assert table == [256] * 9
    assert mean == pytest.approx(np.ones(9), abs=1e-9)
    # bands 36.5 MHz apart, 3.893 to 3.840 GHz between the levels in band 0:
    # bands 5 to 10 reach 3.50 to 3.675 GHz there
    assert bands == list(range(5, 11))


def test_doubling_slope_gives_the_ramp():
    curves = kvco_shape.read_tuning(CASES / "tuning_doubling.csv")
    table, mean, _ = kvco_shape.shape_table(curves, K, 1.2)
    exact = [doubling_shape(index / 8) for index in range(9)]
    assert mean == pytest.approx(exact, rel=1e-6)
    assert table == [int(round(256 * value)) for value in exact]
    # the slope at the high level over that at the low level, not its inverse
    assert mean[-1] / mean[0] == pytest.approx((1 + (HIGH - 0.35) / 0.45) / (1 + (LOW - 0.35) / 0.45))
    assert np.all(np.diff(table) > 0)


def test_the_place_is_spread_in_frequency_not_vtune():
    curves = kvco_shape.read_tuning(CASES / "tuning_doubling.csv")
    _, mean, _ = kvco_shape.shape_table(curves, K, 1.2, bands=[7])
    assert mean[4] == pytest.approx(doubling_shape(0.5), rel=1e-6)
    assert abs(mean[4] - slope(0.5 * (LOW + HIGH)) / CHORD) > 1e-3


def test_band_list():
    assert kvco_shape.parse_bands("5-7,9") == [5, 6, 7, 9]
    with pytest.raises(ShapeError):
        kvco_shape.parse_bands("5-x")


def outside_block(text):
    lines = text.splitlines()
    begin = next(i for i, line in enumerate(lines) if "kvco_shape begin" in line)
    end = next(i for i, line in enumerate(lines) if "kvco_shape end" in line)
    return lines[:begin] + lines[end + 1:]


def test_block_is_written_between_the_markers(tmp_path):
    package = tmp_path / "synth_pkg.sv"
    shutil.copy(ROOT / "rtl/synth_pkg.sv", package)
    before = package.read_text()
    kvco_shape.write_block(package, list(range(100, 109)), "test run")
    values = read_package(["KVCO_SHAPE_%d" % index for index in range(9)], package)
    assert [values["KVCO_SHAPE_%d" % index] for index in range(9)] == list(range(100, 109))
    assert "// test run" in package.read_text()
    assert outside_block(package.read_text()) == outside_block(before)
    kvco_shape.write_block(package, list(range(100, 109)), "test run")
    assert package.read_text().count("kvco_shape begin") == 1


def test_package_without_markers_fails(tmp_path):
    package = tmp_path / "synth_pkg.sv"
    package.write_text("package synth_pkg;\nendpackage\n")
    with pytest.raises(ShapeError):
        kvco_shape.write_block(package, [256] * 9, "test run")


def test_missing_or_garbled_csv_fails(tmp_path):
    with pytest.raises(ShapeError):
        kvco_shape.read_tuning(tmp_path / "tuning.csv")
    with pytest.raises(ShapeError):
        kvco_shape.read_tuning(CASES / "tuning_garbled.csv")
    (tmp_path / "columns.csv").write_text("band,v,f\n0,0.35,3.9e9\n")
    with pytest.raises(ShapeError):
        kvco_shape.read_tuning(tmp_path / "columns.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ShapeError):
        kvco_shape.read_tuning(tmp_path / "empty.csv")
    (tmp_path / "nan.csv").write_text("band,vtune,f\n0,0.35,nan\n")
    with pytest.raises(ShapeError):
        kvco_shape.read_tuning(tmp_path / "nan.csv")


def test_too_few_or_short_points_fail(tmp_path):
    lines = (CASES / "tuning_doubling.csv").read_text().splitlines()
    # three points a band
    (tmp_path / "three.csv").write_text("\n".join([lines[0]] + [line for line in lines[1:]
                                                                if ",0.380," not in line]) + "\n")
    with pytest.raises(ShapeError):
        kvco_shape.shape_table(kvco_shape.read_tuning(tmp_path / "three.csv"), K, 1.2)
    # no point beyond the high level
    (tmp_path / "short.csv").write_text("\n".join(
        [lines[0]] + [line.replace(",0.800,", ",0.700,").replace(",0.770,", ",0.650,")
                      for line in lines[1:]]) + "\n")
    with pytest.raises(ShapeError):
        kvco_shape.shape_table(kvco_shape.read_tuning(tmp_path / "short.csv"), K, 1.2)
    # a band asked for that the table does not hold
    with pytest.raises(ShapeError):
        kvco_shape.shape_table(kvco_shape.read_tuning(CASES / "tuning_doubling.csv"), K, 1.2,
                               bands=[16])


def test_command_writes_the_package(tmp_path):
    package = tmp_path / "synth_pkg.sv"
    shutil.copy(ROOT / "rtl/synth_pkg.sv", package)
    assert kvco_shape.main([str(CASES / "tuning_straight.csv"), "--run", "test run",
                            "--package", str(package)]) == 0
    values = read_package(None, package)
    assert {values["KVCO_SHAPE_%d" % index] for index in range(9)} == {256}
    with pytest.raises(ShapeError):
        kvco_shape.main([str(tmp_path / "none.csv"), "--run", "test run", "--package", str(package)])


# corners
def test_one_table_sits_in_the_middle_of_the_corners():
    shapes = {"slow": np.full(9, 1.1), "tt": np.full(9, 1.0), "fast": np.full(9, 0.9)}
    table, middle, errors = kvco_shape.corner_table(shapes, K)
    assert table == [256] * 9
    assert middle == pytest.approx(np.ones(9))
    assert errors == pytest.approx({"slow": 0.1, "tt": 0.0, "fast": 0.1})
    # a corner's error is taken against the coded table, either side of it
    shapes = {"fast": np.array([0.5] + [1.0] * 8), "slow": np.array([1.5] + [1.0] * 8)}
    table, _, errors = kvco_shape.corner_table(shapes, K)
    assert table[0] == 256
    assert errors == pytest.approx({"fast": 0.5, "slow": 0.5})
    assert kvco_shape.corner_table(dict(reversed(list(shapes.items()))), K)[0] == table
    with pytest.raises(ShapeError):
        kvco_shape.corner_table({}, K)


def test_corner_names_of_the_arguments():
    assert kvco_shape.corner_of("slow=a/b.csv") == ("slow", Path("a/b.csv"))
    assert kvco_shape.corner_of("build/vco/fast/tuning.csv") == (
        "fast", Path("build/vco/fast/tuning.csv"))
    for garbled in ("=a.csv", "slow="):
        with pytest.raises(ShapeError):
            kvco_shape.corner_of(garbled)


def humped(tmp_path, depth):
    """Tuning csv of bands 0 to 15 in 50 mV steps, whose slope dips in the
    middle of the window by DEPTH of its mean."""
    rows = ["band,vtune,f"]
    for band in range(16):
        for step in range(10):
            v = 0.35 + 0.05 * step
            drop = (v - 0.35) - depth * 0.45 / (2 * np.pi) * np.sin(2 * np.pi * (v - 0.35) / 0.45)
            rows.append("%d,%.3f,%.6e" % (band, v, 3.9e9 - band * 36.5e6 - 150e6 * drop))
    path = tmp_path / ("hump_%g.csv" % depth)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_hump_between_the_edges_takes_a_higher_degree(tmp_path):
    curves = kvco_shape.read_tuning(humped(tmp_path, 0.3))
    _, mean, _ = kvco_shape.shape_table(curves, K, 1.2, bands=[0, 15])
    # slope 1 - 0.3 cos(2 pi u): lowest where u = 0 and 1, highest in the middle
    assert np.argmax(mean) == 4
    assert 0.65 < mean[0] < 0.8 and 1.1 < mean[4] < 1.2


def test_corners_within_the_error_write_one_table(tmp_path):
    package = tmp_path / "synth_pkg.sv"
    shutil.copy(ROOT / "rtl/synth_pkg.sv", package)
    arguments = ["tt=%s" % (CASES / "tuning_straight.csv"), "slow=%s" % humped(tmp_path, 0.02),
                 "--run", "test runs", "--package", str(package), "--bands", "0,15"]
    assert kvco_shape.main(arguments) == 0
    values = read_package(None, package)
    assert {values["KVCO_SHAPE_%d" % index] for index in range(9)} <= set(range(250, 263))
    assert "test runs" in package.read_text()


def test_corners_beyond_the_error_write_nothing(tmp_path):
    package = tmp_path / "synth_pkg.sv"
    shutil.copy(ROOT / "rtl/synth_pkg.sv", package)
    before = package.read_text()
    arguments = ["tt=%s" % (CASES / "tuning_straight.csv"), "slow=%s" % humped(tmp_path, 0.3),
                 "--run", "test runs", "--package", str(package), "--bands", "0,15"]
    with pytest.raises(ShapeError, match="misses (tt|slow) by 1[56]"):
        kvco_shape.main(arguments)
    assert package.read_text() == before
    with pytest.raises(ShapeError):
        kvco_shape.main(arguments[:1] + ["tt=%s" % humped(tmp_path, 0.0)] + arguments[2:])
