# =============================================================================
# plot_tuning.py  tuning curves of every band from tuning.csv
# =============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    curves = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"band", "vtune", "f"}:
        raise ValueError("%s: expected columns band, vtune, f" % path)
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["vtune"]), float(row["f"])))
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="plot the tuning curves of a vco run")
    parser.add_argument("csv", help="tuning.csv written by the vco bench")
    parser.add_argument("--run", required=True, help="source of the run, e.g. 'schematic, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc/img/tuning_curves.png"))
    args = parser.parse_args()

    curves = read(args.csv)

    figure, axes = plt.subplots(figsize=(4.5, 3.6), dpi=100)
    for band, points in sorted(curves.items()):
        vtune, f = zip(*points)
        axes.plot(vtune, [x / 1e9 for x in f], marker="o", markersize=2.5, linewidth=1,
                  color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (vtune[-1], f[-1] / 1e9), fontsize=6,
                      xytext=(3, 0), textcoords="offset points", va="center")
    axes.axhspan(3.50, 3.675, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator bands, %s" % args.run, fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit("plot_tuning: %s" % error)
