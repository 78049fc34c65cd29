#!/usr/bin/env python3
# =============================================================================
# loop.py  settling run and ten transistor cycles of the loop
# =============================================================================

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from assay import behave, cosim, dtc, measure, oscillator, spice  # noqa: E402

SYNTH = ROOT / "circuits" / "synth.sp"

# =============================================================================
# plan
# =============================================================================

FREF = 125e6
TREF = 1 / FREF
WINDOW = (0.35, 0.80)
TUNE_POINTS = 5
BASE_RATIO = 28

# settling run
SETTLE_RATIO = 29
SETTLE_CODE = 256
SETTLE_STOP = 2e-6
SETTLE_TMAX = 200e-12
SETTLE_SKIP = 2
SETTLE_BAND = 1e-12
SETTLE_TAIL = 20

# ten-cycle runs
SPLIT_RATIO = 28.5
SIGN_RATIOS = (28.6875, 28.3125)
SIGN_OFFSET = 20e-12
CYCLES = 10
SPLIT_STEPS = 3
CYCLE_TMAX = 5e-12
WARMUP_STEPS = 4
PLACE_SKIP = 1

# oscillator warm-up
WARM_STOP = 200e-9
WARM_KEEP = 120e-9
KICK = 0.02
LEAD = 6e-9

# loop gain: Icp x |Kvco| of 46 uA at 115 MHz/V, pump DAC (26 + icp) x 1.25 uA
LOOP_GAIN = 46e-6 * 115e6
ICP_UNIT = 1.25e-6
ICP_BASE = 26
TRIM = cosim.REGISTERS["trim"][1]

# bench sources and loads
CORE_SOURCE = 0.5
BIAS_CURRENT = 20e-6
CLOCK_LOAD = 150e-15
EARLY_LOAD = 2e-15
DIV_LOAD = 6e-15
VARACTOR_FEED = 0.3e-12
DIODE = "w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u"


class LoopError(RuntimeError):
    pass


# =============================================================================
# runs and bookkeeping
# =============================================================================

CPU = {}


def simulate(deck, folder, name, group):
    """One ngspice run in its own folder; its CPU time is added to GROUP.

    Trap integration can ring on a stiff static node until the time step
    collapses, so a run that stops there is repeated once with gear.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck, folder, name)
    except spice.SimError as error:
        if "timestep too small" not in str(error).lower() or TRAP not in deck:
            raise
        note("%s: %s, repeated with gear" % (name, str(error).split("(see")[0].strip()))
        log = spice.run(deck.replace(TRAP, GEAR), folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU[group] = CPU.get(group, 0.0) + used
    return log, used


def note(text):
    print("# " + text, flush=True)


def header_param(corner, name):
    hit = re.search(r"^\s*\.param\s+%s\s*=\s*(%s)" % (name, spice.NUMBER),
                    corner["header"].read_text(), re.IGNORECASE | re.MULTILINE)
    if not hit:
        raise LoopError("header sets no .param %s" % name)
    return float(hit.group(1))


TRAP = ".options method=trap\n"
GEAR = ".options method=gear\n"


def prologue(corner, title, rest=False, method=TRAP):
    """Title, models and cells; REST puts in the divider's rest-point stand-in."""
    netlist = corner["netlist"].read_text()
    kit = "" if re.search(r"^\s*\.subckt\s+sg13g2_buf_2\b", netlist, re.IGNORECASE | re.MULTILINE) \
        else ".include %s\n" % dtc.KIT_CELLS
    return "%s\n%s%s%s.include %s\n%s" % (
        title, REST_DIVIDER if rest else "", spice.includes(corner), kit, SYNTH, method)


# The TSPC prescaler and counters have no operating point, so rest points
# are found with these empty cells in their place (ngspice keeps the first
# definition of a subcircuit) and the transients start from them with uic.
REST_DIVIDER = """
.subckt prescaler inp inn mc out vdd vss
Rrest out vss 1g
.ends prescaler
.subckt counters in s0 s1 mc div vdd vss
Rrest_mc mc vss 1g
Rrest_div div vss 1g
.ends counters
"""


def rest_point(text, folder, group):
    """Node voltages of the deck TEXT at its operating point with .ic held."""
    simulate(text, folder, "rest", group)
    names, data = read_raw(folder / "rest.raw")
    (folder / "rest.raw").unlink()
    values = {}
    for k, name in enumerate(names):
        hit = re.fullmatch(r"v\(([^()#]+)\)", name)
        if hit:
            values[hit.group(1)] = float(data[0, k])
    return values


def rest_ics(values, skip):
    """.ic lines for every node of a rest point whose name is not in SKIP."""
    return [".ic v(%s)=%.9g" % (node, value) for node, value in sorted(values.items())
            if node not in skip]


def outside_divider(lines):
    """.ic lines without the divider's inner nodes, which a rest point lacks."""
    return [line for line in lines if not re.search(r"\.x(pre|counters)\.", line)]


def ic_nodes(lines):
    return {re.match(r"\.ic v\((.+?)\)=", line).group(1) for line in lines}


def ending(rest, stop, keep, tmax, command, uic=True):
    """Analysis and output of a deck: a rest point or the transient from it."""
    if rest:
        return [".tran 1p 2p 0 1p", ".control", "run", "write rest.raw", ".endc", ".end", ""]
    return [".tran 1p %.6gn %.6gn %.6gp%s" % (stop * 1e9, max(stop - keep, 0) * 1e9, tmax * 1e12,
                                             " uic" if uic else ""),
            ".control", "run", command, ".endc", ".end", ""]


def supplies(core=False):
    lines = ["", "* supplies", "Vdd vdd 0 {vdd}", "Vdig vdig 0 {vdd}",
             "Iref vdd ibias %g" % BIAS_CURRENT]
    if core:
        lines += ["Vrail rail 0 {vcore}", "Rrail rail vcore %g" % CORE_SOURCE]
    return lines


def static_bits(name, value, width):
    """Port names that tie a static register to the high or the low buffer."""
    return " ".join("high" if (value >> bit) & 1 else "low" for bit in range(width))


def static_rails():
    """One kit buffer for every static logic input at one, one for zero."""
    return ["", "* static logic inputs, through kit buffers on vdig",
            "Vl_high l_high 0 {vdd}", "Xl_high high l_high vdig 0 sg13g2_buf_2",
            "Vl_low l_low 0 0", "Xl_low low l_low vdig 0 sg13g2_buf_2"]


def reference(first):
    """125 MHz reference, 100 ps edges, 50 ohm source, first edge starting at FIRST."""
    return ["", "* reference",
            "Vref src 0 pulse(0 {vdd} %.6gp 100p 100p %.6gp %.6gp)"
            % (first * 1e12, (TREF / 2 - 100e-12) * 1e12, TREF * 1e12),
            "Rref src ref_in 50"]


def bus(name, width):
    return " ".join("%s%d" % (name, k) for k in range(width))


def icp_code(kvco):
    """Pump current code that holds the loop gain for this Kvco."""
    code = int(round(LOOP_GAIN / abs(kvco) / ICP_UNIT - ICP_BASE))
    return min(max(code, 0), 31)


# =============================================================================
# fits at the corner
# =============================================================================

def tank_frequency(corner, band, vtune, folder, cache):
    key = (band, round(vtune, 4))
    if key not in cache:
        sub = folder / ("b%02d_v%04d" % (band, round(vtune * 1000)))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        cache[key] = oscillator.frequency(corner, band, vtune, sub)["f_hz"]
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU["fit"] = CPU.get("fit", 0.0) + after.ru_utime - before.ru_utime \
            + after.ru_stime - before.ru_stime
    return cache[key]


def fit_channel(corner, ratio, folder, cache):
    """Band that holds RATIO near the middle of the window, and its tuning fit."""
    target = ratio * FREF
    centre = 0.5 * (WINDOW[0] + WINDOW[1])

    # band 0 is the highest, so search downwards in frequency
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if tank_frequency(corner, middle, centre, folder, cache) >= target:
            low = middle
        else:
            high = middle
    order = sorted((low, high), key=lambda band: abs(
        tank_frequency(corner, band, centre, folder, cache) - target))

    for band in order + [order[0] - 1, order[0] + 1]:
        if not 0 <= band <= 15:
            continue
        vtunes = np.linspace(WINDOW[0], WINDOW[1], TUNE_POINTS)
        f_hz = [tank_frequency(corner, band, v, folder, cache) for v in vtunes]
        try:
            fit = behave.Fit(vtunes, f_hz, target)
        except ValueError as error:
            note("band %d does not hold %.4f GHz: %s" % (band, target / 1e9, error))
            continue
        note("N %.4f: band %d, v0 %.4f V, Kvco %.1f MHz/V, fit within %.2f MHz"
             % (ratio, band, fit.v0, fit.kvco / 1e6, fit.residual() / 1e6))
        return band, fit
    raise LoopError("no band holds %.4f GHz in the tuning window" % (target / 1e9))


def divider_delay(corner, folder):
    """Clock-to-div delay of the transistor divider, from its own module.

    The behavioural divider only shifts its edge by this, so a module that
    does not give it yet leaves the delay at zero.
    """
    from assay import divider
    if not hasattr(divider, "edge_delay"):
        note("the divider module gives no edge delay yet, the behavioural divider takes none")
        return 0.0
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = divider.edge_delay(corner, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["fit"] = CPU.get("fit", 0.0) + after.ru_utime - before.ru_utime \
        + after.ru_stime - before.ru_stime
    return float(result["delay_ps"]) * 1e-12


def dtc_table(corner, folder, codes):
    """Reference-path delay (ref_in to ref_d) at each of CODES, seconds."""
    codes = sorted(set(int(code) for code in codes))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table, _, _ = dtc.sweep(corner, folder, codes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["fit"] = CPU.get("fit", 0.0) + after.ru_utime - before.ru_utime \
        + after.ru_stime - before.ru_stime
    return dict(zip(codes, np.asarray(table) * 1e-12))


# =============================================================================
# settling run
# =============================================================================

def settle_deck(corner, fit, vdd, t0, x0, stop, data):
    # No resonator here, so gear's damping costs nothing, and trap rang on the
    # static logic nodes until its step collapsed.
    lines = [prologue(corner, "loop settling run: transistor detector, behavioural oscillator",
                      method=GEAR)]
    lines += supplies()
    lines += reference(1e-9)
    lines += static_rails()
    lines += ["", "* reference path, detector, pump, filter and bias on transistors",
              "Xdetect ref_in clk_ref early div vtune ibias ibias_cml1 ibias_cml2",
              "+ %s %s" % (static_bits("code", SETTLE_CODE, 9), static_bits("icp", icp_code(fit.kvco), 5)),
              "+ %s low low low vdd 0 synth_detect" % static_bits("trim", TRIM, 5),
              "",
              "* loads: logic clock and bridge, buffer bias inputs, varactor feed (estimates)",
              "Xclock clk_logic clk_ref vdig 0 sg13g2_buf_2",
              "Cearly early 0 %g" % EARLY_LOAD,
              "XMcml1 ibias_cml1 ibias_cml1 0 0 sg13_lv_nmos %s" % DIODE,
              "XMcml2 ibias_cml2 ibias_cml2 0 0 sg13_lv_nmos %s" % DIODE,
              "Cvaractor vtune 0 %g" % VARACTOR_FEED,
              "",
              "* behavioural oscillator and divider fitted at this corner",
              behave.oscillator(fit),
              behave.divider(SETTLE_RATIO, FREF, t0, vdd),
              "Xbosc vtune x bosc",
              "Xbdiv x div bdiv",
              "",
              "* The ideal divider output sets no time step of its own, so its edge could",
              "* fall between two 200 ps steps. This load draws only from that source and",
              "* holds the edge to a few ps through the charge tolerance.",
              "Cstep div 0 100f",
              "",
              ".ic v(x)=%.9g v(vtune)=%.9g v(xdetect.filter_in)=%.9g v(xdetect.pump)=%.9g"
              % (x0, fit.v0, fit.v0, fit.v0),
              ".tran 1p %.6gn 0 %.6gp" % (stop * 1e9, SETTLE_TMAX * 1e12),
              ".control",
              "run",
              "wrdata %s v(xdetect.ref_d) v(div) v(vtune) v(x)" % data,
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def settle(corner, fit, vdd, folder):
    """Settling run from half an oscillator period; returns its figures.

    The phase error of each cycle is taken from the behavioural excess
    phase just before the reference edge, anchored to the first measured
    edge pair, so the solver's edge-to-edge noise stays out of the 1 ps
    band.
    """
    period = 1 / (SETTLE_RATIO * FREF)

    # first runs: where the first ref_d edge falls, then the divider half a period before it
    pre = folder / "settle_place"
    simulate(settle_deck(corner, fit, vdd, 0.0, 0.0, 12e-9 + SETTLE_SKIP * TREF, "place.dat"),
             pre, "place", "settle")
    # The first edges out of the operating point are late, so a later pair is used.
    t, ref_d, _, _, _ = spice.wrdata(pre / "place.dat", 4)
    first = measure.edges(t, ref_d, vdd / 2, least=SETTLE_SKIP + 1)[SETTLE_SKIP] - SETTLE_SKIP * TREF
    pre = folder / "settle_check"
    simulate(settle_deck(corner, fit, vdd, first, 0.5, 12e-9 + SETTLE_SKIP * TREF, "check.dat"),
             pre, "check", "settle")
    t, ref_d, div, _, _ = spice.wrdata(pre / "check.dat", 4)
    divs = measure.edges(t, div, vdd / 2, least=SETTLE_SKIP + 1)
    start = measure.phase_errors(divs[SETTLE_SKIP:SETTLE_SKIP + 1],
                                 measure.edges(t, ref_d, vdd / 2), TREF / 2)[0]
    first -= start + period / 2

    # the run: divider half a period early
    run = folder / "settle"
    _, used = simulate(settle_deck(corner, fit, vdd, first, 0.5, SETTLE_STOP, "settle.dat"),
                       run, "settle", "settle")
    t, ref_d, div, vtune, x = spice.wrdata(run / "settle.dat", 4)
    ref_edges = measure.edges(t, ref_d, vdd / 2, least=SETTLE_TAIL + 2)
    div_edges = measure.edges(t, div, vdd / 2, least=SETTLE_TAIL + 2)
    edge_errors = measure.phase_errors(div_edges, ref_edges, TREF / 2)[SETTLE_SKIP:]
    ref_edges = ref_edges[SETTLE_SKIP:]
    phase = np.interp(ref_edges - 0.5e-9, t, x)
    errors = edge_errors[0] - (phase - phase[0]) * period
    settled, final = measure.settling(ref_edges, errors, SETTLE_BAND, SETTLE_TAIL)
    tune = np.interp(ref_edges, t, vtune)
    drift = np.max(np.abs(errors[-SETTLE_TAIL:] - edge_errors[-SETTLE_TAIL:]
                          - np.mean(errors[-SETTLE_TAIL:] - edge_errors[-SETTLE_TAIL:])))

    table = ["time_us,error_ps,vtune_v"]
    table += ["%.6f,%.4f,%.6f" % (a * 1e6, b * 1e12, c) for a, b, c in zip(ref_edges, errors, tune)]
    (run / "settle.csv").write_text("\n".join(table) + "\n")
    (run / "settle.txt").write_text(
        "corner %s\nratio %d\ncode %d\nperiod_ps %.3f\nsettle_us %s\n" % (
            corner["name"], SETTLE_RATIO, SETTLE_CODE, period * 1e12,
            "%.4f" % (settled * 1e6) if np.isfinite(settled) else "none"))
    note("settling run: N %d, DTC code %d, start %.1f ps, final %.2f ps, vtune %.4f V, %.0f s CPU"
         % (SETTLE_RATIO, SETTLE_CODE, errors[0] * 1e12, final * 1e12, tune[-1], used))
    note("settling run: measured edges stray %.2f ps from the excess phase over the last %d cycles"
         % (drift * 1e12, SETTLE_TAIL))
    return {"settle_s": settled, "final_s": final, "start_s": errors[0], "stop_s": t[-1]}


# =============================================================================
# oscillator warm-up
# =============================================================================

def read_raw(path):
    """Names and data of a binary ngspice raw file of one real analysis."""
    blob = Path(path).read_bytes()
    marker = b"Binary:\n"
    if marker not in blob:
        raise LoopError("%s: not a binary raw file" % path)
    cut = blob.index(marker) + len(marker)
    head = blob[:cut].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    listing = head.rsplit("Variables:", 1)[1]
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", listing, re.MULTILINE)
    if len(names) != count or len(blob) - cut < 8 * count * points:
        raise LoopError("%s: garbled raw file" % path)
    data = np.frombuffer(blob[cut:cut + 8 * count * points], dtype=float).reshape(points, count)
    return names, data


def warm_deck(corner, band, vtune, stop, keep, ics, rest=False):
    title = "loop oscillator warm-up, band %d, vtune %.5f V" % (band, vtune)
    lines = [prologue(corner, title, rest)]
    lines += supplies(core=True)
    lines += ["Vtune vtune 0 %.9g" % vtune]
    lines += static_rails()
    lines += ["", "* bias for the two buffers, pump input as its estimate",
              "Xbias ibias ibias_cp ibias_cml1 ibias_cml2 vdd 0 bias",
              "XMcp ibias_cp ibias_cp 0 0 sg13_lv_nmos %s" % DIODE,
              "",
              "* oscillator, divider and output buffer as in the synthesizer",
              "Xosc vtune vcore div clk_out ibias_cml1 ibias_cml2 low low %s vdd 0 synth_osc"
              % static_bits("band", band, 4),
              "Cclock clk_out 0 %g" % CLOCK_LOAD,
              "Cdiv div 0 %g" % DIV_LOAD,
              ""]
    lines += ics
    lines += ending(rest, stop, keep, CYCLE_TMAX, "write warm.raw", uic=True)
    return "\n".join(lines)


def warm_run(corner, band, vtune, stop, keep, ics, folder):
    """Warm run from a rest point with the divider left out (uic), and a snapshot of its end."""
    values = rest_point(warm_deck(corner, band, vtune, stop, keep, outside_divider(ics), rest=True),
                        folder, "warm")
    start = ics + rest_ics(values, ic_nodes(ics))
    simulate(warm_deck(corner, band, vtune, stop, keep, start), folder, "warm", "warm")
    return snapshot(folder / "warm.raw", corner["vdd"])


def snapshot(path, vdd):
    """Oscillator state from a warm run, with slow drift carried to its end.

    Node means per divider cycle are fitted as final + step x exp(-t/tau),
    tau taken from the frequency, and each node's instantaneous value at a
    rising zero crossing of the tank is moved by what its mean still has
    to drift. Returns the .ic lines for the synthesizer, the final
    frequency and the time from the snapshot to the next divider edge.
    """
    names, data = read_raw(path)
    Path(path).unlink()
    t = data[:, 0]
    column = {name: data[:, k] for k, name in enumerate(names)}
    for need in ("v(xosc.a)", "v(xosc.b)", "v(div)"):
        if need not in column:
            raise LoopError("%s: %s not saved" % (path, need))
    tank = column["v(xosc.a)"] - column["v(xosc.b)"]
    crossings = measure.edges(t, tank, 0.0, least=50)
    divs = measure.edges(t, column["v(div)"], vdd / 2, least=6)
    counts = measure.counts(crossings, divs)
    if np.any(counts != counts[0]):
        raise LoopError("warm-up divider counts vary: %s" % sorted(set(counts)))
    middles = 0.5 * (divs[1:] + divs[:-1])
    frequency = counts / np.diff(divs)

    try:
        tau, final = measure.decay(middles, frequency, 20e-9, 5e-6)
    except measure.MeasureError:
        tau, final = None, float(np.mean(frequency[-3:]))

    # snapshot instant: a tank crossing LEAD before a divider edge
    target = divs[-1] - LEAD
    instant = crossings[np.argmin(np.abs(crossings - target))]
    following = divs[divs > instant][0] - instant

    lines = []
    for name in names:
        hit = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not hit:
            continue
        node = hit.group(1)
        if node.startswith("xosc.xcoil."):
            continue
        if node.startswith("xosc."):
            mapped = "xsynth." + node
        elif node in ("div", "ibias_cml1", "ibias_cml2"):
            mapped = "xsynth." + node
        elif node == "clk_out":
            mapped = node
        else:
            continue
        value = float(np.interp(instant, t, column[name]))
        if tau is not None:
            value += measure.final_shift(middles, measure.means(t, column[name], divs), tau)
        if node == "xosc.a":
            value += KICK
        elif node == "xosc.b":
            value -= KICK
        lines.append(".ic v(%s)=%.9g" % (mapped, value))
    return lines, final, following, tau


def warm_up(corner, band, fit, target, vdd, folder, tag, start=None):
    """Oscillator state and the vtune that brings it to TARGET.

    The warm run's frequency is carried to its end by the drift fit, and
    vtune is moved by the fitted gain. A restart from the snapshot moves the
    frequency by some hundred ppm more, so no second warm run is made.
    START, the state of an earlier channel in the same band, saves the run.
    """
    if start is None:
        vtune = fit.v0
        kick = [".ic v(xosc.a)=%.6g v(xosc.b)=%.6g" % (corner["vcore"] + KICK, corner["vcore"] - KICK)]
        sub = folder / ("warm_%s" % tag)
        ics, final, lead, tau = warm_run(corner, band, vtune, WARM_STOP, WARM_KEEP, kick, sub)
        note("warm-up %s: %.6f GHz at %.5f V, drift time %s"
             % (tag, final / 1e9, vtune, "%.0f ns" % (tau * 1e9) if tau else "none"))
    else:
        ics, vtune, final, lead = start
    vtune -= (final - target) / fit.kvco
    note("warm-up %s: vtune %.5f V for %.6f GHz" % (tag, vtune, target / 1e9))
    return ics, vtune, lead, target


# =============================================================================
# ten transistor cycles
# =============================================================================

def cycles_deck(corner, logic, ics, vtune, first, stop, rest=False, uic=False):
    lines = [prologue(corner, "loop ten cycles on transistors, modulator in Icarus", rest)]
    lines += supplies(core=True)
    lines += reference(first)
    lines += static_rails()
    lines += [""] + logic
    lines += ["", "* synthesizer",
              "Xsynth vdd 0 ref_in ibias clk_out vcore clk_ref early s0 s1",
              "+ %s %s %s" % (bus("code", 9), bus("band", 4), bus("icp", 5)),
              "+ %s preset low low synth" % bus("trim", 5),
              "",
              "* loads: ADC clock input, logic clock and bridge (estimates)",
              "Cclock clk_out 0 %g" % CLOCK_LOAD,
              "Xclock clk_logic clk_ref vdig 0 sg13g2_buf_2",
              "Cearly early 0 %g" % EARLY_LOAD,
              ""]
    lines += ics
    lines += ending(rest, stop, stop, CYCLE_TMAX,
                    "wrdata cycles.dat v(xsynth.xosc.a) v(xsynth.xosc.b) v(xsynth.div)"
                    " v(xsynth.xdetect.ref_d) i(v.xsynth.xdetect.vpump) i(vdd) i(vrail) v(xsynth.vtune)",
                    uic)
    return "\n".join(lines)


def cycles_run(corner, logic, ics, vtune, first, stop, folder, group):
    """Ten-cycle deck from the snapshot, every oscillator and divider node held at the start."""
    held = ics + [".ic v(xsynth.vtune)=%.9g v(xsynth.xdetect.filter_in)=%.9g"
                  " v(xsynth.xdetect.pump)=%.9g" % (vtune, vtune, vtune)]
    try:
        _, used = simulate(cycles_deck(corner, logic, held, vtune, first, stop), folder, "cycles", group)
        return used
    except spice.SimError as error:
        note("operating point with the snapshot held failed (%s), starting from a rest point" % error)

    # fall back on a rest point with the divider left out, then uic
    values = rest_point(cycles_deck(corner, logic, outside_divider(held), vtune, first, stop,
                                    rest=True), folder, group)
    start = held + rest_ics(values, ic_nodes(held))
    _, used = simulate(cycles_deck(corner, logic, start, vtune, first, stop, uic=True),
                       folder, "cycles", group)
    return used


def read_cycles(folder):
    t, a, b, div, ref_d, pump, supply, rail, vtune = spice.wrdata(folder / "cycles.dat", 8)
    return {"t": t, "tank": a - b, "div": div, "ref_d": ref_d, "pump": pump,
            "supply": supply, "rail": rail, "vtune": vtune}


def ten_cycles(corner, ratio, offset, band, fit, step, paths, vvp, vdd, folder, tag, start=None):
    """Ten reference cycles on transistors started in lock at RATIO.

    The reference edge is placed OFFSET before the divider edge. Returns
    counts, expected counts, errors, charges, power and CPU figures.
    """
    target = ratio * FREF
    regs = cosim.ratio_registers(ratio, (1 / target) / step)
    regs["band"] = band
    regs["icp"] = icp_code(fit.kvco)
    regs = cosim.registers(**regs)
    logic = cosim.netlist(vvp, regs, clk_ref="clk_ref", early="early", vdd="vdig",
                          warmup=WARMUP_STEPS)
    first_code = int(cosim.expected(regs, [True] * WARMUP_STEPS)["code"][-1])

    ics, vtune, lead, final = warm_up(corner, band, fit, target, vdd, folder, tag, start)

    # first run: where the first reference and divider edges fall
    path = paths.get(first_code, np.mean(list(paths.values())))
    guess = lead - offset - path - 50e-12
    place = folder / ("place_%s" % tag)
    # The first ref_d edge out of the operating point is late, so the next pair is used.
    cycles_run(corner, logic, ics, vtune, guess, lead + PLACE_SKIP * TREF + 2e-9, place, "place")
    wave = read_cycles(place)
    div_first = measure.edges(wave["t"], wave["div"], vdd / 2, least=PLACE_SKIP + 1)[PLACE_SKIP]
    ref_first = measure.edges(wave["t"], wave["ref_d"], vdd / 2, least=PLACE_SKIP + 1)[PLACE_SKIP]
    first = guess + (div_first - offset) - ref_first

    # the run
    stop = div_first + CYCLES * TREF + 1.5e-9
    run = folder / ("cycles_%s" % tag)
    used = cycles_run(corner, logic, ics, vtune, first, stop, run, "cycles")
    result = analyse_cycles(run, ratio, regs, tag, vdd)
    result.update(cpu_s=used, stop_s=stop, first_code=first_code, warm=(ics, vtune, final, lead))
    return result


def modulator_log(run):
    """The modulator's step log; rows logged before its state was known are dropped."""
    try:
        return cosim.read_log(run)
    except cosim.CosimError:
        lines = (run / cosim.LOG).read_text().splitlines()
        known = [line for line in lines if line.startswith("#") or "x" not in line.split()]
        if len(known) == len(lines):
            raise
        clean = run / "known"
        clean.mkdir(exist_ok=True)
        (clean / cosim.LOG).write_text("\n".join(known) + "\n")
        note("modulator log: %d rows with unknown values left out" % (len(lines) - len(known)))
        return cosim.read_log(clean)


def analyse_cycles(run, ratio, regs, tag, vdd):
    """Counts, errors, charges and power of a ten-cycle run in RUN."""
    target = ratio * FREF
    wave = read_cycles(run)
    t = wave["t"]
    last = PLACE_SKIP + CYCLES + 1
    divs = measure.edges(t, wave["div"], vdd / 2, least=last)[PLACE_SKIP:last]
    refs = measure.edges(t, wave["ref_d"], vdd / 2, least=last)[PLACE_SKIP:last]
    crossings = measure.edges(t, wave["tank"], 0.0, least=CYCLES * BASE_RATIO)

    counts = measure.counts(crossings, divs)
    log = modulator_log(run)
    wrong = cosim.mismatches(log, regs)
    if wrong:
        raise LoopError("modulator log differs from its reference at edges %s" % wrong)
    expected = []
    for edge in divs[:-1]:
        written = log["time"] < edge
        if not np.any(written):
            raise LoopError("no swallow count written before %.3f ns" % (edge * 1e9))
        expected.append(BASE_RATIO + log["s"][np.nonzero(written)[0][-1]])
    expected = np.array(expected)

    errors = measure.phase_errors(divs[:CYCLES], refs[:CYCLES], TREF / 4)
    bounds = np.append(refs[:CYCLES] - TREF / 2, refs[CYCLES - 1] + TREF / 2)
    charges = measure.charge(t, wave["pump"], bounds)
    supply = -measure.means(t, wave["supply"], bounds[[0, -1]])[0]
    rail = -measure.means(t, wave["rail"], bounds[[0, -1]])[0]
    inside = crossings[(crossings >= divs[0]) & (crossings <= divs[-1])]
    measured = (inside.size - 1) / (inside[-1] - inside[0])
    note("%s N %.4f: oscillator %.1f ppm off the channel over the ten cycles"
         % (tag, ratio, (measured / target - 1) * 1e6))

    rows = ["cycle,count,expected,error_ps,charge_fc,vtune_v"]
    for k in range(CYCLES):
        rows.append("%d,%d,%d,%.3f,%.4f,%.6f" % (
            k + 1, counts[k], expected[k], errors[k] * 1e12, charges[k] * 1e15,
            np.interp(refs[k], t, wave["vtune"])))
    (run / "cycles.csv").write_text("\n".join(rows) + "\n")
    for row in rows[1:]:
        note("%s N %.4f: %s" % (tag, ratio, row))
    return {"counts": counts, "expected": expected, "errors": errors, "charges": charges,
            "power_w": vdd * (supply + rail), "supply_a": supply, "rail_a": rail,
            "osc_cycles": len(crossings)}


# =============================================================================
# main
# =============================================================================

def main():
    corner = spice.corner()
    vdd = header_param(corner, "vdd")
    corner["vdd"] = vdd
    corner["vcore"] = header_param(corner, "vcore")
    folder = corner["dir"]
    cache = {}
    misses = 0

    # fits
    band, fit = fit_channel(corner, SETTLE_RATIO, folder / "fit", cache)
    delay = divider_delay(corner, folder / "divider")
    note("divider edge delay %.1f ps" % (delay * 1e12))

    # settling run
    result = settle(corner, fit, vdd, folder)
    settled = result["settle_s"]
    if np.isfinite(settled):
        spice.figure("settle_us", settled * 1e6)
    else:
        # No settle_us is printed, so the settle row reads no value and fails
        # rather than taking the run's length as a settling time.
        misses += 1
        note("settling run did not settle within its %.1f us" % (result["stop_s"] * 1e6))
    settle_time = settled if np.isfinite(settled) else result["stop_s"]
    spice.figure("settle_ratio", SETTLE_RATIO)
    spice.figure("settle_code", SETTLE_CODE)
    spice.figure("static_offset_ps", result["final_s"] * 1e12)
    spice.figure("settle_cpu_s", CPU.get("settle", 0.0))

    # channels of the ten-cycle runs, the sign run in the split run's band if it fits
    split_band, split_fit = fit_channel(corner, SPLIT_RATIO, folder / "fit", cache)
    sign_ratio, sign_band, sign_fit = None, None, None
    for ratio in SIGN_RATIOS:
        try:
            sign_fit = behave.Fit(split_fit.vtune, split_fit.freq, ratio * FREF)
            sign_ratio, sign_band = ratio, split_band
            break
        except ValueError:
            continue
    if sign_ratio is None:
        sign_ratio = SIGN_RATIOS[0]
        sign_band, sign_fit = fit_channel(corner, sign_ratio, folder / "fit", cache)

    # reference path at the codes the runs use
    probe = [136, 196, 256, 316, 376, 436]
    paths = dtc_table(corner, folder / "dtc", probe)
    slope = np.polyfit(list(paths), list(paths.values()), 1)[0]
    note("DTC step %.4f ps about the middle codes" % (slope * 1e12))

    vvp = cosim.build(folder / "logic")

    # Both runs start at the settled static offset, where the pump's net
    # charge is zero; the sign run starts SIGN_OFFSET beyond it.
    static = result["final_s"]
    split = ten_cycles(corner, SPLIT_RATIO, static, split_band, split_fit, slope, paths, vvp,
                       vdd, folder, "split")
    sign = ten_cycles(corner, sign_ratio, static + SIGN_OFFSET, sign_band, sign_fit, slope, paths,
                      vvp, vdd, folder, "sign", split["warm"] if sign_band == split_band else None)

    # checks
    miscounts = int(np.sum(sign["counts"] != sign["expected"])) \
        + int(np.sum(split["counts"] != split["expected"]))
    polarity = int(np.sign(sign_fit.kvco))
    wrong_sign = int(np.sum(measure.signs(sign["charges"])
                            != polarity * measure.signs(sign["errors"] - static)))
    residual, drift = measure.detrended(split["errors"])
    outside = int(np.sum(np.abs(residual) > SPLIT_STEPS * slope))
    note("split run: errors less the static offset %s ps, drift %.2f ps a cycle"
         % (np.round((split["errors"] - static) * 1e12, 2).tolist(), drift * 1e12))
    misses += miscounts + wrong_sign + outside
    note("miscounted cycles %d, wrong-sign corrections %d, cycles outside %d steps at N %.1f %d"
         % (miscounts, wrong_sign, SPLIT_STEPS, SPLIT_RATIO, outside))
    note("sign run placed %.0f ps beyond the static offset, so the error and not the pump's"
         " mismatch decides the sign" % (SIGN_OFFSET * 1e12))
    note("N %.1f check: every cycle's error within %d DTC steps of the straight line that the"
         " start-up frequency error draws" % (SPLIT_RATIO, SPLIT_STEPS))
    note("power counts the core rail at vdd, as its regulator will draw it")

    # CPU of a settling run on transistors alone
    per_cycle = sign["cpu_s"] / sign["osc_cycles"]
    needed = settle_time * SETTLE_RATIO * FREF
    note("whole transistor deck: %.1f ms CPU an oscillator cycle, %.0f cycles to settle, %.1f h"
         % (per_cycle * 1e3, needed, per_cycle * needed / 3600))

    # figures
    spice.figure("lock_misses", misses)
    spice.figure("power_mw", sign["power_w"] * 1e3)
    spice.figure("sign_ratio", sign_ratio)
    spice.figure("split_worst_ps", measure.worst(residual) * 1e12)
    spice.figure("split_drift_ps", drift * 1e12)
    spice.figure("dtc_step_ps", slope * 1e12)
    spice.figure("cycles_cpu_s", CPU.get("cycles", 0.0))
    spice.figure("warm_cpu_s", CPU.get("warm", 0.0) + CPU.get("place", 0.0))
    spice.figure("fit_cpu_s", CPU.get("fit", 0.0))
    spice.figure("cycle_cpu_ms", per_cycle * 1e3)
    spice.figure("transistor_settle_cpu_h", per_cycle * needed / 3600)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, oscillator.MeasureError, dtc.DtcError,
            cosim.CosimError, LoopError, ValueError, OSError) as error:
        print("# loop bench failed: %s" % error, flush=True)
        sys.exit(1)
