#!/usr/bin/env python3
# =============================================================================
# sampler.py  sampler decision against zero net pump charge
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import measure, sampler, spice             # noqa: E402
from assay.measure import MeasureError, edges, worst  # noqa: E402

# -----------------------------------------------------------------------------
# stimulus
# -----------------------------------------------------------------------------
PERIOD       = 8e-9      # 125 MHz reference
REF_HIGH     = 4e-9
EDGE         = 100e-12   # reference source edges
CLOCK_EDGE   = 50e-12    # prescaler output edges into the counters
DIVISION     = 7         # program count with the swallow count at zero
FIRST        = 6e-9
WARMUP       = 1         # cycles dropped before reading
READ_AFTER   = 3.5e-9    # early read just before ref falls
CHARGE_FROM  = -1.5e-9   # cycle window for the net charge, from the ref edge
TMAX         = 100e-12

SWEEP        = np.arange(-64e-12, 64.5e-12, 8e-12)
FINE         = np.arange(-3.5e-12, 3.6e-12, 1e-12)
CHECK        = np.arange(-2e-12, 2.5e-12, 1e-12)
TRIM_CODES   = (32, 0, 16, 24, 40, 48, 63)
TRIM_MID     = 32
TRIM_SWITCH  = 4e-9      # trim code changes this long after its cycle's ref edge

DTC_CODE     = 256
ICP_CODE     = 16        # nominal pump current, 46.7 uA
VTUNE        = 0.57
POLARITY     = -1        # the detector's up drives the pump's sink

# fF nodes hold less charge than the default chgtol, so edges would pass
# unchecked by the truncation-error control and move by picoseconds.
CHGTOL       = 1e-18

# -----------------------------------------------------------------------------
# loads (estimates from the synthesizer netlist)
# -----------------------------------------------------------------------------
WIRE_REF     = "8f"
WIRE_DIV     = "8f"
WIRE_PULSE   = "3f"
WIRE_EARLY   = "2f"

# Runs that read only the sampler leave the pump out, since it does not
# touch ref or div, and load the detector with its switch gates instead.
SWITCH_N     = "6f"      # 4u NMOS steering pair, the detector's up side
SWITCH_P     = "11f"     # 8u PMOS steering pair, the detector's dn side


def pwl(rises, high, vdd, edge=EDGE):
    points = ["0 0"]
    for rise in rises:
        points += ["%.6e 0" % rise, "%.6e %g" % (rise + edge, vdd),
                   "%.6e %g" % (rise + high, vdd), "%.6e 0" % (rise + high + edge)]
    return "PWL(" + " ".join(points) + ")"


def levels_pwl(changes, first, vdd):
    """A logic level that starts at FIRST and steps at each (time, level) pair."""
    level = vdd * first
    points = ["0 %g" % level]
    for when, value in changes:
        points += ["%.6e %g" % (when, level), "%.6e %g" % (when + EDGE, vdd * value)]
        level = vdd * value
    return "PWL(" + " ".join(points) + ")"


def static(value, width):
    """Ports of a static register on the one and zero buffers, bit 0 first."""
    return " ".join("one" if (value >> k) & 1 else "zero" for k in range(width))


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def deck(corner, shifts, trims, data, with_pump):
    """SHIFTS move each reference edge from its place on the divider's grid,
    TRIMS holds the trim code of each cycle, warm-up cycles included."""
    vdd = corner["vdd"]
    cycles = len(shifts)
    ref_rises = FIRST + PERIOD * np.arange(cycles) + np.asarray(shifts)
    stop = FIRST + PERIOD * cycles
    clock = PERIOD / DIVISION

    trim_lines = []
    for bit in range(6):
        changes = [(ref_rises[k] + TRIM_SWITCH, (trims[k + 1] >> bit) & 1)
                   for k in range(cycles - 1) if trims[k + 1] != trims[k]]
        trim_lines += ["Vt%d tsrc%d 0 %s" % (bit, bit, levels_pwl(changes, (trims[0] >> bit) & 1, vdd)),
                       "Xbt%d trim%d tsrc%d vdd 0 sg13g2_buf_2" % (bit, bit, bit)]
    pump = [
        "",
        "* detector into the pump, output held at vtune",
        "Xcp  dn  dnb  up  upb  pump  ibias_cp  %s  vdd  0  cp" % static(ICP_CODE, 5),
        "Vpump  pump  0  %g" % VTUNE,
        "Iref  vdd  iref  20u",
        "Xbias  iref  ibias_cp  icml1  icml2  vdd  0  bias",
        "XMl1  icml1  icml1  0  0  sg13_lv_nmos  w=1.5u  l=0.5u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u",
        "XMl2  icml2  icml2  0  0  sg13_lv_nmos  w=1.5u  l=0.5u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u",
    ] if with_pump else [
        "",
        "* pump switch gates as the detector's load, from the cp netlist",
        "Cup  up  0  %s" % SWITCH_N, "Cupb  upb  0  %s" % SWITCH_N,
        "Cdn  dn  0  %s" % SWITCH_P, "Cdnb  dnb  0  %s" % SWITCH_P,
    ]

    return "\n".join([
        "* sampler against zero net pump charge",
        spice.includes(corner) + ".include %s" % KIT_CELLS,
        "",
        "Vdd  vdd  0  {vdd}",
        "",
        "* static logic levels through kit buffers",
        "Vhi  hi   0  {vdd}",
        "Vlo  lo   0  0",
        "Xone  one  hi  vdd  0  sg13g2_buf_2",
        "Xzero  zero  lo  vdd  0  sg13g2_buf_2",
        "",
        "* reference: 50 ohm source, refbuf, logic clock root, dtc at mid code",
        "Vref  refsrc  0  %s" % pwl(ref_rises, REF_HIGH, vdd),
        "Rref  refsrc  refin  50",
        "Xrefbuf  refin  clk_ref  vdd  0  refbuf",
        "Xclock  clk_logic  clk_ref  vdd  0  sg13g2_buf_2",
        "Xdtc  clk_ref  ref  %s  vdd  0  dtc" % static(DTC_CODE, 9),
        "Cw_ref  ref  0  %s" % WIRE_REF,
        "",
        "* divider: counters at a swallow count of zero, from a prescaler-rate clock",
        "Vclk  clksrc  0  pulse(0 {vdd} %.6e %g %g %.6e %.6e)"
        % (FIRST - 3 * clock, CLOCK_EDGE, CLOCK_EDGE, clock / 2 - CLOCK_EDGE, clock),
        "Xclkbuf  prescaled  clksrc  vdd  0  sg13g2_buf_2",
        "Xcnt  prescaled  zero  zero  mc  div  vdd  0  counters",
        "Xmc  mcl  mc  vdd  0  sg13g2_inv_1",
        "Cw_div  div  0  %s" % WIRE_DIV,
        "",
        "* detector",
        "Xpfd  ref  div  up  upb  dn  dnb  vdd  0  pfd",
        "Cw_up  up  0  %s" % WIRE_PULSE,
        "Cw_upb  upb  0  %s" % WIRE_PULSE,
        "Cw_dn  dn  0  %s" % WIRE_PULSE,
        "Cw_dnb  dnb  0  %s" % WIRE_PULSE,
        ] + pump + [
        "",
        "* sampler with its trim code, and the logic input it drives",
        "Xsam  ref  div  early  trim0 trim1 trim2 trim3 trim4 trim5  vdd  0  sampler",
        ] + trim_lines + [
        "Xlogic  earlyl  early  vdd  0  sg13g2_inv_1",
        "Cw_early  early  0  %s" % WIRE_EARLY,
        "",
        ".options method=trap chgtol=%g" % CHGTOL,
        ".tran 1p %.6e 0 %g" % (stop, TMAX),
        ".control",
        "run",
        "rusage time",
        "wrdata %s v(ref) v(div) v(early) v(xsam.diva) v(up) v(dn)%s"
        % (data, " i(vpump)" if with_pump else ""),
        ".endc",
        ".end", ""])


# -----------------------------------------------------------------------------
# one run
# -----------------------------------------------------------------------------
CPU = []


def run(corner, shifts, trims, name, pulses=True, with_pump=False):
    shifts = np.concatenate((np.zeros(WARMUP), shifts))
    trims = [trims[0]] * WARMUP + list(trims)
    data = corner["dir"] / (name + ".dat")
    spice.run(deck(corner, shifts, trims, data.name, with_pump), corner["dir"], name, cpu=CPU)
    columns = spice.wrdata(data, 7 if with_pump else 6)
    t, ref, div, early, diva, up, dn = columns[:7]
    half = corner["vdd"] / 2
    count = len(shifts) - WARMUP

    ref_edges = edges(t, ref, half, least=len(shifts))[WARMUP:]
    div_edges = edges(t, div, half, least=len(shifts))
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 2)
    if skew.size != count:
        raise MeasureError("%s: %d cycles read, %d run" % (name, skew.size, count))

    if not pulses:
        return {"skew": skew, "delay": div_path(t, diva, half, ref_edges, skew, div_edges)}

    current = columns[7] if with_pump else np.zeros_like(t)
    bounds = np.concatenate((ref_edges + CHARGE_FROM, [ref_edges[-1] + CHARGE_FROM + PERIOD]))
    if bounds[-1] > t[-1]:
        bounds[-1] = t[-1]
        if bounds[-1] - bounds[-2] < PERIOD - 1e-9:
            raise MeasureError("%s: last cycle cut short" % name)
    charge = measure.charge(t, current, bounds)

    bit = sampler.levels(t, early, half, ref_edges + READ_AFTER)
    delay = div_path(t, diva, half, ref_edges, skew, div_edges)
    _, up_width = sampler.pulses(t, up, half, ref_edges, 1e-9)
    _, dn_width = sampler.pulses(t, dn, half, ref_edges + skew, 1e-9)
    return {"skew": skew, "charge": charge, "bit": bit, "delay": delay,
            "up": up_width, "dn": dn_width}


def div_path(t, diva, half, ref_edges, skew, div_edges):
    """Delay from each cycle's div edge to the arbiter's div input."""
    arbiter = edges(t, diva, half, least=ref_edges.size)
    starts = div_edges[np.searchsorted(div_edges, ref_edges + skew - 1e-12)]
    later = np.searchsorted(arbiter, starts)
    if np.any(later >= arbiter.size):
        raise MeasureError("a div edge never reaches the arbiter")
    return sampler.delays_after(starts, arbiter[later])


def decision(corner, centre, targets, inherent, name, code=TRIM_MID, with_pump=False):
    result = run(corner, inherent - (centre + targets), [code] * len(targets), name,
                 with_pump=with_pump)
    point, region = sampler.decision_point(result["skew"], result["bit"])
    return point, region, result


def main():
    corner = spice.corner()

    # where div falls against ref, then the div path at each trim code
    place = run(corner, np.zeros(1), [TRIM_MID], "place", pulses=False)
    inherent = (place["skew"][0] + PERIOD / 2) % PERIOD - PERIOD / 2
    probe = run(corner, np.full(len(TRIM_CODES), inherent), TRIM_CODES, "probe", pulses=False)
    if np.max(np.abs(probe["skew"])) > 2e-12:
        raise MeasureError("div moves %.3g s from ref over the probe"
                           % worst(probe["skew"]))
    codes, shifts = sampler.trim_shifts(TRIM_CODES, probe["delay"], TRIM_MID)
    print("# trim shifts (ps) at codes %s: %s" % (
        " ".join(str(c) for c in codes), " ".join("%.2f" % (x * 1e12) for x in shifts)))

    # sweep at mid code: bits and net charge over +/-64 ps
    point, region, sweep = decision(corner, 0.0, SWEEP, inherent, "sweep", with_pump=True)
    zero, slope = sampler.zero_charge_point(sweep["skew"], sweep["charge"], POLARITY)
    fitted = slope * (sweep["skew"] - zero)
    print("# sweep decision point %.2f ps, region %.2f ps" % (point * 1e12, region * 1e12))
    print("# net charge slope %.2f uA, largest residue %.4f fC"
          % (-slope * 1e6, np.max(np.abs(sweep["charge"] - fitted)) * 1e15))

    # fine: 1 ps steps across the sweep's step
    _, _, fine = decision(corner, point, FINE, inherent, "fine")
    offset, region = sampler.decision_point(np.concatenate((sweep["skew"], fine["skew"])),
                                            np.concatenate((sweep["bit"], fine["bit"])))
    gap = offset - zero
    print("# decision point %.2f ps, region %.2f ps (negative: clean step)"
          % (offset * 1e12, region * 1e12))

    code, left = sampler.null_code(codes, shifts, gap)
    margin = min(shifts[-1] + gap, -gap - shifts[0])
    reset = sampler.value_at(sweep["skew"], sweep["up"], 0.0)
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("zero_charge_ps", zero * 1e12)
    spice.figure("offset_gap_ps", gap * 1e12)
    spice.figure("charge_at_zero_skew_fc", -slope * zero * 1e15)
    spice.figure("pfd_reset_ps", reset * 1e12)
    spice.figure("trim_code", code)
    spice.figure("trim_early_ps", shifts[-1] * 1e12)
    spice.figure("trim_late_ps", shifts[0] * 1e12)
    spice.figure("trim_lsb_ps", (shifts[-1] - shifts[0]) / (codes[-1] - codes[0]) * 1e12)
    spice.figure("trim_margin_ps", margin * 1e12)

    # decision point measured at the nulling code
    if margin < 0:
        print("# gap beyond the trim's reach: no run at the nulling code")
    else:
        print("# nulling code %d, predicted gap left %.2f ps" % (code, left * 1e12))
        point, region, _ = decision(corner, zero + left, CHECK, inherent, "trimmed", code=code)
        spice.figure("trimmed_gap_ps", (point - zero) * 1e12)
        spice.figure("trimmed_region_ps", region * 1e12)
    spice.figure("cpu_s", sum(CPU))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("# sampler bench failed: %s" % error)
        sys.exit(1)
