#!/usr/bin/env python3
# =============================================================================
# plot_lock.py  phase error and vtune of the settling run
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/pll.sim.loop/spec/loop/tt/settle"
IMAGE = ROOT / "doc/img/lock_transient.png"


def read_run(folder):
    table = np.genfromtxt(folder / "settle.csv", delimiter=",", names=True)
    if table.size < 2 or set(table.dtype.names) != {"time_us", "error_ps", "vtune_v"}:
        raise ValueError("%s: not a settling-run table" % (folder / "settle.csv"))
    facts = {}
    for line in (folder / "settle.txt").read_text().splitlines():
        key, _, value = line.partition(" ")
        facts[key] = value.strip()
    for key in ("corner", "ratio", "code", "settle_us"):
        if key not in facts:
            raise ValueError("%s: no %s" % (folder / "settle.txt", key))
    return table, facts


def plot(table, facts, image, run):
    time = table["time_us"]
    error = table["error_ps"]
    final = np.mean(error[-20:])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 3.8), dpi=100)
    figure.suptitle("Settling run at %s: N %s, DTC code %s, behavioural oscillator and divider\n%s"
                    % (facts["corner"], facts["ratio"], facts["code"], run), fontsize=8.5)

    # phase error
    top.plot(time, error, ".", markersize=1.5, color="tab:blue")
    top.axhspan(final - 1, final + 1, color="tab:green", alpha=0.25, lw=0)
    if facts["settle_us"] != "none":
        top.axvline(float(facts["settle_us"]), color="tab:red", lw=0.8)
        top.text(float(facts["settle_us"]), error.min(), " %s us" % facts["settle_us"],
                 fontsize=7, color="tab:red", va="bottom")
    top.set_ylabel("div - ref_d (ps)", fontsize=8)
    top.tick_params(labelsize=7)
    top.grid(alpha=0.3)

    # tuning voltage
    bottom.plot(time, table["vtune_v"], color="tab:purple", lw=0.8)
    bottom.set_ylabel("vtune (V)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.tick_params(labelsize=7)
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the loop's settling run.")
    parser.add_argument("folder", nargs="?", type=Path, default=RUN, help="settling-run folder")
    parser.add_argument("-o", "--output", type=Path, default=IMAGE, help="image to write")
    parser.add_argument("--run", required=True, help="source of the run, e.g. 'schematic, tt'")
    args = parser.parse_args()
    try:
        table, facts = read_run(args.folder)
    except (OSError, ValueError) as error:
        print("plot_lock: %s" % error, file=sys.stderr)
        return 1
    plot(table, facts, args.output, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
