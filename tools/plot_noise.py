# =============================================================================
# plot_noise.py  oscillator phase noise by source from phase_noise.csv
# =============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import isf

ROOT = Path(__file__).resolve().parent.parent
SHOWN = 6                   # largest sources drawn on their own


def read(path, band):
    sources = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"band", "source", "offset_hz", "white", "flicker"}:
        raise ValueError("%s: expected columns band, source, offset_hz, white, flicker" % path)
    for row in rows:
        if int(row["band"]) == band:
            sources.setdefault(row["source"], []).append(
                (float(row["offset_hz"]), float(row["white"]), float(row["flicker"])))
    if not sources:
        raise ValueError("%s: no rows for band %d" % (path, band))
    return {name: np.array(sorted(points)).T for name, points in sources.items()}


def main():
    parser = argparse.ArgumentParser(description="plot the phase noise of a vco_noise run")
    parser.add_argument("csv", help="phase_noise.csv written by the vco_noise bench")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--run", required=True, help="source of the run, e.g. 'schematic, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc/img/phase_noise.png"))
    args = parser.parse_args()

    sources = read(args.csv, args.band)
    offset = next(iter(sources.values()))[0]
    rate = {name: white + flicker for name, (_, white, flicker) in sources.items()}
    total = sum(rate.values())
    order = sorted(rate, key=lambda name: -np.max(rate[name] / total))

    figure, axes = plt.subplots(figsize=(5.2, 3.8), dpi=100)
    axes.semilogx(offset, isf.dbc(total, offset), color="black", linewidth=1.6, label="total")
    for k, name in enumerate(order[:SHOWN]):
        axes.semilogx(offset, isf.dbc(rate[name], offset), linewidth=1,
                      color=plt.cm.tab10(k), label=name)
    rest = sum(rate[name] for name in order[SHOWN:]) if len(order) > SHOWN else None
    if rest is not None:
        axes.semilogx(offset, isf.dbc(rest, offset), linewidth=0.8, linestyle=":",
                      color="0.4", label="others")
    white = sum(w for _, w, _ in sources.values())
    flicker = sum(f for _, _, f in sources.values())
    corner = isf.corner(offset, white, flicker)
    # a corner below the offsets simulated is carried on as 1/f
    note = "" if corner >= offset[0] else ", extrapolated"
    axes.axvline(corner, color="0.5", linewidth=0.6, linestyle="--")
    axes.annotate("1/f3 corner %.2g kHz%s" % (corner / 1e3, note), (corner, axes.get_ylim()[1]),
                  fontsize=6, xytext=(3, -10), textcoords="offset points")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Band %d, %s\nestimate from ISF and .noise on the schematic"
                   % (args.band, args.run), fontsize=8)
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, isf.IsfError) as error:
        sys.exit("plot_noise: %s" % error)
