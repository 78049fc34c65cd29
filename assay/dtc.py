# =============================================================================
# dtc.py  DTC code sweep and its linearity figures
# =============================================================================

import os
from pathlib import Path

import numpy as np

from assay import spice

BITS = 9
CODES = 2 ** BITS
PERIOD_NS = 8.0
FIRST_EDGE_NS = 1.0
EDGE_PS = 100.0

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


def deck(corner, codes, tmax_ps=1000.0, reltol=1e-3, trtol=0.01, vntol=1e-6):
    """Transient of the reference buffer and DTC stepping through CODES.

    The first code is held for a warm-up cycle, and every code then takes
    one reference cycle. Newton's iterations stop at RELTOL, and the
    truncation limit goes with RELTOL x TRTOL. Twice the default limit
    puts the low codes' output edges up to 0.06 ps late.
    """
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) >= CODES:
        raise DtcError("codes must lie in 0..%d" % (CODES - 1))
    codes = [codes[0]] + codes
    vdd = corner["vdd"]
    stop = rise_time_ns(len(codes) - 1) + 3.0
    start = rise_time_ns(1) - 0.05
    end = start + (len(codes) - 1) * PERIOD_NS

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
             "* code bits through kit buffers"]
    for bit in range(BITS):
        lines += ["Vbit%d bit%d 0 pwl(%s)" % (bit, bit, code_waveform(codes, bit, vdd)),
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

def sweep(corner, folder, codes, name="sweep", **options):
    """Run the code sweep; return delays (ps, one per code), power and time steps."""
    folder = Path(folder)
    log = spice.run(deck(corner, codes, **options), folder, name, timeout=3300)
    time, ref, out = spice.wrdata(folder / "edges.txt", 2)

    # the warm-up cycle starts from the operating point and may glitch
    keep = time >= (rise_time_ns(1) - 0.5) * 1e-9
    time, ref, out = time[keep], ref[keep], out[keep]
    table = delays(time, ref, out, corner["vdd"] / 2, len(codes)) * 1e12
    power_mw = -spice.measured(log, "idut") * corner["vdd"] * 1e3

    # largest time step across each output crossing
    out_edges = crossings(time, out, corner["vdd"] / 2)
    index = np.searchsorted(time, out_edges)
    step_ps = float(np.max(time[index] - time[index - 1])) * 1e12
    return table, power_mw, step_ps


def resolution(corner, folder, table, codes=(254, 255, 256)):
    """Largest change of the delays of CODES when rerun with a 1 ps step cap.

    The rerun follows the same code order as the sweep, so only the time
    step and the tolerances differ.
    """
    fine, _, _ = sweep(corner, folder, codes, name="fine", tmax_ps=1.0, reltol=1e-6,
                       trtol=0.5, vntol=1e-7)
    return float(np.max(np.abs(fine - np.asarray(table)[list(codes)])))


def characterise(corner, folder):
    """Every code at CORNER (a dict from assay.spice.corner()).

    Returns step_ps (mean step), delay0_ps, range_ps, bow_ps and delays
    (ps, index = code), plus step_max_ps, inl_ps, power_mw and
    edge_step_ps (largest time step across an output crossing).
    """
    table, power_mw, edge_step_ps = sweep(corner, folder, range(CODES))
    result = figures(table)
    result.update(delays=table, power_mw=power_mw, edge_step_ps=edge_step_ps)
    return result
