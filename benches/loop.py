#!/usr/bin/env python3
# =============================================================================
# loop.py  settling run and ten transistor cycles of the loop
# =============================================================================

import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from assay import behave, cosim, divider, dtc, measure, oscillator, pump, spice  # noqa: E402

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
SETTLE_TMAX = 20e-12
SETTLE_SKIP = 2
SETTLE_BAND = 1e-12
SETTLE_TAIL = 20

# ten-cycle runs
# With the ten-cycle runs, their warm-up and start the bench took 94 CPU
# minutes at slow and 128 at fast with other benches on the machine, so CI
# makes them at typical alone; make lock-corners names the others here.
CYCLE_CORNERS = tuple(os.environ.get("LOOP_CYCLE_CORNERS", "tt").split(","))
SPLIT_RATIO = 28.5
SIGN_OFFSET = 20e-12
CYCLES = 10
SPLIT_STEPS = 3
CYCLE_TMAX = 5e-12
WARMUP_STEPS = 4
PLACE_SKIP = 1
PLACE_TOLERANCE = 2e-12
# first guess of the static offset, for the first start run alone: the start
# runs of the schematic at typical put it at -41 to -44 ps, and they find it
STATIC_GUESS = -45e-12
START_RUNS = 4
TUNE_PPM = 5.0

# oscillator warm-up
WARM_RUNS = (60e-9, 40e-9, 100e-9)
WARM_KEEP = 32e-9
KICK = 0.02
LEAD = 6e-9
CALIBRATE_RUNS = 6
CALIBRATE_HOLD = 0.05e-3
CALIBRATE_SPAN = 0.5e-3

# loop gain: Icp x |Kvco| of 46 uA at 115 MHz/V
LOOP_GAIN = 46e-6 * 115e6
TRIM = cosim.REGISTERS["trim"][1]

# bench sources and loads
CORE_SOURCE = 0.5
BIAS_CURRENT = 20e-6
VREF = 0.40
VREF_SOURCE = 1e3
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
CPU_LOCK = threading.Lock()
TIMEOUT = 5400


def simulate(deck, folder, name, group):
    """One ngspice run in its own folder; its CPU time is added to GROUP.

    Trap integration can ring on a stiff static node until the time step
    collapses, so a run that stops there is repeated once with gear.
    """
    used = []
    try:
        log = spice.run(deck, folder, name, timeout=TIMEOUT, cpu=used)
    except spice.SimError as error:
        if "timestep too small" not in str(error).lower() or TRAP not in deck:
            raise
        note("%s: %s, repeated with gear" % (name, str(error).split("(see")[0].strip()))
        log = spice.run(deck.replace(TRAP, GEAR), folder, name, timeout=TIMEOUT, cpu=used)
    with CPU_LOCK:
        CPU[group] = CPU.get(group, 0.0) + sum(used)
    if "Accepted timepoints" in log:
        note_effort(name, log, sum(used))
    return log, sum(used)


# labels of ngspice's rusage report
EFFORT = {"points": "Transient timepoints", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "load_s": "Transient load time", "analysis_s": "Transient analysis time"}


def effort(log):
    """Timepoints, iterations and load time from the last rusage report in LOG."""
    found = {}
    for key, label in EFFORT.items():
        hits = re.findall(r"^%s\s*=\s*(%s)\s*$" % (re.escape(label), spice.NUMBER), log,
                          re.MULTILINE)
        if not hits:
            raise LoopError("no '%s' in the run's rusage report" % label)
        found[key] = float(hits[-1])
    if not found["points"] > 0 or found["analysis_s"] < 0:
        raise LoopError("rusage report holds no transient")
    return found


def note_effort(name, log, used):
    figures = effort(log)
    note("%s: %d timepoints, %.1f %% rejected, %.2f iterations a point, load %.0f %% of %.0f s"
         % (name, figures["points"], 100 * figures["rejected"] / figures["points"],
            figures["iterations"] / figures["points"],
            100 * figures["load_s"] / max(figures["analysis_s"], 1e-9), used))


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
# definition of a subcircuit).
REST_DIVIDER = """
.subckt prescaler inp inn mc hold out vdd vss
Rrest out vss 1g
.ends prescaler
.subckt counters in s0 s1 mc div run vdd vss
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


def divider_ics(corner):
    """.ic lines that hold the warm-up deck's TSPC nodes at zero."""
    netlist = corner["netlist"].read_text()
    nodes = ["xosc.%s.%s" % (instance, node) for instance, cell in
             (("xpre", "prescaler"), ("xcounters", "counters"))
             for node in divider.inner_nodes(netlist, cell)]
    nodes += ["xosc.mc", "xosc.pre_out", "div"]
    return [".ic v(%s)=0" % node for node in nodes]


def ending(rest, stop, keep, tmax, command):
    """Analysis and output of a deck: a rest point or the transient from its .ic."""
    if rest:
        return [".tran 1p 2p 0 1p", ".control", "run", "write rest.raw", ".endc", ".end", ""]
    return [".tran 1p %.6gn %.6gn %.6gp" % (stop * 1e9, max(stop - keep, 0) * 1e9, tmax * 1e12),
            ".control", "run", command, "rusage all", ".endc", ".end", ""]


def supplies(core=False):
    lines = ["", "* supplies", "Vdd vdd 0 {vdd}", "Vdig vdig 0 {vdd}",
             "Iref vdd ibias %g" % BIAS_CURRENT, "Vvref vrefsrc 0 %g" % VREF,
             "Rvref vrefsrc vref %g" % VREF_SOURCE]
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
    return pump.code_for(LOOP_GAIN / abs(kvco))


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
              "Xdetect ref_in clk_ref early div vtune ibias vref ibias_cml1 ibias_cml2",
              "+ %s %s" % (static_bits("code", SETTLE_CODE, 9), static_bits("icp", icp_code(fit.kvco), 6)),
              "+ %s low low low low low vdd run hold vdd 0 synth_detect" % static_bits("trim", TRIM, 6),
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
              "* fall between two of the run's steps. This load draws only from that source and",
              "* holds the edge to a few ps through the charge tolerance.",
              "Cstep div 0 100f",
              "",
              ".ic v(x)=%.9g v(vtune)=%.9g v(xdetect.pump)=%.9g" % (x0, fit.v0, fit.v0),
              *divider.release_ics("xdetect.xpfd", vdd),
              ".tran 1p %.6gn 0 %.6gp" % (stop * 1e9, SETTLE_TMAX * 1e12),
              ".control",
              "run",
              "wrdata %s v(xdetect.ref_d) v(div) v(vtune) v(x)" % data,
              "rusage all",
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
# oscillator state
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


def read_columns(path, remove=True):
    names, data = read_raw(path)
    if remove:
        Path(path).unlink()
    return {name: data[:, k] for k, name in enumerate(names)}


def coil_halves(corner, folder):
    """Resistance of each half of the coil and the inductors that carry its current.

    An operating point with 1 mA into a and 2 mA into b, tap grounded,
    tells each inductor's half by its current and its direction by the sign.
    """
    deck = "\n".join([
        "coil halves at DC", spice.includes(corner).rstrip(),
        "Xcoil a b ct coil", "Vct ct 0 0", "Ia 0 a 1m", "Ib 0 b 2m",
        ".control", "op", "write coil.raw", ".endc", ".end", ""])
    simulate(deck, folder, "coil", "fit")
    column = read_columns(folder / "coil.raw")
    halves = {"a": {"ohm": float(column["v(a)"][0]) / 1e-3, "paths": []},
              "b": {"ohm": float(column["v(b)"][0]) / 2e-3, "paths": []}}
    for name, values in column.items():
        hit = re.fullmatch(r"i\(l\.xcoil\.([^()]+)\)", name)
        if not hit:
            continue
        current = float(values[0])
        for half, injected in (("a", 1e-3), ("b", 2e-3)):
            if abs(abs(current) - injected) < 0.05e-3:
                halves[half]["paths"].append(("l.xosc.xcoil." + hit.group(1), np.sign(current)))
                break
        else:
            raise LoopError("inductor %s carries %.4g A, in neither half" % (hit.group(1), current))
    for half, entry in halves.items():
        if not entry["paths"] or not entry["ohm"] > 0:
            raise LoopError("coil half %s: no inductor or no resistance" % half)
    return halves


# Nodes biased through resistors that carry no DC current. In steady
# oscillation their means sit at the rest value of the gate bias, at vtune
# or at the mean of their slice's ladder tap, and the slowest settle there
# with time constants of 40 to 250 ns that no affordable warm-up outlasts,
# so the first snapshot puts them all there at once. Gate leakage leaves
# them a fraction of a mV off, which the later runs of the warm-up settle.
VARACTOR = "xosc.xcore.nvar"
GATES = ("xosc.xcore.g1", "xosc.xcore.g2")


def _warm_name(node):
    """Warm-up deck name of a node of the vco bench's deck."""
    return "xosc." + node if node.startswith("xcore.") else node


# slice channel nodes, with the tank node each is coupled to and its tap
CHANNELS = {_warm_name(node): (side, _warm_name(tap))
            for _, side_a, side_b, tap in oscillator.SLICES
            for node, side in ((side_a, "a"), (side_b, "b"))}
BIASED = ("xosc.vbias",) + GATES + (VARACTOR,) + tuple(sorted(CHANNELS))
EARLY = (1.5e-9, 4.5e-9)

# Nodes rebuilt by the operating point: the coil's inner nodes, because DC
# shorts the coil, and the gate-bias divider, which follows vbias.
REBUILT = ("xosc.xcoil.", "xosc.xvcobias.")

# top-level nodes of the warm-up deck and their names in the synthesizer deck
TOP = {"div": "xsynth.div", "ibias_cml1": "xsynth.ibias_cml1",
       "ibias_cml2": "xsynth.ibias_cml2", "clk_out": "clk_out", "vcore": "vcore"}


class OscState:
    """Oscillator, divider and output buffer at one instant of a warm-up.

    The coil's currents are carried by the operating point of the restart:
    a and b are held where the DC drop of each half equals its inductor
    current, while the tank capacitors keep their own plate voltages. The
    varactor's common node moves with them so that its charge stays.
    """

    def __init__(self, values, means, band, vtune, lead, freq, instant):
        self.values = values
        self.means = means
        self.band = band
        self.vtune = vtune
        self.lead = lead
        self.freq = freq
        self.instant = instant
        self.corrections = {node: 0.0 for node in BIASED}
        self.tried = {}
        self.calibrated = None

    def targets(self, vtune):
        """Means that a restart at VTUNE must carry on from."""
        targets = dict(self.means)
        targets[VARACTOR] += vtune - self.vtune
        return targets

    def held(self, vtune):
        """Node values of a restart at VTUNE, in the warm-up deck's names."""
        values = dict(self.values)
        values[VARACTOR] += vtune - self.vtune
        for node, shift in self.corrections.items():
            values[node] += shift
        return values

    def warm_ics(self, vtune):
        values = self.held(vtune)
        values["vtune"] = vtune
        return [".ic v(%s)=%.9g" % item for item in sorted(values.items())]

    def synth_ics(self, vtune, vdd):
        lines = []
        for node, value in sorted(self.held(vtune).items()):
            name = "xsynth." + node if node.startswith("xosc.") else TOP.get(node)
            if name:
                lines.append(".ic v(%s)=%.9g" % (name, value))
        for node in ("xsynth.vtune", "xsynth.xdetect.pump", "xsynth.xdetect.xfilter.n1"):
            lines.append(".ic v(%s)=%.9g" % (node, vtune))
        lines += pfd_reset(self.values["div"] > vdd / 2, vdd)
        return lines

    def correct(self, column, vtune):
        """Move the biased nodes by what their means missed early in a restart.

        A node's miss follows its correction with a gain below one, so each
        node's next correction is the secant through its last two. A slice
        channel's target is its tap's mean over the same cycles, since the
        core rail under the ladder sags with the core's current.
        """
        t = column["time"]
        crossings = measure.edges(t, column["v(xosc.a)"] - column["v(xosc.b)"], 0.0, least=2,
                                  after=EARLY[0])
        crossings = crossings[crossings <= EARLY[1]]
        if crossings.size < 5:
            raise LoopError("restart too short to read its early means")
        keep = (t >= crossings[0]) & (t <= crossings[-1])
        if self.calibrated is not None and abs(vtune - self.calibrated) > 1e-9:
            self.tried = {}
        self.calibrated = vtune
        missed = {}

        def mean(node):
            return np.trapezoid(column["v(%s)" % node][keep], t[keep]) / (t[keep][-1] - t[keep][0])

        for node, target in self.targets(vtune).items():
            if node in CHANNELS:
                target = mean(CHANNELS[node][1])
            missed[node] = target - mean(node)
            tried = self.tried.setdefault(node, [])
            tried.append((self.corrections[node], missed[node]))
            step = missed[node]
            if len(tried) > 1:
                (c1, m1), (c2, m2) = tried[-2:]
                if abs(m1 - m2) > 1e-6 and 0.1 < (c2 - c1) / (m1 - m2) < 10:
                    step = m2 * (c2 - c1) / (m1 - m2)
            self.corrections[node] += step
        return missed


def pfd_reset(div_high, vdd):
    """Both detector flip-flops cleared, as after the last edge pair, and
    both release flip-flops set, so run is high from time zero.

    An operating point leaves a kit flip-flop in either state, and one left
    set drives the pump until the next edge pair. Each storage node is held
    by its name in the kit cell (net5 the slave, net4 and net6 the master).
    """
    lines = []
    for flop, clock_high in (("xffup", False), ("xffdn", div_high)):
        cell = "xsynth.xdetect.xpfd.%s." % flop
        held = {"net5": 0.0, "net2": vdd}
        if clock_high:
            held.update(net4=0.0, net6=vdd)
        lines += [".ic v(%s%s)=%.6g" % (cell, node, value) for node, value in sorted(held.items())]
    return lines + divider.release_ics("xsynth.xdetect.xpfd", vdd)


def steady_levels(rest, vtune):
    """Steady means of the gates, the gate bias and the varactor's common
    node, from the node values at REST."""
    if "xosc.vbias" not in rest:
        raise LoopError("rest point lacks xosc.vbias")
    levels = {node: rest["xosc.vbias"] for node in ("xosc.vbias",) + GATES}
    levels[VARACTOR] = vtune
    return levels


def snapshot(column, coil, band, vtune, vdd, settle=None):
    """Oscillator state near LEAD before the last divider edge of a warm-up run.

    With SETTLE, the steady means of the gates, the gate bias and the
    varactor's common node, the biased nodes are moved to their steady
    means first, each slice channel to its tap's mean.
    """
    taps = tuple(sorted({tap for _, tap in CHANNELS.values()}))
    for need in ("v(xosc.a)", "v(xosc.b)", "v(div)", "v(vcore)") \
            + tuple("v(%s)" % node for node in BIASED + taps):
        if need not in column:
            raise LoopError("warm-up: %s not saved" % need)
    if settle is not None and set(settle) != set(BIASED) - set(CHANNELS):
        raise LoopError("steady means given for %s, expected %s"
                        % (", ".join(sorted(settle)),
                           ", ".join(node for node in BIASED if node not in CHANNELS)))
    t = column["time"]
    tank = column["v(xosc.a)"] - column["v(xosc.b)"]
    crossings = measure.edges(t, tank, 0.0, least=40)
    divs = measure.edges(t, column["v(div)"], vdd / 2, least=1)
    period = float(np.median(np.diff(crossings)))

    # where the coil's inductive voltage is smallest
    core = column["v(vcore)"]
    drop = {}
    for half, entry in coil.items():
        current = sum(sign * column["i(%s)" % name] for name, sign in entry["paths"])
        current = current / len(entry["paths"])
        drop[half] = column["v(xosc.%s)" % half] - core - entry["ohm"] * current
    aim = divs[-1] - LEAD
    window = np.nonzero((t > aim - 2 * period) & (t < aim + 2 * period))[0]
    if window.size < 10:
        raise LoopError("warm-up ends too early for a snapshot %.1f ns before a divider edge"
                        % (LEAD * 1e9))
    k = window[np.argmin(drop["a"][window] ** 2 + drop["b"][window] ** 2)]

    # cycle means over the ten cycles before the instant
    before = crossings[crossings < t[k]]
    if before.size < 40:
        raise LoopError("warm-up too short for cycle means")
    span = (t >= before[-11]) & (t <= before[-1])

    def mean(node):
        return np.trapezoid(column["v(%s)" % node][span], t[span]) / (t[span][-1] - t[span][0])

    values = {}
    for name, series in column.items():
        hit = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not hit:
            continue
        node = hit.group(1)
        if (node.startswith("xosc.") and not node.startswith(REBUILT)) or node in TOP:
            values[node] = float(series[k])

    # coil currents, and the varactor charge that goes with them: each slice
    # channel follows its tank node across the coupling capacitor, the
    # common node their mean
    values["xosc.a"] -= drop["a"][k]
    values["xosc.b"] -= drop["b"][k]
    values[VARACTOR] -= 0.5 * (drop["a"][k] + drop["b"][k])
    for node, (side, _) in CHANNELS.items():
        values[node] -= drop[side][k]

    means = {node: mean(node) for node in BIASED}
    if settle is not None:
        settle = dict(settle, **{node: mean(tap) for node, (_, tap) in CHANNELS.items()})
        for node, target in settle.items():
            values[node] += target - means[node]
            means[node] = target
        for bit in range(4):
            if (band >> bit) & 1:
                continue
            for side in "ab":
                node = "xosc.xbank.s%d%s" % (bit, side)
                if node in values:
                    values[node] += mean("xosc." + side) - mean(node)

    freq = measure.edge_frequency(before[-40:])
    return OscState(values, means, band, vtune, divs[-1] - t[k], freq, t[k])


def warm_deck(corner, band, vtune, stop, keep, ics, rest=False):
    title = "loop oscillator warm-up, band %d, vtune %.5f V" % (band, vtune)
    lines = [prologue(corner, title, rest)]
    lines += supplies(core=True)
    lines += ["", "* tuning voltage through the filter's output",
              "Vtune tune 0 %.9g" % vtune,
              "Rtune tune vtune %g" % oscillator.VTUNE_SOURCE,
              "Ctune vtune 0 %g" % oscillator.VTUNE_CAP]
    lines += static_rails()
    lines += ["", "* bias for the two buffers, pump input as its estimate",
              "Xbias ibias ibias_cp ibias_cml1 ibias_cml2 vdd 0 bias",
              "XMcp ibias_cp ibias_cp 0 0 sg13_lv_nmos %s" % DIODE,
              "",
              "* oscillator, divider and output buffer as in the synthesizer",
              "Xosc vtune vcore div clk_out ibias_cml1 ibias_cml2 low low %s high low vdd 0 synth_osc"
              % static_bits("band", band, 4),
              "Cclock clk_out 0 %g" % CLOCK_LOAD,
              "Cdiv div 0 %g" % DIV_LOAD,
              ""]
    lines += ics
    lines += ending(rest, stop, keep, CYCLE_TMAX, "write warm.raw")
    return "\n".join(lines)


def warm_up(corner, band, vtune, target, kvco, coil, folder):
    """Oscillator state near TARGET after a start from rest and two restarts.

    The first run starts from the operating point with a kick on the tank
    held by .ic, and a rest point with the divider left out gives the
    steady means of the biased nodes. Each later run starts from the
    snapshot of the one before with the biased nodes at their steady
    means, and the last moves vtune by what the second still missed.
    """
    vdd = corner["vdd"]
    kick = [".ic v(xosc.a)=%.6g v(xosc.b)=%.6g" % (corner["vcore"] + KICK, corner["vcore"] - KICK)]
    run = folder / "first"
    values = rest_point(warm_deck(corner, band, vtune, WARM_RUNS[0], WARM_KEEP,
                                  kick, rest=True), run, "warm")
    levels = steady_levels(values, vtune)
    note("rest point: vbias %.4f V, slice channels %s V" % (values["xosc.vbias"], " ".join(
        "%.4f" % values.get(node, np.nan) for node in sorted(CHANNELS))))

    # A start under uic leaves the MOS capacitors of the gate bias without
    # their charge, so vbias collapsed (0.32 V) and the tank never started.
    # The operating point solves them, with the TSPC nodes held at zero.
    start = kick + divider_ics(corner)
    simulate(warm_deck(corner, band, vtune, WARM_RUNS[0], WARM_KEEP, start), run, "warm", "warm")
    state = snapshot(read_columns(run / "warm.raw"), coil, band, vtune, vdd, settle=levels)

    for index, length in enumerate(WARM_RUNS[1:], 1):
        if index == len(WARM_RUNS) - 1:
            vtune = state.vtune - (state.freq - target) / kvco
        run = folder / ("warm%d" % index)
        simulate(warm_deck(corner, band, vtune, length, WARM_KEEP, state.warm_ics(vtune)),
                 run, "warm", "warm")
        state = snapshot(read_columns(run / "warm.raw"), coil, band, vtune, vdd)
        note("warm-up %d: %.6f GHz at %.5f V" % (index, state.freq / 1e9, vtune))
    return state


def restart(corner, state, vtune, length, folder):
    """Run of the oscillator from STATE at VTUNE, as columns of its raw file."""
    deck = warm_deck(corner, state.band, vtune, length, length, state.warm_ics(vtune))
    simulate(deck, folder, "warm", "tune")
    return read_columns(folder / "warm.raw")


def calibrate(corner, state, vtune, folder, tag):
    """Corrections of the biased nodes at VTUNE, by short restarts until they hold."""
    for run in range(CALIBRATE_RUNS):
        column = restart(corner, state, vtune, EARLY[1] + 0.5e-9,
                         folder / ("calibrate_%s_%d" % (tag, run)))
        missed = state.correct(column, vtune)
        worst = max(abs(value) for value in missed.values())
        note("%s calibration %d at %.5f V: early means missed %s mV"
             % (tag, run, vtune, ", ".join("%.3f" % (value * 1e3) for value in missed.values())))
        if worst <= CALIBRATE_HOLD:
            return worst
    note("%s: biased nodes still miss %.3f mV after %d restarts" % (tag, worst * 1e3, CALIBRATE_RUNS))
    return worst


# =============================================================================
# ten transistor cycles
# =============================================================================

# filter capacitors whose charge is the pump's output charge
LOOP_CAPS = ("xc1a", "xc1b", "xc1c", "xc1d", "xc2", "xc3")


def filter_current(corner):
    """Save lines and the .control expression for the current into the loop capacitors."""
    netlist = corner["netlist"].read_text()
    body = re.search(r"^\s*\.subckt\s+filter\b(.*?)^\s*\.ends", netlist,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise LoopError("netlist has no filter subcircuit")
    probes = []
    for cap in LOOP_CAPS:
        if not re.search(r"^\s*%s\s+\S+\s+\S+\s+cap_cmim\b" % cap, body.group(1),
                         re.IGNORECASE | re.MULTILINE):
            raise LoopError("filter has no capacitor %s" % cap)
        probes.append("@r.xsynth.xdetect.xfilter.%s.r1[i]" % cap)
    return (".save all " + " ".join(probes), "let ifilter = " + " + ".join(probes))


# ngspice cuts the truncation limit from 7 to 1 in any deck with an XSPICE
# device (here the modulator's bridges), so the whole deck takes about half
# the step of the oscillator's own decks. Setting it back to 7 halved the
# runs' CPU but moved the static offset by 2.6 ps, so the limit stays at 1.
TRUNCATION = "Reducing trtol to 1 for xspice 'A' devices"

WAVES = ("wrdata cycles.dat v(xsynth.xosc.a) v(xsynth.xosc.b) v(xsynth.div)"
         " v(xsynth.xdetect.ref_d) ifilter i(vdd) i(vrail) v(xsynth.vtune)")


def check_truncation(log, name):
    """Refuse a whole-deck run made at any truncation limit but the one its
    figures were taken at."""
    if TRUNCATION not in log:
        raise LoopError("%s: ngspice did not report the truncation limit of 1" % name)


def cycles_stop(first):
    """End of a ten-cycle run whose reference starts at FIRST."""
    return first + (PLACE_SKIP + CYCLES + 0.5) * TREF + 1.5e-9


def cycles_deck(corner, logic, regs, ics, first, stop, steered=False):
    """Whole deck; STEERED leaves out the .control block for a session."""
    save, current = filter_current(corner)
    lines = [prologue(corner, "loop ten cycles on transistors, modulator in Icarus")]
    lines += supplies(core=True)
    lines += reference(first)
    lines += static_rails()
    lines += [""] + logic
    lines += ["", "* synthesizer",
              "Xsynth vdd 0 ref_in ibias vref clk_out vcore clk_ref early s0 s1",
              "+ %s %s %s" % (bus("code", 9), static_bits("band", regs["band"], 4),
                              static_bits("icp", regs["icp"], 6)),
              "+ %s %s %s vdd synth" % (static_bits("trim", regs["trim"], 6),
                                      static_bits("preset", regs["preset"], 1),
                                      static_bits("preset_code", 0, 4)),
              "",
              "* loads: ADC clock input, logic clock and bridge (estimates)",
              "Cclock clk_out 0 %g" % CLOCK_LOAD,
              "Xclock clk_logic clk_ref vdig 0 sg13g2_buf_2",
              "Cearly early 0 %g" % EARLY_LOAD,
              "", save, ""]
    lines += ics
    lines += [".tran 1p %.6gn 0 %.6gp" % (stop * 1e9, CYCLE_TMAX * 1e12)]
    if not steered:
        lines += [".control", "run", current, WAVES, "rusage all", ".endc"]
    lines += [".end", ""]
    return "\n".join(lines)


def cycles_run(corner, logic, regs, ics, first, stop, folder, group):
    """Whole deck from the held state: the operating point rebuilds every other node."""
    log, used = simulate(cycles_deck(corner, logic, regs, ics, first, stop), folder, "cycles", group)
    check_truncation(log, folder.name)
    return used


def read_cycles(folder):
    t, a, b, div, ref_d, pump, supply, rail, vtune = spice.wrdata(folder / "cycles.dat", 8)
    return {"t": t, "tank": a - b, "div": div, "ref_d": ref_d, "pump": pump,
            "supply": supply, "rail": rail, "vtune": vtune}


def channel_logic(ratio, band, kvco, step, vvp):
    regs = cosim.ratio_registers(ratio, (1 / (ratio * FREF)) / step)
    regs["band"] = band
    regs["icp"] = icp_code(kvco)
    regs = cosim.registers(**regs)

    # d_cosim's outputs are zero at the operating point and take their values
    # about 80 ps later, which would switch the bank under a running tank. The
    # registers that hold still through the run therefore reach the
    # synthesizer from static levels, and their own outputs load spare buffers.
    spare = {port: "spare_" + port for port in cosim.OUTPUTS
             if re.match(r"(band|icp|trim|preset)", port)}
    logic = cosim.netlist(vvp, regs, clk_ref="clk_ref", early="early", vdd="vdig",
                          warmup=WARMUP_STEPS, nodes=spare)
    first_code = int(cosim.expected(regs, [True] * WARMUP_STEPS)["code"][-1])
    return regs, logic, first_code


def child_cpu(pid):
    """CPU seconds so far of a running child, from /proc."""
    fields = Path("/proc/%d/stat" % pid).read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Opened:
    """Ten-cycle deck as a steered run, stopped at STOP for a start run's reading.

    A start run that meets its criteria is the first part of the ten-cycle
    run at its vtune and reference, so that run goes on from the stop
    instead of being made again from the beginning. The stop adds a few
    timepoints.
    """

    def __init__(self, corner, logic, regs, ics, first, stop, folder):
        self.folder = folder
        self.used = []
        _, self.current = filter_current(corner)
        deck = cycles_deck(corner, logic, regs, ics, first, cycles_stop(first), steered=True)
        self.session = spice.Session(deck, folder, "cycles", timeout=TIMEOUT, cpu=self.used)
        try:
            self.session.command("stop when time = %.9e" % stop, "run", self.current, WAVES,
                                 "rusage all")
            self.paused = child_cpu(self.session.proc.pid)
        except (spice.SimError, OSError):
            self.kill()
            raise

    def kill(self):
        if self.session.proc.poll() is None:
            self.session.proc.kill()
            self.session.proc.wait()

    def close(self):
        """End the run at its stop; its CPU goes to the start runs."""
        self.session.close()
        with CPU_LOCK:
            CPU["start"] = CPU.get("start", 0.0) + sum(self.used)
        log = self.session.log.read_text(errors="replace")
        check_truncation(log, self.folder.name)
        note_effort(self.folder.name, log, sum(self.used))

    def finish(self):
        """Run on to the end of the ten cycles; returns the CPU after the stop."""
        try:
            self.session.command("delete all", "resume")
            self.session.command(self.current, WAVES, "rusage all")
            self.session.close()
        except (spice.SimError, OSError):
            self.kill()
            raise
        rest = sum(self.used) - self.paused
        with CPU_LOCK:
            CPU["start"] = CPU.get("start", 0.0) + self.paused
            CPU["cycles"] = CPU.get("cycles", 0.0) + rest
        log = self.session.log.read_text(errors="replace")
        check_truncation(log, self.folder.name)
        note_effort(self.folder.name, log, sum(self.used))
        return rest


def start_run(corner, logic, regs, ics, first, stop, folder):
    """One start run, opened to run on; a run whose step collapses is made
    apart with gear and cannot run on."""
    try:
        return Opened(corner, logic, regs, ics, first, stop, folder)
    except spice.SimError as error:
        if "timestep too small" not in str(error).lower():
            raise
        note("%s: %s, made again apart" % (folder.name, str(error).split("(see")[0].strip()))
    cycles_run(corner, logic, regs, ics, first, stop, folder, "start")
    return None


def start(corner, logic, regs, state, guess, path, gain, target, kvco, folder, tag):
    """vtune and reference start that put the whole deck on the channel at
    zero net pump charge, and the start run that can run on.

    Each run goes to the end of the first cycle counted and reads the
    oscillator's frequency over that cycle, where the ten-cycle runs read
    start_ppm; the oscillator still drifts by about 10 ppm between the
    first nanoseconds and that cycle. vtune follows a secant on that
    frequency, because the time step of the whole deck moves the frequency
    by some hundred ppm against the oscillator's own deck. The zero of the
    pump's net charge is the line through the last two runs' (error,
    charge), or GAIN for the first.
    """
    vdd = corner["vdd"]
    vtune = state.vtune - (state.freq - target) / kvco
    first = state.lead - guess - path - 50e-12
    tried, errors, charges = [], [], []
    missed = 0.0
    for run in range(START_RUNS):
        if state.calibrated is None or abs(vtune - state.calibrated) > CALIBRATE_SPAN:
            missed = calibrate(corner, state, vtune, folder / "warm", tag)
        folder_run = folder / ("start_%s_%d" % (tag, run))
        stop = state.lead + (PLACE_SKIP + 1) * TREF + 1e-9
        opened = start_run(corner, logic, regs, state.synth_ics(vtune, vdd), first, stop, folder_run)
        try:
            wave = read_cycles(folder_run)
            divs = measure.edges(wave["t"], wave["div"], vdd / 2, least=PLACE_SKIP + 2)
            crossings = measure.edges(wave["t"], wave["tank"], 0.0, least=20,
                                      after=divs[PLACE_SKIP])
            freq = measure.edge_frequency(crossings[crossings <= divs[PLACE_SKIP + 1]])
            ppm = (freq / target - 1) * 1e6
            ref = measure.edges(wave["t"], wave["ref_d"], vdd / 2, least=PLACE_SKIP + 1)[PLACE_SKIP]
            errors.append(divs[PLACE_SKIP] - ref)
            charges.append(measure.charge(wave["t"], wave["pump"], [ref - TREF / 2, ref + TREF / 2])[0])
        except (measure.MeasureError, ValueError, OSError):
            if opened is not None:
                opened.kill()
            raise
        static = measure.balance(errors[-2:], charges[-2:], gain)
        note("%s start %d: vtune %.6f V, %.1f ppm off the channel, error %.2f ps, pump charge"
             " %.3f fC, zero charge at %.2f ps" % (tag, run, vtune, ppm, errors[-1] * 1e12,
                                                   charges[-1] * 1e15, static * 1e12))
        tried.append((vtune, freq))
        if abs(ppm) <= TUNE_PPM and abs(errors[-1] - static) <= PLACE_TOLERANCE:
            return vtune, static, first, missed, opened
        if opened is not None:
            opened.close()
        first += errors[-1] - static
        slope = kvco
        if len(tried) > 1:
            (v1, f1), (v2, f2) = tried[-2:]
            if abs(v2 - v1) > 20e-6 and 0.5 < ((f2 - f1) / (v2 - v1)) / kvco < 2:
                slope = (f2 - f1) / (v2 - v1)
        if abs(ppm) > TUNE_PPM:
            vtune -= (freq - target) / slope
    note("%s: start runs ended %.1f ppm and %.2f ps off" % (tag, ppm, (errors[-1] - static) * 1e12))
    return vtune, static, first, missed, None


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


def ten_cycles(corner, logic, regs, ics, first, ratio, folder, tag, opened=None):
    """Ten reference cycles of the whole deck, made afresh or run on from
    the start run OPENED; counts, errors, charges and power."""
    vdd = corner["vdd"]
    run = folder / ("cycles_%s" % tag)
    if opened is not None:
        try:
            used = opened.finish()
            run = opened.folder
        except spice.SimError as error:
            if "timestep too small" not in str(error).lower():
                raise
            note("%s: %s, made again from the beginning"
                 % (opened.folder.name, str(error).split("(see")[0].strip()))
            opened = None
    if opened is None:
        used = cycles_run(corner, logic, regs, ics, first, cycles_stop(first), run, "cycles")

    target = ratio * FREF
    wave = read_cycles(run)
    t = wave["t"]
    last = PLACE_SKIP + CYCLES + 1
    divs = measure.edges(t, wave["div"], vdd / 2, least=last)[PLACE_SKIP:last]
    refs = measure.edges(t, wave["ref_d"], vdd / 2, least=last)[PLACE_SKIP:last]
    crossings = measure.edges(t, wave["tank"], 0.0, least=CYCLES * BASE_RATIO)

    counts = measure.counts(crossings, divs)
    log = modulator_log(run)
    mismatched = len(cosim.mismatches(log, regs))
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
    inside = crossings[(crossings >= divs[0]) & (crossings <= divs[1])]
    start = (measure.edge_frequency(inside) / target - 1) * 1e6

    rows = ["cycle,count,expected,error_ps,charge_fc,vtune_v"]
    for k in range(CYCLES):
        rows.append("%d,%d,%d,%.3f,%.4f,%.6f" % (
            k + 1, counts[k], expected[k], errors[k] * 1e12, charges[k] * 1e15,
            np.interp(refs[k], t, wave["vtune"])))
    (run / "cycles.csv").write_text("\n".join(rows) + "\n")
    for row in rows[1:]:
        note("%s N %.4f: %s" % (tag, ratio, row))
    note("%s: oscillator %.1f ppm off the channel in the first cycle counted" % (tag, start))
    return {"counts": counts, "expected": expected, "errors": errors, "charges": charges,
            "power_w": vdd * (supply + rail), "start_ppm": start, "mismatched": mismatched,
            "cpu_s": used, "osc_cycles": len(crossings)}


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

    # fits, made before the runs side by side, whose CPU is counted run by run
    band, fit = fit_channel(corner, SETTLE_RATIO, folder / "fit", cache)
    delay = divider_delay(corner, folder / "divider")
    note("divider edge delay %.1f ps" % (delay * 1e12))
    cycles = corner["name"] in CYCLE_CORNERS
    if cycles:
        split_band, split_fit = fit_channel(corner, SPLIT_RATIO, folder / "fit", cache)
        probe = [136, 196, 256, 316, 376, 436]
        paths = dtc_table(corner, folder / "dtc", probe)
        slope = np.polyfit(list(paths), list(paths.values()), 1)[0]
        note("DTC step %.4f ps about the middle codes" % (slope * 1e12))

    # one thread for the settling run and one for each ten-cycle run, so that
    # the two ten-cycle runs go side by side even while the settling run lasts
    with ThreadPoolExecutor(max_workers=3) as pool:
        # settling run, beside the warm-up and start of the ten-cycle runs
        settling = pool.submit(settle, corner, fit, vdd, folder)
        if cycles:
            vvp = cosim.build(folder / "logic")
            regs, logic, first_code = channel_logic(SPLIT_RATIO, split_band, split_fit.kvco,
                                                    slope, vvp)
            current = pump.current(regs["icp"])
            polarity = int(np.sign(split_fit.kvco))

            # oscillator warmed up, then the whole deck on the channel at zero net charge
            target = SPLIT_RATIO * FREF
            coil = coil_halves(corner, folder / "coil")
            state = warm_up(corner, split_band, split_fit.v0, target, split_fit.kvco, coil,
                            folder / "warm")
            path = paths.get(first_code, np.mean(list(paths.values())))
            vtune, static, first, held, opened = start(corner, logic, regs, state, STATIC_GUESS,
                                                       path, polarity * current, target,
                                                       split_fit.kvco, folder, "split")
            ics = state.synth_ics(vtune, vdd)

            # the two runs side by side: in lock, run on from the last start
            # run where it met the criteria, and SIGN_OFFSET beyond lock
            split_run = pool.submit(ten_cycles, corner, logic, regs, ics, first, SPLIT_RATIO,
                                    folder, "split", opened)
            sign_run = pool.submit(ten_cycles, corner, logic, regs, ics, first - SIGN_OFFSET,
                                   SPLIT_RATIO, folder, "sign")
        result = settling.result()
        if cycles:
            split = split_run.result()
            sign = sign_run.result()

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
    spice.figure("settle_final_ps", result["final_s"] * 1e12)
    spice.figure("settle_cpu_s", CPU.get("settle", 0.0))

    # Elsewhere the bench ends here and prints no lock_misses, which leaves
    # the lock row unmet.
    if not cycles:
        note("ten-cycle runs are made at %s only; none at %s"
             % (", ".join(CYCLE_CORNERS), corner["name"]))
        return

    # checks
    miscounts = int(np.sum(sign["counts"] != sign["expected"])) \
        + int(np.sum(split["counts"] != split["expected"]))
    wrong_sign = int(np.sum(measure.signs(sign["charges"])
                            != polarity * measure.signs(sign["errors"] - static)))
    outside = measure.outside(split["errors"], static, SPLIT_STEPS * slope)
    mismatched = split["mismatched"] + sign["mismatched"]
    misses += miscounts + wrong_sign + outside + mismatched
    note("split run: errors less the static offset %s ps"
         % np.round((split["errors"] - static) * 1e12, 2).tolist())
    note("miscounted cycles %d, wrong-sign corrections %d, cycles outside %d steps at N %.1f %d,"
         " modulator steps off the reference %d"
         % (miscounts, wrong_sign, SPLIT_STEPS, SPLIT_RATIO, outside, mismatched))
    note("power counts the core rail at vdd, as its regulator will draw it")

    # CPU of a settling run on transistors alone
    per_cycle = sign["cpu_s"] / sign["osc_cycles"]
    needed = settle_time * SETTLE_RATIO * FREF
    note("whole transistor deck: %.1f ms CPU an oscillator cycle, %.0f cycles to settle, %.1f h"
         % (per_cycle * 1e3, needed, per_cycle * needed / 3600))

    # figures
    spice.figure("lock_misses", misses)
    spice.figure("power_mw", sign["power_w"] * 1e3)
    spice.figure("static_offset_ps", static * 1e12)
    spice.figure("start_ppm", max(abs(split["start_ppm"]), abs(sign["start_ppm"])))
    spice.figure("split_outside", outside)
    spice.figure("split_worst_ps", measure.worst(split["errors"] - static) * 1e12)
    spice.figure("wrong_sign", wrong_sign)
    spice.figure("miscounts", miscounts)
    spice.figure("modulator_mismatches", mismatched)
    spice.figure("restart_miss_mv", held * 1e3)
    spice.figure("dtc_step_ps", slope * 1e12)
    spice.figure("cycles_cpu_s", CPU.get("cycles", 0.0))
    spice.figure("warm_cpu_s", CPU.get("warm", 0.0) + CPU.get("tune", 0.0))
    spice.figure("start_cpu_s", CPU.get("start", 0.0))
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
