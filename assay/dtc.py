# =============================================================================
# dtc.py  DTC code sweep and its linearity figures
# =============================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from assay import spice

BITS = 9
CODES = 2 ** BITS
PERIOD_NS = 8.0
FIRST_EDGE_NS = 1.0
EDGE_PS = 100.0

# Far predecessors moved a code by at most 0.014 ps at tt, 0.012 ps at fast
# and 0.099 ps at slow (code 1 after 510) in schematic runs of these decks.
CHECK_CODES = (511, 0, 510, 1, 384, 127, 383, 128, 256, 255)
FINE_BLOCKS = ((0, 2), (254, 256))
FINE = {"tmax_ps": 1.0, "reltol": 1e-6, "trtol": 0.5, "vntol": 1e-7}

# Four parts of the sweep, the last one short since it waits for the reruns.
# A part's first code after the warm-up read 0.16 ps off at slow, the third
# 0.0001 ps, so each part starts four codes early.
CHUNK_STARTS = (0, 148, 296, 444)
LEAD_IN = 4
WORKERS = 4

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class DtcError(ValueError):
    pass


# -----------------------------------------------------------------------------
# stimulus and deck
# -----------------------------------------------------------------------------

def rise_time_ns(cycle):
    """Start of the reference rising edge of CYCLE (cycle 0 is the warm-up)."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def code_waveform(codes, bit, vdd):
    """PWL points of one code bit, changing half a period after each rising edge."""
    edge = EDGE_PS * 1e-3
    level = vdd if (codes[0] >> bit) & 1 else 0.0
    points = [(0.0, level)]
    for cycle in range(1, len(codes)):
        new = vdd if (codes[cycle] >> bit) & 1 else 0.0
        if new != level:
            start = rise_time_ns(cycle) - PERIOD_NS / 2
            points += [(start, level), (start + edge, new)]
            level = new
    return " ".join("%.4fn %.4g" % point for point in points)


def deck(corner, codes, tmax_ps=1000.0, reltol=1e-3, trtol=0.01, vntol=1e-6,
         warmup=None, skip=0):
    """Transient of the reference buffer and DTC stepping through CODES.

    WARMUP (the first code unless given) is held for a warm-up cycle, and
    every code then takes one reference cycle. Newton's iterations stop at
    RELTOL, and the truncation limit goes with RELTOL x TRTOL. Twice the
    default limit puts the low codes' output edges up to 0.06 ps late.
    The mean supply current leaves out the first SKIP codes.
    """
    codes = [int(code) for code in codes]
    warmup = codes[0] if warmup is None and codes else warmup
    if not codes or min(codes + [warmup]) < 0 or max(codes + [warmup]) >= CODES:
        raise DtcError("codes must lie in 0..%d" % (CODES - 1))
    codes = [int(warmup)] + codes
    vdd = corner["vdd"]
    stop = rise_time_ns(len(codes) - 1) + 3.0
    end = rise_time_ns(1) - 0.05 + (len(codes) - 1) * PERIOD_NS
    start = rise_time_ns(1 + skip) - 0.05

    kit = "" if "sg13g2_buf_2" in Path(corner["netlist"]).read_text() else \
        ".include %s\n" % KIT_CELLS

    lines = ["* dtc code sweep",
             spice.includes(corner) + kit,
             ".option method=trap reltol=%g abstol=1e-12 vntol=%g trtol=%g"
             % (reltol, vntol, trtol),
             "",
             "* supplies",
             "Vdut vdut 0 {vdd}",
             "Vaux vaux 0 {vdd}",
             "",
             "* reference, 50 ohm source",
             "Vref src 0 pulse(0 {vdd} %gn %gp %gp %gn %gn)"
             % (FIRST_EDGE_NS, EDGE_PS, EDGE_PS, PERIOD_NS / 2 - EDGE_PS * 1e-3, PERIOD_NS),
             "Rref src ref_in 50",
             "",
             "* devices under test",
             "Xrefbuf ref_in clk_ref vdut 0 refbuf",
             "Xdtc clk_ref ref_d %s vdut 0 dtc" % " ".join("code%d" % k for k in range(BITS)),
             "",
             "* loads: logic clock, pfd flip-flop, sampler nand",
             "Xclock clk_logic clk_ref vaux 0 sg13g2_buf_2",
             "Xpfd q qn ref_d qn vaux vaux 0 sg13g2_dfrbp_1",
             "Xsampler early ref_d vaux vaux 0 sg13g2_nand2_1",
             "",
             "* code bits, 1 kohm logic drivers into kit buffers"]
    for bit in range(BITS):
        lines += ["Vbit%d drive%d 0 pwl(%s)" % (bit, bit, code_waveform(codes, bit, vdd)),
                  "Rbit%d drive%d bit%d 1k" % (bit, bit, bit),
                  "Xbit%d code%d bit%d vaux 0 sg13g2_buf_2" % (bit, bit, bit)]
    lines += ["",
              ".control",
              "save v(ref_in) v(ref_d) i(Vdut)",
              "tran 0.1p %.4fn 0 %gp" % (stop, tmax_ps),
              "meas tran idut avg i(Vdut) from=%.4fn to=%.4fn" % (start, end),
              "wrdata edges.txt v(ref_in) v(ref_d)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------

def slopes(time, value):
    """Node slopes of the monotone cubic through the samples (Fritsch-Carlson)."""
    step = np.diff(time)
    secant = np.diff(value) / step
    slope = np.empty_like(value)
    slope[0], slope[-1] = secant[0], secant[-1]
    left, right = secant[:-1], secant[1:]
    weight_left = 2 * step[1:] + step[:-1]
    weight_right = step[1:] + 2 * step[:-1]
    same = left * right > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    slope[1:-1] = np.where(same, mean, 0.0)
    return slope


def crossings(time, value, level):
    """Rising crossings of LEVEL on the monotone cubic through the samples.

    A straight line between the two samples either side reads the output
    edge about 0.02 ps late at the sweep's time step, because the edge
    bends there. The cubic follows the bend, and a flat corner next to
    the crossing still gives the linear answer.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DtcError("trace must be two equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DtcError("trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise DtcError("time does not increase")
    below = value < level
    hits = np.nonzero(below[:-1] & ~below[1:])[0]
    slope = slopes(time, value)

    # bisect the Hermite segment, which is below LEVEL at 0 and not below at 1
    step = time[hits + 1] - time[hits]
    start, end = value[hits] - level, value[hits + 1] - level
    rise_start, rise_end = slope[hits] * step, slope[hits + 1] * step
    low, high = np.zeros(hits.size), np.ones(hits.size)
    for _ in range(50):
        s = 0.5 * (low + high)
        cubic = ((2 * s - 3) * s * s + 1) * start + ((s - 2) * s + 1) * s * rise_start \
            + (3 - 2 * s) * s * s * end + (s - 1) * s * s * rise_end
        low = np.where(cubic < 0, s, low)
        high = np.where(cubic < 0, high, s)
    return time[hits] + 0.5 * (low + high) * step


def delays(time, ref, out, level, cycles):
    """Delay of every cycle from the ref crossing to the next out crossing.

    Exactly CYCLES ref edges must be found, each followed by one out edge
    before the next ref edge.
    """
    ref_edges = crossings(time, ref, level)
    out_edges = crossings(time, out, level)
    if ref_edges.size != cycles:
        raise DtcError("%d reference edges, %d expected" % (ref_edges.size, cycles))
    ends = np.append(ref_edges[1:], np.inf)
    result = np.empty(cycles)
    for index, (edge, limit) in enumerate(zip(ref_edges, ends)):
        after = out_edges[(out_edges > edge) & (out_edges < limit)]
        if after.size != 1:
            raise DtcError("cycle %d: %d output edges" % (index, after.size))
        result[index] = after[0] - edge
    return result


def edge_file(path, level, cycles):
    """Delays (s) of CYCLES cycles in a wrdata file of v(ref_in) and v(ref_d).

    Also returns the largest time step across an output crossing. The
    warm-up cycle starts from the operating point and may glitch, so the
    file is read from half a nanosecond before the first measured edge.
    """
    try:
        time, ref, out = spice.wrdata(path, 2)
    except ValueError as error:
        raise DtcError("%s: unreadable edge file (%s)" % (path, error))
    keep = time >= (rise_time_ns(1) - 0.5) * 1e-9
    time, ref, out = time[keep], ref[keep], out[keep]
    result = delays(time, ref, out, level, cycles)

    out_edges = crossings(time, out, level)
    index = np.searchsorted(time, out_edges)
    return result, float(np.max(time[index] - time[index - 1]))


def predecessor_change(table_ps, codes, check_ps):
    """Largest change of CODES' delays from the table to a rerun in another order."""
    table_ps = np.asarray(table_ps, dtype=float)
    check_ps = np.asarray(check_ps, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if table_ps.shape != (CODES,) or check_ps.shape != codes.shape or codes.size == 0:
        raise DtcError("need a full table and one rerun delay a code")
    if not (np.all(np.isfinite(table_ps)) and np.all(np.isfinite(check_ps))):
        raise DtcError("delays hold nan or inf")
    return float(np.max(np.abs(check_ps - table_ps[codes])))


def fit_residual(delays_ps, order):
    """Largest deviation from a least-squares polynomial of ORDER over code."""
    codes = np.arange(len(delays_ps))
    fit = np.polyval(np.polyfit(codes, delays_ps, order), codes)
    return float(np.max(np.abs(delays_ps - fit)))


def figures(delays_ps):
    """Linearity figures of a full table of delays, one per code, in ps."""
    delays_ps = np.asarray(delays_ps, dtype=float)
    if delays_ps.shape != (CODES,) or not np.all(np.isfinite(delays_ps)):
        raise DtcError("need %d finite delays, got shape %s" % (CODES, delays_ps.shape))
    steps = np.diff(delays_ps)
    span = delays_ps[-1] - delays_ps[0]
    if span <= 0:
        raise DtcError("delay does not grow with code (range %.3g ps)" % span)
    return {
        "step_max_ps": float(np.max(np.abs(steps))),
        "range_ps": float(span),
        "step_ps": float(span / (CODES - 1)),
        "inl_ps": fit_residual(delays_ps, 1),
        "bow_ps": fit_residual(delays_ps, 2),
        "delay0_ps": float(delays_ps[0]),
    }


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------

def sweep(corner, folder, codes, name="sweep", cpu=None, **options):
    """Run the code sweep; return delays (ps, one per code), power and time steps.

    The run's CPU seconds are appended to CPU when a list is given.
    """
    folder = Path(folder)
    log = spice.run(deck(corner, codes, **options), folder, name, timeout=3300, cpu=cpu)
    table, step = edge_file(folder / "edges.txt", corner["vdd"] / 2, len(codes))
    power_mw = -spice.measured(log, "idut") * corner["vdd"] * 1e3
    return table * 1e12, power_mw, step * 1e12


def fine_order(blocks):
    """Codes of the fine rerun, and a mask of those compared with the sweep.

    Each block (first, last) is entered from the code below it, as in the
    sweep, and that lead-in code is not compared. Code 0 needs none, since
    the warm-up cycle holds it in both runs.
    """
    codes, compared = [], []
    for first, last in blocks:
        if not 0 <= first <= last < CODES:
            raise DtcError("bad block of codes %d to %d" % (first, last))
        if first > 0:
            codes.append(first - 1)
            compared.append(False)
        codes += range(first, last + 1)
        compared += [True] * (last - first + 1)
    return codes, np.array(compared)


def chunks(starts=CHUNK_STARTS, lead_in=LEAD_IN):
    """Warm-up code, codes run and codes kept of each part of the sweep.

    Every part is warmed up at code 0 as the whole sweep is, then runs at
    least LEAD_IN codes below its own from an even code, and drops their
    delays. The pfd flip-flop load toggles on every output edge, so at
    each kept code it holds the same state as in one transient over all
    codes, and every kept code follows the same codes as there.
    """
    bounds = [int(start) for start in starts] + [CODES]
    if bounds[0] != 0 or np.any(np.diff(bounds) <= 0):
        raise DtcError("parts must start at 0 and rise within 0..%d" % (CODES - 1))
    parts = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        start = max(first - lead_in, 0)
        start -= start % 2
        parts.append((0, list(range(start, last)), list(range(first, last))))
    return parts


def join(parts):
    """Table of every code's delay from PARTS, each (codes, delays), in any order."""
    codes, table = [], []
    for part_codes, part_delays in parts:
        if len(part_codes) != len(part_delays):
            raise DtcError("a part has %d codes and %d delays"
                           % (len(part_codes), len(part_delays)))
        codes += [int(code) for code in part_codes]
        table += [float(delay) for delay in part_delays]
    if sorted(codes) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes))
        raise DtcError("parts miss codes %s or repeat some" % missing[:8])
    result = np.empty(CODES)
    result[codes] = table
    return result


def characterise(corner, folder, cpu=None):
    """Every code, the reordered codes and the fine blocks at CORNER.

    The parts of the sweep and the two reruns run side by side. Returns
    the figures of the table, delays (ps, index = code), power_mw,
    edge_step_ps (largest time step across an output crossing),
    predecessor_ps and resolution_ps. CPU, a dict, collects each run's
    CPU seconds under sweep, order and fine.
    """
    folder = Path(folder)
    cpu = {} if cpu is None else cpu
    for part in ("sweep", "order", "fine"):
        cpu.setdefault(part, [])
    fine_codes, compared = fine_order(FINE_BLOCKS)

    # The fine rerun differs from the sweep only in its time step and
    # tolerances. The order rerun puts the ends and the major carries after
    # a code far from them, at the sweep's settings. Both go first, so the
    # shortest part of the sweep comes last.
    pool = ThreadPoolExecutor(WORKERS)
    try:
        fine = pool.submit(sweep, corner, folder / "fine", fine_codes, name="fine",
                           cpu=cpu["fine"], **FINE)
        order = pool.submit(sweep, corner, folder / "order", CHECK_CODES, name="order",
                            cpu=cpu["order"])
        parts = [(kept, pool.submit(sweep, corner, folder / "sweep" / ("from_%03d" % kept[0]),
                                    codes, warmup=warmup, skip=len(codes) - len(kept),
                                    cpu=cpu["sweep"]))
                 for warmup, codes, kept in chunks()]
        runs = [(codes, job.result()) for codes, job in parts]
        order, fine = order.result()[0], fine.result()[0]
    finally:
        pool.shutdown(cancel_futures=True)

    table = join((codes, run[0][-len(codes):]) for codes, run in runs)
    result = figures(table)
    fine_codes = np.array(fine_codes)[compared]
    result.update(
        delays=table,
        power_mw=sum(run[1] * len(codes) for codes, run in runs) / CODES,
        edge_step_ps=max(run[2] for _, run in runs),
        predecessor_ps=predecessor_change(table, CHECK_CODES, order),
        resolution_ps=predecessor_change(table, fine_codes, fine[compared]))
    return result
