# =============================================================================
# gate_sweep.py  oscillator pushing, peaks and start-up against gate bias
# =============================================================================
"""Sweep the core pair's gate bias at one corner, or print the swept table."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gate_sweep"

GATES = tuple(round(0.40 + 0.05 * k, 3) for k in range(12))
BANDS = (0, 15)
VTUNE = 0.575               # middle of the 0.35 to 0.80 V window
BIAS_STEP = 0.010           # either side of each gate bias
DEVICE_STEP = 0.010         # series source at one pair gate
SOURCE = "rppd w=2u l=3.7u"  # 500 ohm at tt from the swept source
WORKERS = 3

START_CASES = ((0, VTUNE), (15, VTUNE), (15, 0.80))
START_STOP = 100e-9
START_STEP = 5e-12
START_FINAL = (80e-9, 100e-9)
START_SHARE = 0.9
START_FLOOR = 0.2           # a swing below this has not started

COLUMNS = ("corner", "temp", "vgate", "band", "f_ghz", "bias_push_mhz_v",
           "device_push_mhz_v", "drain_peak_v", "gate_peak_v", "amplitude_v",
           "startup_ns", "startup_b15_080_ns")


class SweepError(ValueError):
    pass


# =============================================================================
# figures
# =============================================================================

def pushing(low, high, step):
    """Frequency change per volt, MHz/V, from reads at -STEP and +STEP."""
    if not step > 0:
        raise SweepError("step must be positive, got %r" % step)
    values = [float(low), float(high)]
    if not all(np.isfinite(values)):
        raise SweepError("pushing needs two finite frequencies")
    return (values[1] - values[0]) / (2 * step) / 1e6


def startup_time(t, swing, final=START_FINAL, share=START_SHARE, floor=START_FLOOR):
    """Time at which SWING first reaches SHARE of its final peak.

    The final peak is the largest swing over FINAL, as the vco_start
    bench reads it. The threshold never drops under FLOOR, so a tank that
    never started gives no time and raises.
    """
    t = np.asarray(t, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if t.ndim != 1 or t.shape != swing.shape or t.size < 2:
        raise SweepError("start-up trace is empty or misshaped")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(swing))):
        raise SweepError("start-up trace holds nan or inf")
    if t[-1] < final[1] - 1e-12:
        raise SweepError("start-up run ends at %g s, before %g s" % (t[-1], final[1]))
    inside = (t >= final[0]) & (t <= final[1])
    threshold = max(share * float(np.max(swing[inside])), floor)
    above = np.nonzero(swing >= threshold)[0]
    if above.size == 0:
        raise SweepError("swing never reaches %.3f V" % threshold)
    k = int(above[0])
    if k == 0:
        return float(t[0])
    v0, v1 = swing[k - 1], swing[k]
    return float(t[k - 1] + (threshold - v0) / (v1 - v0) * (t[k] - t[k - 1]))


def gate_peak(run, window):
    """Highest value of either pair gate over WINDOW of one run."""
    t = run["time"]
    keep = (t >= window[0]) & (t <= window[1] + 1e-15)
    if np.count_nonzero(keep) < 2:
        raise SweepError("no samples in %s" % (window,))
    return float(max(np.max(run["v(xcore.g1)"][keep]), np.max(run["v(xcore.g2)"][keep])))


def recommend(rows, limit):
    """Gate bias of least pushing whose gate peak stays under LIMIT.

    ROWS are table rows of one corner. Each bias is judged by its worse
    band, and a bias where a start-up was measured must have started in
    every case. Returns the row of the chosen bias's worse band, or None.
    """
    by_gate = {}
    for row in rows:
        by_gate.setdefault(row["vgate"], []).append(row)
    best = None
    for vgate, group in sorted(by_gate.items()):
        measured = [row[key] for row in group for key in ("gate_peak_v", "bias_push_mhz_v")]
        if not all(np.isfinite(measured)):
            continue
        if max(row["gate_peak_v"] for row in group) > limit:
            continue
        starts = [row[key] for row in group for key in ("startup_ns", "startup_b15_080_ns")]
        if any(value is not None and not np.isfinite(value) for value in starts):
            continue
        worst = max(group, key=lambda row: abs(row["bias_push_mhz_v"]))
        if best is None or abs(worst["bias_push_mhz_v"]) < abs(best["bias_push_mhz_v"]):
            best = worst
    return best


# =============================================================================
# table
# =============================================================================

def _number(text, name, path):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise SweepError("%s: %s is not a number: %r" % (path, name, text)) from None
    return value


def write_table(rows, path):
    """Write ROWS as a csv file of COLUMNS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(row.get(name)) for name in COLUMNS])


def _text(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return "%d" % value
    return "nan" if not np.isfinite(value) else "%.6g" % value


def read_table(path):
    """Rows of one sweep table; a missing file, column or number raises."""
    path = Path(path)
    if not path.exists():
        raise SweepError("%s: no such table" % path)
    with open(path, newline="") as source:
        reader = csv.reader(source)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise SweepError("%s: header is %r, expected %r" % (path, header, COLUMNS))
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise SweepError("%s line %d: %d fields, expected %d"
                                 % (path, number, len(fields), len(COLUMNS)))
            row = {"corner": fields[0]}
            for name, text in zip(COLUMNS[1:], fields[1:]):
                row[name] = _number(text, name, path)
            for name in COLUMNS[1:-2]:
                if row[name] is None:
                    raise SweepError("%s line %d: %s is empty" % (path, number, name))
            row["band"] = int(row["band"])
            rows.append(row)
    if not rows:
        raise SweepError("%s: table has no rows" % path)
    return rows


def merged(path, rows):
    """ROWS with the rows of PATH at other gate biases, sorted by bias and band."""
    kept = []
    if Path(path).exists():
        taken = {row["vgate"] for row in rows}
        kept = [row for row in read_table(path) if row["vgate"] not in taken]
    return sorted(kept + list(rows), key=lambda row: (row["vgate"], row["band"]))


def markdown(tables, limit):
    """Summary of every corner's table, with the recommended bias of each."""
    lines = ["| corner | temp | vgate V | band | f GHz | bias MHz/V | device MHz/V "
             "| drain peak V | gate peak V | start-up ns | b15 0.80 V ns |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    chosen = []
    for rows in tables:
        for row in rows:
            lines.append("| %s | %g | %.2f | %d | %.4f | %.0f | %.0f | %.3f | %.3f | %s | %s |" % (
                row["corner"], row["temp"], row["vgate"], row["band"], row["f_ghz"],
                row["bias_push_mhz_v"], row["device_push_mhz_v"], row["drain_peak_v"],
                row["gate_peak_v"], _cell(row["startup_ns"]), _cell(row["startup_b15_080_ns"])))
        best = recommend(rows, limit)
        corner = "%s %g C" % (rows[0]["corner"], rows[0]["temp"])
        chosen.append("- %s: %s" % (corner, "no bias keeps the gates under %.2f V" % limit
                                    if best is None else
                                    "least pushing under %.2f V of gate peak at %.2f V, "
                                    "%.0f MHz/V in band %d" % (limit, best["vgate"],
                                                               best["bias_push_mhz_v"],
                                                               best["band"])))
    return "\n".join(lines + [""] + chosen) + "\n"


def _cell(value):
    if value is None:
        return "-"
    return "no start" if not np.isfinite(value) else "%.1f" % value


# =============================================================================
# decks
# =============================================================================

def _replace_body(netlist, cell, body):
    pattern = r"(^\s*\.subckt\s+%s\b[^\n]*\n)(.*?)(^\s*\.ends\b[^\n]*$)" % re.escape(cell)
    text, count = re.subn(pattern, lambda hit: hit.group(1) + body + hit.group(3), netlist,
                          count=1, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if count != 1:
        raise SweepError("netlist holds no subcircuit %s" % cell)
    return text


def forced_netlist(netlist, vgate):
    """NETLIST with vcobias replaced by VGATE behind about 500 ohm."""
    body = ("Vforce force vss dc %.6g\nXRforce force vbias vss %s\n" % (vgate, SOURCE))
    return _replace_body(netlist, "vcobias", body)


def pushed_netlist(netlist, step, device="XM1"):
    """NETLIST with STEP volts in series with the gate of DEVICE in vcocore."""
    pattern = r"^\s*\.subckt\s+vcocore\b[^\n]*\n(.*?)^\s*\.ends\b"
    hit = re.search(pattern, netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not hit:
        raise SweepError("netlist holds no subcircuit vcocore")
    lines = hit.group(1).splitlines()
    found = [k for k, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise SweepError("vcocore holds %d devices named %s" % (len(found), device))
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = "push_gate"
    lines[found[0]] = " ".join(words)
    lines.append("Vpush push_gate %s dc %.6g" % (gate, step))
    return _replace_body(netlist, "vcocore", "\n".join(lines) + "\n")


def variant(corner, folder, name, text):
    """Copy of CORNER whose netlist is TEXT, written to FOLDER."""
    path = Path(folder) / "netlists" / (name + ".spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return dict(corner, netlist=path)


def start_deck(corner, band, vtune, data):
    """vco_start's deck at BAND and VTUNE: tank nodes 1 mV apart, no kick."""
    return ("* oscillator start-up, band %d, vtune %.3f V\n" % (band, vtune)
            + oscillator.tank(corner, band, vtune)
            + "\n* start\n"
            + ".ic v(a)={vcore+0.0005} v(b)={vcore-0.0005}\n"
            + ".options method=trap\n"
            + ".tran %g %g 0 %g\n" % (START_STEP, START_STOP, START_STEP)
            + "\n.control\nrun\nwrdata %s v(a)-v(b)\n.endc\n.end\n" % data)


# =============================================================================
# runs
# =============================================================================

def chain(corner, netlist, folder, gates, band, kind, cpu):
    """Settled reads of one BAND over every gate bias for one KIND of run.

    KIND is (bias offset, device step). The gates are swept upwards, each
    run started from the offsets that the one before settled at. A bias
    at which the tank does not swing or settle reads as None, and the
    next one starts from its operating point.
    """
    shift, step = kind
    carried = None
    reads = {}
    for vgate in gates:
        text = forced_netlist(netlist, vgate + shift)
        if step:
            text = pushed_netlist(text, step)
        name = "b%02d_%+03d_%+03d_v%03d" % (band, round(shift * 1e3), round(step * 1e3),
                                            round(vgate * 1e3))
        place = Path(folder) / name
        tried = variant(corner, place, name, text)
        if carried is not None:
            carried = dict(carried, vbias=vgate + shift)
        try:
            result, carried = oscillator.sweep(tried, [band], VTUNE, place, carried=carried,
                                               cpu=cpu)
        except (oscillator.MeasureError, spice.SimError) as error:
            print("# band %2d  gate %.3f%+.3f V  step %+.3f V  no settled read: %s"
                  % (band, vgate, shift, step, error), flush=True)
            reads[vgate] = None
            carried = None
            continue
        read = result[band]
        run = dict(zip(("time",) + oscillator.PROBED,
                       spice.wrdata(read["data"], len(oscillator.PROBED))))
        read["gate_peak_v"] = gate_peak(run, read["window"])
        reads[vgate] = read
        print("# band %2d  gate %.3f%+.3f V  step %+.3f V  %.5f GHz  drain %.3f V  gate %.3f V"
              "  runs %d" % (band, vgate, shift, step, read["f_hz"] / 1e9, read["drain_peak_v"],
                             read["gate_peak_v"], read["runs"]), flush=True)
    return reads


def start(corner, netlist, folder, vgate, band, vtune, cpu):
    """Start-up time in ns, or nan when the tank never starts."""
    name = "start_b%02d_t%03d_v%03d" % (band, round(vtune * 1e3), round(vgate * 1e3))
    place = Path(folder) / "start"
    tried = variant(corner, place, name, forced_netlist(netlist, vgate))
    spice.run(start_deck(tried, band, vtune, name + ".dat"), place, name=name, cpu=cpu)
    t, swing = spice.wrdata(place / (name + ".dat"), 1)
    try:
        value = 1e9 * startup_time(t, swing)
    except SweepError as error:
        print("# start-up band %d, %.3f V tune, gate %.3f V: %s" % (band, vtune, vgate, error))
        value = float("nan")
    print("# start-up band %2d  tune %.3f V  gate %.3f V  %.2f ns" % (band, vtune, vgate, value),
          flush=True)
    return value


def _mean(first, second, key):
    if first is None or second is None:
        return float("nan")
    return 0.5 * (first[key] + second[key])


def _push(first, second, step):
    if first is None or second is None:
        return float("nan")
    return pushing(first["f_hz"], second["f_hz"], step)


def sweep(corner, gates, startup):
    folder = corner["dir"]
    netlist = Path(corner["netlist"]).read_text()
    cpu = []
    kinds = [(-BIAS_STEP, 0.0), (BIAS_STEP, 0.0), (0.0, -DEVICE_STEP), (0.0, DEVICE_STEP)]
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for band in BANDS:
            for kind in kinds:
                jobs[band, kind] = pool.submit(chain, corner, netlist, folder, gates, band, kind,
                                             cpu)
        starts = {}
        if startup:
            for vgate in gates:
                for band, vtune in START_CASES:
                    starts[vgate, band, vtune] = pool.submit(start, corner, netlist, folder,
                                                            vgate, band, vtune, cpu)
        reads = {key: job.result() for key, job in jobs.items()}
        starts = {key: job.result() for key, job in starts.items()}

    rows = []
    for vgate in gates:
        for band in BANDS:
            low, high = reads[band, kinds[0]][vgate], reads[band, kinds[1]][vgate]
            down, up = reads[band, kinds[2]][vgate], reads[band, kinds[3]][vgate]
            row = {
                "corner": corner["name"],
                "temp": corner["temp"],
                "vgate": vgate,
                "band": band,
                "f_ghz": _mean(low, high, "f_hz") / 1e9,
                "bias_push_mhz_v": _push(low, high, BIAS_STEP),
                "device_push_mhz_v": _push(down, up, DEVICE_STEP),
                "drain_peak_v": _mean(low, high, "drain_peak_v"),
                "gate_peak_v": _mean(low, high, "gate_peak_v"),
                "amplitude_v": _mean(low, high, "amplitude_v"),
                "startup_ns": starts.get((vgate, band, VTUNE)),
                "startup_b15_080_ns": starts.get((vgate, 15, 0.80)) if band == 15 else None,
            }
            rows.append(row)
    return rows, sum(cpu)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--startup", action="store_true",
                        help="also time the start-up at every gate bias")
    parser.add_argument("--table", metavar="FOLDER",
                        help="print the summary of the tables in FOLDER and write table.md")
    parser.add_argument("--gates", type=lambda text: tuple(float(v) for v in text.split(",")),
                        default=GATES, help="comma-separated gate biases, V")
    parser.add_argument("--limit", type=float, default=1.32,
                        help="highest gate peak allowed, V (default 1.32)")
    args = parser.parse_args()

    if args.table:
        paths = sorted(Path(args.table).glob("*.csv"))
        if not paths:
            raise SweepError("%s holds no sweep table" % args.table)
        text = markdown([read_table(path) for path in paths], args.limit)
        (Path(args.table) / "table.md").write_text(text)
        print(text, end="")
        return

    corner = spice.corner()
    rows, cpu = sweep(corner, args.gates, args.startup)
    name = "%s_%d" % (corner["name"], round(corner["temp"]))
    path = OUTPUT / (name + ".csv")
    write_table(merged(path, rows), path)
    print(markdown([read_table(path)], args.limit), end="")
    print("# %s written, %.0f CPU s" % (path, cpu))
    spice.figure("points", len(rows))
    spice.figure("cpu_minutes", cpu / 60, digits=3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, oscillator.MeasureError, SweepError, ValueError) as error:
        print("# gate sweep failed: %s" % error, flush=True)
        sys.exit(1)
