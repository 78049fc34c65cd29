#!/usr/bin/env python3
# =============================================================================
# kvco_shape.py  local Kvco shape table from the vco bench
# =============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.package import PackageError, read_package  # noqa: E402

TUNING = ROOT / "build/signoff/pll.sim.vco/spec/vco/tt/tuning.csv"
PACKAGE = ROOT / "rtl/synth_pkg.sv"
OUTPUT_RANGE = (3.50e9, 3.675e9)
BEGIN = "// kvco_shape begin"
END = "// kvco_shape end"
NAMES = ("KVCO_LOW_FRACTION", "KVCO_HIGH_FRACTION", "KVCO_SHAPE_POINTS",
         "KVCO_SHAPE_FRACTION", "KVCO_SHAPE_BITS")

# A cubic must follow each band's points to this share of its chord's span,
# or the shape between them is not to be trusted.
FIT_TOLERANCE = 0.02


class ShapeError(ValueError):
    pass


# =============================================================================
# tuning curves
# =============================================================================

def read_tuning(path):
    """Points (vtune, f) of every band in a vco bench tuning.csv."""
    path = Path(path)
    if not path.exists():
        raise ShapeError("%s: no such file" % path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or set(reader.fieldnames) != {"band", "vtune", "f"}:
            raise ShapeError("%s: expected the columns band, vtune, f" % path)
        curves = {}
        for line, row in enumerate(reader, 2):
            try:
                band, vtune, freq = int(row["band"]), float(row["vtune"]), float(row["f"])
            except (TypeError, ValueError):
                raise ShapeError("%s line %d: unreadable row %r" % (path, line, row)) from None
            if not (math.isfinite(vtune) and math.isfinite(freq)) or freq <= 0:
                raise ShapeError("%s line %d: vtune %r, f %r" % (path, line, vtune, freq))
            curves.setdefault(band, []).append((vtune, freq))
    if not curves:
        raise ShapeError("%s: no points" % path)
    return {band: sorted(points) for band, points in curves.items()}


def fit(points, low, high):
    """Cubic through a band's points, checked over the chord LOW to HIGH."""
    vtune = np.array([v for v, _ in points])
    freq = np.array([f for _, f in points])
    if len(set(vtune)) < 4:
        raise ShapeError("%d distinct vtune points, a cubic needs 4" % len(set(vtune)))
    if vtune.min() > low + 1e-9 or vtune.max() < high - 1e-9:
        raise ShapeError("points span %.3f to %.3f V, short of the chord %.4f to %.4f V"
                         % (vtune.min(), vtune.max(), low, high))
    curve = np.polynomial.Polynomial.fit(vtune, freq, 3)
    span = abs(curve(high) - curve(low))
    miss = np.max(np.abs(curve(vtune) - freq))
    if span <= 0 or miss > FIT_TOLERANCE * span:
        raise ShapeError("a cubic misses the points by %.3g Hz against a chord of %.3g Hz"
                         % (miss, span))
    slope = curve.deriv()(np.linspace(low, high, 201))
    if np.any(slope == 0) or np.any(np.sign(slope) != np.sign(slope[0])):
        raise ShapeError("the curve turns inside the chord")
    return curve


def band_shape(curve, low, high, points):
    """Local slope over chord slope at POINTS places x spread evenly in the
    chord's frequency, x = 0 at LOW and 1 at HIGH."""
    f_low, f_high = curve(low), curve(high)
    chord = (f_high - f_low) / (high - low)
    slope = curve.deriv()
    shape = []
    for index in range(points):
        place = index / (points - 1)
        target = f_low + place * (f_high - f_low)
        a, b = low, high
        for _ in range(60):
            middle = 0.5 * (a + b)
            if (curve(a) - target) * (curve(middle) - target) <= 0:
                b = middle
            else:
                a = middle
        shape.append(slope(0.5 * (a + b)) / chord)
    return np.array(shape)


def loop_bands(curves, low, high, output=OUTPUT_RANGE):
    """Bands that reach the output range between the preset levels."""
    chosen = []
    for band, points in sorted(curves.items()):
        vtune = np.array([v for v, _ in points])
        freq = np.array([f for _, f in points])
        reach = np.interp([low, high], vtune, freq)
        if reach.min() <= output[1] and reach.max() >= output[0]:
            chosen.append(band)
    return chosen


def shape_table(curves, k, vdd, bands=None):
    """Fixed-point table, the mean shape and the bands it averages."""
    low, high = k["KVCO_LOW_FRACTION"] * vdd, k["KVCO_HIGH_FRACTION"] * vdd
    if bands is None:
        bands = loop_bands(curves, low, high)
    if not bands:
        raise ShapeError("no band reaches %.3f to %.3f GHz between %.4f and %.4f V"
                         % (OUTPUT_RANGE[0] / 1e9, OUTPUT_RANGE[1] / 1e9, low, high))
    shapes = []
    for band in bands:
        if band not in curves:
            raise ShapeError("band %d is not in the tuning table" % band)
        try:
            curve = fit(curves[band], low, high)
        except ShapeError as error:
            raise ShapeError("band %d: %s" % (band, error)) from None
        shapes.append(band_shape(curve, low, high, k["KVCO_SHAPE_POINTS"]))
    mean = np.mean(shapes, axis=0)
    scale = 1 << k["KVCO_SHAPE_FRACTION"]
    table = [int(round(value * scale)) for value in mean]
    if min(table) <= 0 or max(table) >= 1 << k["KVCO_SHAPE_BITS"]:
        raise ShapeError("shape %s does not fit %d bits" % (table, k["KVCO_SHAPE_BITS"]))
    return table, mean, list(bands)


# =============================================================================
# package block
# =============================================================================

def block(table, source):
    lines = ["    %s: generated by tools/kvco_shape.py, do not edit" % BEGIN,
             "    // %s" % source]
    lines += ["    localparam int  %-21s = %d;" % ("KVCO_SHAPE_%d" % index, value)
              for index, value in enumerate(table)]
    lines.append("    " + END)
    return lines


def write_block(path, table, source):
    path = Path(path)
    lines = path.read_text().splitlines()
    begins = [i for i, line in enumerate(lines) if line.strip().startswith(BEGIN)]
    ends = [i for i, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ShapeError("%s: expected one '%s' line before one '%s' line" % (path, BEGIN, END))
    lines[begins[0]:ends[0] + 1] = block(table, source)
    path.write_text("\n".join(lines) + "\n")


def parse_bands(text):
    bands = []
    for part in text.split(","):
        hit = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not hit:
            raise ShapeError("bands %r: expected a list such as 5-9,11" % text)
        first = int(hit.group(1))
        bands += range(first, int(hit.group(2) or first) + 1)
    return sorted(set(bands))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the local Kvco shape into the package")
    parser.add_argument("csv", nargs="?", default=str(TUNING), help="tuning.csv of a vco run at tt")
    parser.add_argument("--run", required=True, help="run that made the csv, e.g. 'vco bench, tt, 8fca92f'")
    parser.add_argument("--package", default=str(PACKAGE))
    parser.add_argument("--bands", help="bands to average, e.g. 5-9 (default: the bands that reach"
                                        " the output range between the preset levels)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--dry-run", action="store_true", help="print the block, write nothing")
    args = parser.parse_args(argv)

    k = read_package(NAMES, args.package)
    curves = read_tuning(args.csv)
    bands = parse_bands(args.bands) if args.bands else None
    table, mean, used = shape_table(curves, k, args.vdd, bands)
    source = "from %s, mean of bands %s" % (args.run, ", ".join(str(b) for b in used))
    for index, (value, exact) in enumerate(zip(table, mean)):
        print("x %.3f  shape %.4f  code %d" % (index / (len(table) - 1), exact, value))
    if args.dry_run:
        print("\n".join(block(table, source)))
    else:
        write_block(args.package, table, source)
        print("kvco_shape: %s written, bands %s" % (args.package, used))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ShapeError, PackageError) as error:
        sys.exit("kvco_shape: %s" % error)
