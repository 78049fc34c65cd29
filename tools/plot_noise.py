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
COLUMNS = {"band", "group", "source", "path", "offset_hz", "white", "flicker"}
GROUPS = {"tank": "tank", "bias": "bias network", "tune": "tuning path"}


def read(path, band):
    """Offsets and rows of one band: (group, source, path) to (white, flicker)."""
    rows = {}
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or set(table[0]) != COLUMNS:
        raise ValueError("%s: expected columns %s" % (path, ", ".join(sorted(COLUMNS))))
    for row in table:
        if int(row["band"]) == band:
            rows.setdefault((row["group"], row["source"], row["path"]), []).append(
                (float(row["offset_hz"]), float(row["white"]), float(row["flicker"])))
    if not rows:
        raise ValueError("%s: no rows for band %d" % (path, band))
    rows = {key: np.array(sorted(points)).T for key, points in rows.items()}
    offset = next(iter(rows.values()))[0]
    if any(points.shape != (3, offset.size) or np.any(points[0] != offset)
           for points in rows.values()):
        raise ValueError("%s: sources of band %d differ in their offsets" % (path, band))
    if ("pair", "threshold", "threshold") not in rows:
        raise ValueError("%s: no threshold count of the pair in band %d" % (path, band))
    return offset, {key: (points[1], points[2]) for key, points in rows.items()}


def curves(rows):
    """Group curves, the pair by both counts, and the total of the worse count."""
    zero = 0 * next(iter(rows.values()))[0]
    group = {name: zero.copy() for name in GROUPS}
    drain, threshold = zero.copy(), zero.copy()
    for (name, source, path), (white, flicker) in rows.items():
        if name == "pair":
            if path == "threshold":
                threshold = threshold + flicker
                continue
            drain = drain + white + flicker
            threshold = threshold + white + (0 if path == "tank nodes" else flicker)
        elif name in group:
            group[name] = group[name] + white + flicker
        else:
            raise ValueError("unknown group %r" % name)
    rest = sum(group.values())
    return {"tank": group["tank"], "pair, drain current": drain, "pair, threshold": threshold,
            "bias network": group["bias"], "tuning path": group["tune"],
            "total": rest + np.maximum(drain, threshold)}


def main():
    parser = argparse.ArgumentParser(description="plot the phase noise of a vco_noise run")
    parser.add_argument("csv", help="phase_noise.csv written by the vco_noise bench")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--run", required=True, help="source of the run, e.g. 'schematic, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc/img/phase_noise.png"))
    args = parser.parse_args()

    offset, rows = read(args.csv, args.band)
    lines = curves(rows)

    figure, axes = plt.subplots(figsize=(5.2, 3.8), dpi=100)
    styles = {"total": ("black", "-", 1.6), "tank": ("tab:blue", "-", 1),
              "pair, drain current": ("tab:orange", "--", 1), "pair, threshold": ("tab:orange", "-", 1),
              "bias network": ("tab:red", "-", 1), "tuning path": ("tab:green", "-", 1)}
    for name, (color, style, width) in styles.items():
        if np.any(lines[name] > 0):
            axes.semilogx(offset, isf.dbc(np.maximum(lines[name], 1e-300), offset), color=color,
                          linestyle=style, linewidth=width, label=name)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], float(np.min(isf.dbc(lines["total"], offset))) - 50))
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
