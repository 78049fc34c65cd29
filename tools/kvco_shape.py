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

# A polynomial of degree 3 to 5 must follow each band's points to this share
# of its chord's span, or the shape between them is not to be trusted.
FIT_TOLERANCE = 0.02
DEGREES = (3, 4, 5)

# largest share by which one corner's shape may differ from the one table
CORNER_ERROR = 0.05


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
    """Polynomial through a band's points, checked over the chord LOW to HIGH.

    The lowest degree from DEGREES that follows the points is taken, and
    never one with fewer than two points to spare, so a hump between the
    slices' edges is followed where the points resolve it.
    """
    vtune = np.array([v for v, _ in points])
    freq = np.array([f for _, f in points])
    if len(set(vtune)) < 4:
        raise ShapeError("%d distinct vtune points, a cubic needs 4" % len(set(vtune)))
    if vtune.min() > low + 1e-9 or vtune.max() < high - 1e-9:
        raise ShapeError("points span %.3f to %.3f V, short of the chord %.4f to %.4f V"
                         % (vtune.min(), vtune.max(), low, high))
    degrees = [d for d in DEGREES if d == DEGREES[0] or d <= len(set(vtune)) - 3]
    for degree in degrees:
        curve = np.polynomial.Polynomial.fit(vtune, freq, degree)
        span = abs(curve(high) - curve(low))
        miss = np.max(np.abs(curve(vtune) - freq))
        if span > 0 and miss <= FIT_TOLERANCE * span:
            break
    else:
        raise ShapeError("a polynomial of degree %d misses the points by %.3g Hz against a"
                         " chord of %.3g Hz" % (degree, miss, span))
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


def corner_table(shapes, k):
    """One table for the mean shapes of several corners, and its error.

    SHAPES maps a corner to its mean shape. The table is the middle of the
    corners' spread at each place, which halves the largest error. The
    error of a corner is its largest relative distance from the table.
    """
    if not shapes:
        raise ShapeError("no corner to make the table from")
    stack = np.array(list(shapes.values()))
    middle = 0.5 * (stack.min(axis=0) + stack.max(axis=0))
    scale = 1 << k["KVCO_SHAPE_FRACTION"]
    table = [int(round(value * scale)) for value in middle]
    if min(table) <= 0 or max(table) >= 1 << k["KVCO_SHAPE_BITS"]:
        raise ShapeError("shape %s does not fit %d bits" % (table, k["KVCO_SHAPE_BITS"]))
    coded = np.array(table) / scale
    errors = {corner: float(np.max(np.abs(shape / coded - 1))) for corner, shape in shapes.items()}
    return table, middle, errors


def corner_of(argument):
    """Corner name and path of one csv argument, CORNER=PATH or a path under
    the vco bench's folder of the corner."""
    if "=" in argument:
        corner, path = argument.split("=", 1)
        if not corner or not path:
            raise ShapeError("%r: expected CORNER=PATH" % argument)
        return corner, Path(path)
    path = Path(argument)
    return path.parent.name, path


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
    parser.add_argument("csv", nargs="*", default=[str(TUNING)],
                        help="tuning.csv of a vco run at each corner, as CORNER=PATH or a path"
                             " in the corner's folder (default: the run at tt)")
    parser.add_argument("--run", required=True, help="runs that made the csv, e.g. 'vco bench, tt, 8fca92f'")
    parser.add_argument("--package", default=str(PACKAGE))
    parser.add_argument("--bands", help="bands to average, e.g. 5-9 (default: the bands that reach"
                                        " the output range between the preset levels)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--error", type=float, default=CORNER_ERROR,
                        help="largest share by which one corner may differ from the table")
    parser.add_argument("--dry-run", action="store_true", help="print the block, write nothing")
    args = parser.parse_args(argv)

    k = read_package(NAMES, args.package)
    bands = parse_bands(args.bands) if args.bands else None
    shapes, used = {}, {}
    for argument in args.csv:
        corner, path = corner_of(argument)
        if corner in shapes:
            raise ShapeError("corner %s given twice" % corner)
        _, shapes[corner], used[corner] = shape_table(read_tuning(path), k, args.vdd, bands)
    table, middle, errors = corner_table(shapes, k)

    places = ["%.3f" % (index / (len(table) - 1)) for index in range(len(table))]
    print("x       %s" % "  ".join(places))
    for corner, shape in shapes.items():
        print("%-7s %s  bands %s, %.1f %% off the table at most"
              % (corner, "  ".join("%5.3f" % value for value in shape),
                 ",".join(str(b) for b in used[corner]), 100 * errors[corner]))
    print("table   %s" % "  ".join("%5.3f" % (value / (1 << k["KVCO_SHAPE_FRACTION"]))
                                   for value in table))
    print("code    %s" % "  ".join("%5d" % value for value in table))
    worst = max(errors, key=errors.get)
    if errors[worst] > args.error:
        raise ShapeError("one table misses %s by %.1f %%, over the %.1f %% allowed, so none"
                         " is written" % (worst, 100 * errors[worst], 100 * args.error))
    bands_text = "; ".join("%s bands %s" % (corner, ",".join(str(b) for b in used[corner]))
                           for corner in shapes)
    source = "from %s (%s), middle of the corners' shapes, each within %.1f %%" % (
        args.run, bands_text, 100 * errors[worst])
    if args.dry_run:
        print("\n".join(block(table, source)))
    else:
        write_block(args.package, table, source)
        print("kvco_shape: %s written" % args.package)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ShapeError, PackageError) as error:
        sys.exit("kvco_shape: %s" % error)
