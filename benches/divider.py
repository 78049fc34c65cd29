#!/usr/bin/env python3
# =============================================================================
# divider.py  divider count and top frequency bench
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assay import divider, oscillator, spice  # noqa: E402

TOP_BAND = 0
TOP_VTUNE = 0.35
SEARCH_SPAN = 0.4
STEPS = 4
HARMONICS = 5
SCHEDULE = [1, 2, 0, 2, 1, 0]
STEPS_PER_CYCLE = 20
SOURCE_OHM = 25
GUARD = 1.0e-9
START_UP = 4.0e-9
EDGES_AFTER = 2.0e-9
TAIL = 1.0e-9
CHECKS = (0, 2, 5)
RANGE = (3.50e9, 3.60e9, 3.675e9)
CPU = []
DYNAMIC = (("xpsc", "prescaler"), ("xcnt", "counters"))

# Release runs take one channel for each swallow count, with the reference
# edge at four phases of the oscillator. S 2 occurs only within the
# modulator's swing, so it runs at the top of the range with the ref_d period
# of a 30-cycle step, as when the DTC has taken up the fraction.
FREF = 125e6
CHANNELS = ((28.0, 0), (29.0, 1), (29.4, 2))
PHASES = (0.0, 0.25, 0.5, 0.75)
REF_FIRST = 3.0e-9
REF_EDGE = 100e-12
REF_OHM = 50
ENABLE_AT = 0.5
RELEASE_TAIL = 1.5e-9
PULSE_LOAD = 8e-15

STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def swallow_sources(changes, values, vdd):
    """PWL sources for s0 and s1 with 100 ps edges."""
    lines = []
    for bit in (0, 1):
        level = [((v >> bit) & 1) * vdd for v in values]
        points = ["0 %g" % level[0]]
        for t, before, after in zip(changes, level[:-1], level[1:]):
            points.append("%.6e %g %.6e %g" % (t, before, t + 100e-12, after))
        lines.append("Vs%d s%dsrc 0 PWL(%s)" % (bit, bit, " ".join(points)))
    return "\n".join(lines)


BIAS_PART = """
* supplies, each block on its own source for power
Vcml   vcml   0 {{vdd}}
Vaux   vaux   0 {{vdd}}

* bias block fed by the chip reference
Iref   vaux   bref 20u
Xbias  bref   icp    icml1  icml2  vaux  0      bias
XMcp   icp    icp    0      0      sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* both buffer copies sit on the tank, the second loaded as the output buffer
Xcml1  a      b      outp   outn   icml1  vcml   0      cmlbuf
Xcml2  a      b      obp    obn    icml2  vaux   0      cmlbuf
Cob1   obp    0      25f
Cob2   obn    0      25f
"""


def operating_point(c):
    """Node voltages of the bias block and both buffers at rest."""
    text = """divider bench bias point
{includes}{bias}
Va     a      0      0
Vb     b      0      0
.control
op
print all
.endc
.end
""".format(includes=spice.includes(c), bias=BIAS_PART.replace("{{", "{").replace("}}", "}"))
    log = spice.run(text, c["dir"], "bias_point")
    nodes = {}
    for name, value in re.findall(r"^([a-z][\w.]*)\s*=\s*(%s)\s*$" % spice.NUMBER, log, re.M):
        if not name.startswith("n.") and name not in ("a", "b"):
            nodes[name] = float(value)
    if "outp" not in nodes or "icml1" not in nodes:
        raise spice.SimError("bias point: buffer nodes missing from the log")
    return nodes


def drive(mean_v, phasors, f_in):
    """B-source expression of a tank node from its mean and harmonics."""
    terms = ["%.6g" % mean_v]
    for k, phasor in enumerate(phasors, 1):
        terms.append("%.6g * cos(%.9e * time + %.6g)"
                     % (abs(phasor), 2 * math.pi * k * f_in, np.angle(phasor)))
    return " + ".join(terms)


def held_start(c, start):
    """Initial conditions: the biased nodes where they settled, logic low."""
    netlist = c["netlist"].read_text()
    logic = ["%s.%s" % (instance, node) for instance, cell in DYNAMIC
             for node in divider.inner_nodes(netlist, cell)]
    lines = [".ic v(%s)=%.6g" % item for item in sorted(start.items())]
    lines += [".ic v(%s)=0" % node for node in logic + ["mc", "pout", "div"]]
    return "\n".join(lines)


def deck(c, f_in, stop, name, start):
    step = 1.0 / f_in / STEPS_PER_CYCLE
    initial = held_start(c, start)
    return """divider bench {name}
{includes}.include {cells}

{bias}
Vpsc   vpsc   0 {{vdd}}
Vcnt   vcnt   0 {{vdd}}
Vlog   vlog   0 {{vdd}}

* each side the tank's own waveform at this frequency, from its harmonics
Ba     sa     0 V = {drive_a}
Bb     sb     0 V = {drive_b}
Vsa_probe sa  sa1    0
Rsa    sa1    a {ohm}
Rsb    sb     b {ohm}

Xpsc   outp   outn   mc     hold   pout   vpsc   0      prescaler
Xcnt   pout   s0     s1     mc     div    run    vcnt   0      counters

* swallow count, run and hold through kit buffers
{swallow}
Xbs0   s0     s0src  vlog   0      sg13g2_buf_2
Xbs1   s1     s1src  vlog   0      sg13g2_buf_2
Vrun   runsrc 0      {{vdd}}
Xbrun  run    runsrc vlog   0      sg13g2_buf_2
Vhold  holdsrc 0     0
Xbhold hold   holdsrc vlog  0      sg13g2_buf_2

* div loads: detector flip-flop clock, sampler NAND, buffer to the logic
Xlff   lq     lqn    div    vlog   vlog   vlog   0      sg13g2_dfrbp_1
Xlnd   ly     div    vlog   vlog   0      sg13g2_nand2_1
Xlbf   lx     div    vlog   0      sg13g2_buf_2

* Bias and buffers are held at their rest point and the TSPC nodes at zero
* while ngspice solves the starting point. Under uic the devices' internal
* nodes started at zero, so the bias block took 100 ns to recover at slow
* and the buffer current ran about 25 % low through the whole count.
{initial}
.options method=trap
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.end
""".format(name=name, includes=spice.includes(c), cells=STDCELLS, ohm=SOURCE_OHM,
           drive_a=drive(*c["drive"]["a"], f_in), drive_b=drive(*c["drive"]["b"], f_in),
           swallow=swallow_sources([], [0], c["vdd"]), step=step, stop=stop,
           bias=BIAS_PART.replace("{{", "{").replace("}}", "}"), initial=initial)


COLUMNS = ["a", "b", "outp", "outn", "clk", "pout", "div", "icml", "ipsc", "icnt", "isrc"]
PROBES = ("v(a) v(b) v(outp) v(outn) v(xpsc.clk) v(pout) v(div) i(vcml) i(vpsc) i(vcnt)"
          " i(Vsa_probe)")


# ----------------------------------------------------------------------------
# one frequency
# ----------------------------------------------------------------------------

def schedule_after(first_edge, f_in):
    """Change times for SCHEDULE, each about half a cycle before its edge."""
    changes, values = [], [0]
    edge = first_edge
    current = 0
    for swallow in SCHEDULE:
        length = divider.modulus(current) / f_in
        changes.append(edge + 0.5 * length)
        values.append(swallow)
        edge += length
        current = swallow
    return changes, values, edge + divider.modulus(current) / f_in


def pwl_values(changes, values, vdd):
    """Numbers of the s0 and s1 PWL sources for a schedule, as alter lists."""
    text = swallow_sources(changes, values, vdd)
    return [line[line.index("PWL(") + 4:-1] for line in text.splitlines()]


class Trial:
    """One steered transient at one input frequency.

    The run stops on the first div edge after the start-up, takes the
    swallow schedule from it and resumes, so no second run repeats the
    warm-up. Search steps stop at the first miscounted cycle.
    """

    def __init__(self, c, f_in, tag):
        self.c = c
        self.f_in = f_in
        self.name = "trial_" + tag
        self.vmid = 0.5 * c["vdd"]
        # no div edge within 4 ns and 2.2 of the longest cycles means none comes
        self.give_up = START_UP + 2.2 * divider.modulus(2) / f_in
        bound = self.give_up + (len(SCHEDULE) + 2) * divider.modulus(2) / f_in + TAIL
        self.session = spice.Session(deck(c, f_in, bound, self.name, c["rest"]), c["dir"],
                                     self.name, cpu=CPU)
        self.now = 0.0

    def trace(self, probes="v(div)"):
        path = self.c["dir"] / (self.name + ".txt")
        self.session.command("wrdata %s %s" % (path.name, probes))
        data = spice.wrdata(path, len(probes.split()))
        self.now = data[0][-1]
        return data

    def edges(self, after):
        time, div = self.trace()
        found = divider.crossings(time, div, self.vmid)
        return found[found > after]

    def first_edge(self):
        """First div edge after the start-up, or None when none comes."""
        self.session.command("stop when time = %.9e" % EDGES_AFTER, "run")
        self.session.command("delete all", "stop when v(div) < %g" % (0.2 * self.c["vdd"]),
                             "stop when time = %.9e" % self.give_up, "resume")
        self.session.command("delete all", "stop when v(div) > %g" % self.vmid,
                             "stop when time = %.9e" % self.give_up, "resume")
        found = self.edges(EDGES_AFTER)
        return found[0] if found.size else None

    def run(self, early_out):
        """Miscounted cycles, waves, schedule and first judged edge."""
        first = self.first_edge()
        if first is None:
            return None, None, None, None
        changes, values, last = schedule_after(first, self.f_in)
        if changes[0] <= self.now:
            raise spice.SimError("%s: first swallow change %.4g s before the stop at %.4g s"
                                 % (self.name, changes[0], self.now))
        s0, s1 = pwl_values(changes, values, self.c["vdd"])
        self.session.command("delete all", "alter @vs0[pwl] = [ %s ]" % s0,
                             "alter @vs1[pwl] = [ %s ]" % s1)
        judged = len(SCHEDULE) + 2

        # A cycle judged wrong at a checkpoint is judged the same at the end,
        # so a search step can stop there.
        if early_out:
            ends = first + np.cumsum([divider.modulus(v) for v in values]) / self.f_in
            for k in CHECKS:
                stop = ends[k] + 0.25 * divider.modulus(0) / self.f_in
                self.session.command("delete all", "stop when time = %.9e" % stop, "resume")
                edges = self.edges(first - 0.25 / self.f_in)[:judged]
                if edges.size >= 2 and divider.check(edges, self.f_in, changes, values,
                                                     GUARD)["misses"]:
                    return 1, None, (changes, values), first
        self.session.command("delete all", "stop when time = %.9e" % (last + TAIL), "resume")

        data = self.trace(PROBES)
        waves = dict(zip(["time"] + COLUMNS, data))
        edges = divider.crossings(waves["time"], waves["div"], self.vmid)
        edges = edges[edges > first - 0.25 / self.f_in]
        if edges.size < judged:
            return len(SCHEDULE) + 1, waves, (changes, values), first
        result = divider.check(edges[:judged], self.f_in, changes, values, GUARD)
        return result["misses"], waves, (changes, values), first

    def close(self):
        if self.session.proc.poll() is None:
            self.session.close()


def trial(c, f_in, tag, early_out=False):
    """Misses, waves, schedule and first judged edge at one input frequency.

    With EARLY_OUT the run ends at the first cycle found miscounted, and
    the miss count is then 1, whatever the rest would have given.
    """
    run = Trial(c, f_in, tag)
    try:
        result = run.run(early_out)
        run.session.command("delete all")
        run.close()
    except BaseException:
        if run.session.proc.poll() is None:
            run.session.proc.kill()
            run.session.proc.wait()
        raise
    return result


def range_misses(c):
    """Miscounted cycles over the output range, each point with the schedule."""
    total = 0
    for f_in in RANGE:
        misses = trial(c, f_in, "range%d" % round(f_in / 1e6))[0]
        if misses is None:
            misses = len(SCHEDULE) + 1
        print("# %.3f GHz: %d miscounted cycles of %d" % (f_in / 1e9, misses, len(SCHEDULE) + 1))
        total += misses
    return total


# ----------------------------------------------------------------------------
# release on the ref_d edge
# ----------------------------------------------------------------------------

def release_deck(c, f_in, swallow, phase, name):
    """Divider held by the detector's release, ref_d every divider cycle."""
    period = divider.modulus(swallow) / f_in
    first = REF_FIRST + phase / f_in
    enable = first + ENABLE_AT * period
    stop = first + 3 * period + RELEASE_TAIL
    step = 1.0 / f_in / STEPS_PER_CYCLE
    initial = held_start(c, c["rest"])
    return """divider bench {name}
{includes}.include {cells}

{bias}
Vpsc   vpsc   0 {{vdd}}
Vcnt   vcnt   0 {{vdd}}
Vdet   vdet   0 {{vdd}}
Vlog   vlog   0 {{vdd}}

* each side the tank's own waveform at the channel's frequency
Ba     sa     0 V = {drive_a}
Bb     sb     0 V = {drive_b}
Rsa    sa     a {ohm}
Rsb    sb     b {ohm}

Xpsc   outp   outn   mc     hold   pout   vpsc   0      prescaler
Xcnt   pout   s0     s1     mc     div    run    vcnt   0      counters
Xpfd   refd   div    up     upb    dn     dnb    enable run    hold   vdet   0      pfd

* ref_d from a kit buffer, as the DTC's output edge, and its wire
Vref   rsrc   0 PULSE(0 {{vdd}} {first:.6e} {edge:g} {edge:g} {width:.6e} {period:.6e})
Rref   rsrc   rin    {ref_ohm}
Xbref  refd   rin    vlog   0      sg13g2_buf_2
Cw_ref refd   0      8f

* pump_enable and the swallow count from the logic, through kit buffers
Ven    esrc   0 PWL(0 0 {enable:.6e} 0 {enable_end:.6e} {{vdd}})
Xben   enable esrc   vlog   0      sg13g2_buf_2
Vs0    s0src  0 {s0}
Vs1    s1src  0 {s1}
Xbs0   s0     s0src  vlog   0      sg13g2_buf_2
Xbs1   s1     s1src  vlog   0      sg13g2_buf_2

* pump switch gates and wire on the detector outputs
Cup    up     0      {pulse_load}
Cupb   upb    0      {pulse_load}
Cdn    dn     0      {pulse_load}
Cdnb   dnb    0      {pulse_load}

* div and ref_d loads: sampler NANDs, buffer to the logic
Xlnd   ly     div    vlog   vlog   0      sg13g2_nand2_1
Xlbf   lx     div    vlog   0      sg13g2_buf_2
Xlnr   lz     refd   vlog   vlog   0      sg13g2_nand2_1

* wires between the detector and the divider
Cw_run  run   0      10f
Cw_hold hold  0      10f

{initial}
.options method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(refd) v(div) v(run) v(hold) v(pout) v(a) v(b)
.endc
.end
""".format(name=name, includes=spice.includes(c), cells=STDCELLS, ohm=SOURCE_OHM,
           bias=BIAS_PART.replace("{{", "{").replace("}}", "}"),
           drive_a=drive(*c["drive"]["a"], f_in), drive_b=drive(*c["drive"]["b"], f_in),
           first=first, edge=REF_EDGE, width=period / 2 - REF_EDGE, period=period,
           ref_ohm=REF_OHM, enable=enable, enable_end=enable + REF_EDGE,
           s0="{vdd}" if swallow & 1 else "0", s1="{vdd}" if swallow & 2 else "0",
           pulse_load=PULSE_LOAD, initial=initial, step=step, stop=stop)


def release(c, ratio, swallow, phase):
    """Release error and oscillator period of one run, seconds."""
    f_in = ratio * FREF
    name = "release_n%03d_p%02d" % (round(ratio * 10), round(phase * 100))
    spice.run(release_deck(c, f_in, swallow, phase, name), c["dir"], name, cpu=CPU)
    time, refd, div, run = spice.wrdata(c["dir"] / (name + ".txt"), 7)[:4]
    error, _ = divider.release_error(time, refd, div, run, 0.5 * c["vdd"])
    return error, 1.0 / f_in


def release_runs(c):
    """Worst release error over every channel and phase, and in periods."""
    errors, periods, bounds = [], [], []
    for ratio, swallow in CHANNELS:
        found = [release(c, ratio, swallow, phase) for phase in PHASES]
        period = found[0][1]
        values = [error for error, _ in found]
        bound = divider.phase_bound(values, period)
        print("# release at N %.1f, S %d: %s ps, at most %.0f ps at any phase"
              % (ratio, swallow, " ".join("%+.0f" % (v * 1e12) for v in values), bound * 1e12))
        errors += values
        periods += [period] * len(values)
        bounds.append(bound)
    error = divider.worst(errors)
    return error, error / periods[errors.index(error)], max(bounds)


# ----------------------------------------------------------------------------
# reports at the top band
# ----------------------------------------------------------------------------

def fundamental(time, value, f_in, start, stop):
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    phasor = np.exp(-2j * np.pi * f_in * t)
    return 2 * np.trapezoid(v * phasor, t) / (t[-1] - t[0])


def report(c, f_in, waves, first):
    time = waves["time"]
    vmid = 0.5 * c["vdd"]
    div_rise = divider.crossings(time, waves["div"], vmid)
    div_rise = div_rise[div_rise > first - 0.25 / f_in]
    div_fall = divider.crossings(time, waves["div"], vmid, rising=False)
    start, stop = div_rise[1], div_rise[-1]
    span = (time >= start) & (time <= stop)

    def average(key):
        return -np.trapezoid(waves[key][span], time[span]) / (stop - start) * c["vdd"] * 1e3

    cml_mw, psc_mw, cnt_mw = average("icml"), average("ipsc"), average("icnt")

    periods = math.floor((stop - start) * f_in)
    end = start + periods / f_in
    current = fundamental(time, waves["isrc"], f_in, start, end)
    voltage = fundamental(time, waves["a"], f_in, start, end)
    c_in = (current / voltage).imag / (2 * np.pi * f_in) / 2

    outp = waves["outp"][span]
    osc = divider.crossings(time, waves["a"] - waves["b"], 0.0)
    clk = divider.crossings(time, waves["clk"], vmid)
    pout = divider.crossings(time, waves["pout"], vmid)
    # The buffered clock crosses within a picosecond or two of the tank's own
    # crossing, so the tank edge may lie up to a quarter period after it.
    delays = []
    for edge in div_rise[1:]:
        p = pout[pout < edge][-1]
        k = clk[clk < p][-1]
        o = osc[osc < k + 0.25 / f_in][-1]
        delays.append(edge - o)
    highs = [f - r for r in div_rise for f in div_fall[div_fall > r][:1]]

    print("# at %.3f GHz: prescaler %.3f mW, counters %.3f mW, cmlbuf %.3f mW"
          % (f_in / 1e9, psc_mw, cnt_mw, cml_mw))
    print("# cmlbuf input capacitance %.1f fF a side for one copy, output %.3f to %.3f V"
          % (c_in * 1e15, outp.min(), outp.max()))
    print("# oscillator edge to div rising edge %.0f ps, div high %.2f ns"
          % (np.mean(delays) * 1e12, np.mean(highs) * 1e9))
    return psc_mw + cnt_mw, cml_mw


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def main():
    c = spice.corner()
    c["dir"].mkdir(parents=True, exist_ok=True)

    # oscillator top, band 0 at the low end of vtune because Kvco is negative
    tank = oscillator.frequency(c, TOP_BAND, TOP_VTUNE, c["dir"] / "tank")
    f_top = tank["f_hz"]
    print("# corner %s, oscillator top %.4f GHz (band %d, vtune %.2f V)"
          % (c["name"], f_top / 1e9, TOP_BAND, TOP_VTUNE))

    # The divider is driven by the tank's own swing and shape, taken from
    # this run and moved to each trial frequency.
    t, va, vb = spice.wrdata(tank["data"], len(oscillator.PROBED))[:3]
    c["drive"] = {side: oscillator.harmonics(t, v, f_top, oscillator.MEASURE[0], HARMONICS)
                  for side, v in (("a", va), ("b", vb))}
    print("# drive: drain peak %.3f V, mean %.3f V, fundamental %.3f V a side"
          % (tank["drain_peak_v"], c["drive"]["a"][0], abs(c["drive"]["a"][1][0])))

    c["rest"] = operating_point(c)
    misses, waves, _, first = trial(c, f_top, "top")
    if misses is None:
        raise spice.SimError("no div edge at %.3f GHz" % (f_top / 1e9))
    print("# %.3f GHz: %d miscounted cycles of %d" % (f_top / 1e9, misses, len(SCHEDULE) + 1))
    power_mw, cml_mw = report(c, f_top, waves, first)

    # bisect above the top when it counts right there, below it otherwise
    if misses == 0:
        low, high = f_top, f_top * (1 + SEARCH_SPAN)
    else:
        low, high = f_top * (1 - SEARCH_SPAN), f_top
    counted = misses == 0
    for step in range(STEPS):
        middle = 0.5 * (low + high)
        good = trial(c, middle, "step%d" % step, early_out=True)[0] == 0
        print("# step %d: %.3f GHz %s" % (step, middle / 1e9, "counts right" if good else "miscounts"))
        if good:
            low, counted = middle, True
        else:
            high = middle

    # the lower end of a search below the top is never simulated itself
    fmax = low if counted else 0.0
    spice.figure("range_misses", range_misses(c), 3)

    error, cycles, bound = release_runs(c)
    print("# release error at most %.0f ps at any oscillator phase" % (bound * 1e12))

    spice.figure("f_osc_max_ghz", f_top / 1e9, 5)
    spice.figure("fmax_ghz", fmax / 1e9, 4)
    spice.figure("margin_pct", (fmax / f_top - 1) * 100, 4)
    spice.figure("power_mw", power_mw, 4)
    spice.figure("cml_mw", cml_mw, 4)
    spice.figure("release_error_ps", error * 1e12, 4)
    spice.figure("release_error_periods", cycles, 3)
    print("# ngspice CPU of the trials %.1f s" % sum(CPU))
    return 0


if __name__ == "__main__":
    sys.exit(main())
