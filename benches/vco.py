# =============================================================================
# vco.py  oscillator tuning range, band overlap, trap and drain peak
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import oscillator, spice

BANDS = range(16)
WINDOW = (0.35, 0.80)
THRESHOLDS = (0.38, 0.77)   # window comparators, nominal
COUNT_ERROR = 3.9e6         # one count of band search, 128 cycles of fvco/4
TRAP_BANDS = (0, 15)
KVCO_BANDS = (0, 15)
KVCO_STEPS = tuple(round(0.35 + 0.05 * step, 2) for step in range(10))


def main():
    corner = spice.corner()
    folder = corner["dir"]

    # Every band at both window ends and both thresholds, snaking over the
    # bands, and the end bands in 50 mV steps between. Each step chain
    # starts from the settled offsets of its own band.
    results = {}
    cpu = []

    def run(bands, vtune, carried):
        reads, carried = oscillator.sweep(corner, bands, vtune, folder, carried=carried, cpu=cpu)
        for band in bands:
            result = results[band, vtune] = reads[band]
            print("# band %2d  vtune %.2f V  %.4f GHz  drift %+.3f MHz  peak %.3f V"
                  "  gate peak %.3f V  coupling %.3f  bias %+.1f mV  %.2f mA  runs %d"
                  % (band, vtune, result["f_hz"] / 1e9, result["drift_hz"] / 1e6,
                     result["drain_peak_v"], result["gate_peak_v"], result["coupling"],
                     1e3 * result["bias_error_v"], result["core_ma"], result["runs"]), flush=True)
        return carried

    inner = [v for v in KVCO_STEPS if WINDOW[0] < v < WINDOW[1]]
    top = run(list(BANDS), WINDOW[0], None)
    chain = top
    for vtune in inner:
        chain = run([BANDS[-1]], vtune, chain)
    bottom = run(list(BANDS)[::-1], THRESHOLDS[0], top)
    for vtune in inner:
        bottom = run([BANDS[0]], vtune, bottom)
    carried = run(list(BANDS), THRESHOLDS[1], bottom)
    run(list(BANDS)[::-1], WINDOW[1], carried)

    # common-mode resonance against the carrier
    ratios = []
    for band in TRAP_BANDS:
        for vtune in WINDOW:
            tank = oscillator.resonances(corner, band, vtune, folder, cpu=cpu)
            ratio = tank["cm_hz"] / results[band, vtune]["f_hz"]
            ratios.append(ratio)
            print("# band %2d  vtune %.2f V  common mode %.4f GHz  differential %.4f GHz"
                  "  ratio %.3f" % (band, vtune, tank["cm_hz"] / 1e9, tank["dm_hz"] / 1e9, ratio),
                  flush=True)

    # tuning table
    lines = ["band,vtune,f"]
    lines += ["%d,%.3f,%.6e" % (band, vtune, results[band, vtune]["f_hz"])
              for band, vtune in sorted(results)]
    (Path(folder) / "tuning.csv").write_text("\n".join(lines) + "\n")

    # figures
    f_hz = [results[band, v]["f_hz"] for band in BANDS for v in WINDOW]
    spans = [(min(results[band, v]["f_hz"] for v in WINDOW),
              max(results[band, v]["f_hz"] for v in WINDOW)) for band in BANDS]
    kvco = [abs(results[band, WINDOW[1]]["f_hz"] - results[band, WINDOW[0]]["f_hz"])
            / (WINDOW[1] - WINDOW[0]) / 1e6 for band in BANDS]
    slope = results[0, WINDOW[1]]["f_hz"] - results[0, WINDOW[0]]["f_hz"]
    print("# Kvco is %s: frequency %s as vtune rises, band 0 is the highest"
          % ("negative" if slope < 0 else "positive", "falls" if slope < 0 else "rises"))

    spice.figure("f_low_ghz", min(f_hz) / 1e9)
    spice.figure("f_high_ghz", max(f_hz) / 1e9)
    spice.figure("overlap_min_pct", oscillator.overlap_pct(spans))
    inside = [(min(results[band, v]["f_hz"] for v in THRESHOLDS),
               max(results[band, v]["f_hz"] for v in THRESHOLDS)) for band in BANDS]
    spice.figure("overlap_thresholds_mhz", oscillator.overlap_hz(inside) / 1e6)
    spice.figure("count_error_mhz", COUNT_ERROR / 1e6)
    spice.figure("drain_peak_v", max(r["drain_peak_v"] for r in results.values()))
    spice.figure("gate_peak_v", max(r["gate_peak_v"] for r in results.values()))
    curves = [(KVCO_STEPS, [results[band, v]["f_hz"] for v in KVCO_STEPS]) for band in KVCO_BANDS]
    for band, (vtunes, f_hz) in zip(KVCO_BANDS, curves):
        print("# band %2d  local Kvco %s MHz/V" % (band, " ".join(
            "%.0f" % (slope / 1e6) for slope in oscillator.local_slopes(vtunes, f_hz))))
    spice.figure("kvco_ratio", oscillator.kvco_ratio(curves))
    spice.figure("kvco_min_mhz_per_v", min(kvco))
    spice.figure("kvco_max_mhz_per_v", max(kvco))
    spice.figure("core_ma", max(r["core_ma"] for r in results.values()))
    spice.figure("cm_ratio_min", min(ratios))
    spice.figure("cm_ratio_max", max(ratios))
    spice.figure("coupling_min", min(r["coupling"] for r in results.values()))
    spice.figure("drift_max_mhz", max(abs(r["drift_hz"]) for r in results.values()) / 1e6)
    spice.figure("bias_error_max_mv", 1e3 * max(abs(r["bias_error_v"]) for r in results.values()))
    print("# %d transient runs for %d points, %.0f CPU s in all"
          % (sum(r["runs"] for r in results.values()), len(results), sum(cpu)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, oscillator.MeasureError, ValueError) as error:
        print("# vco bench failed: %s" % error, flush=True)
        sys.exit(1)
