#!/usr/bin/env python3
# =============================================================================
# fcounter.py  frequency count on the running oscillator
# =============================================================================

import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assay import divider, fcount, oscillator, spice  # noqa: E402

BAND = 7
TREF = 8e-9

# The logic counts over 128 reference cycles. With the oscillator on
# transistors a nanosecond costs about 6 CPU seconds, so the bench opens the
# window for one reference cycle (about 7 counts, bits 0 to 2). The count is
# read 5 ns after the window closes, when the retiming and the ripple are done
# and the clock gate has shut, and the idle power is taken over the last 1.5 ns.
WINDOW_CYCLES = 1
OPEN = 3.5e-9
READ = 5e-9
IDLE = 1.5e-9
STEPS_PER_CYCLE = 40

# filter preset levels (codes 8, 0 and 15) as fractions of vdd
LEVELS = {"mid": 0.333 + 8 * 0.292 / 15, "low": 0.333, "high": 0.625}

# channel N 29 (S 1) at code 8, and the two Kvco counts with S held at 0
CASES = (("channel", "mid", 1), ("low", "low", 0), ("high", "high", 0))

# The prescaler's input inverters bias themselves through 60 um of rppd
# behind their coupling caps. Held at zero they did not toggle until 4 ns at
# slow (whole sign-off run of f8a1609, schematic), after the window opened,
# so they start at their operating point like the other bias nodes.
SELF_BIASED = {("xpsc", node) for node in ("cp", "cn", "ck1", "ckn")}

LOGIC_INPUT = 4e-15
DIV_LOAD = 15e-15
DYNAMIC = (("xpsc", "prescaler"), ("xcnt", "counters"), ("xfc", "fcounter"))
COUNT = ["count%d" % k for k in range(fcount.BITS)]
COLUMNS = ["a", "b", "window", "pout", "ifc"] + COUNT


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def deck(c, vtune, swallow, name, start):
    """Count deck at VTUNE, its oscillator started from the held nodes START."""
    vdd = c["vdd"]
    close = OPEN + WINDOW_CYCLES * TREF
    stop = close + READ
    step = 1.0 / 3.6e9 / STEPS_PER_CYCLE
    netlist = c["netlist"].read_text()
    inner = [(instance, node) for instance, cell in DYNAMIC
             for node in divider.inner_nodes(netlist, cell)]
    if not SELF_BIASED <= set(inner):
        raise ValueError("self-biased nodes %s not in the netlist"
                         % ", ".join(sorted(".".join(n) for n in SELF_BIASED - set(inner))))
    held = ["%s.%s" % item for item in inner if item not in SELF_BIASED]
    held += ["mc", "pout", "div"]
    initial = "\n".join(".ic v(%s)=%.9g" % item for item in sorted(start.items()))
    initial += "\n" + "\n".join(".ic v(%s)=0" % node for node in held)
    bits = "".join("Vb%d bit%d 0 %s\nXbb%d band%d bit%d vlog 0 sg13g2_buf_2\n"
                   % (k, k, "{vdd}" if (BAND >> k) & 1 else "0", k, k, k) for k in range(4))
    loads = "".join("Clc%d %s 0 %g\n" % (k, bit, LOGIC_INPUT) for k, bit in enumerate(COUNT))
    return """fcounter bench {name}
{includes}{cells}
* supplies, the counter on its own source for power
Vdd    vdd    0 {{vdd}}
Vcml   vcml   0 {{vdd}}
Vpsc   vpsc   0 {{vdd}}
Vfc    vfc    0 {{vdd}}
Vlog   vlog   0 {{vdd}}
Vcore  rail   0 {{vcore}}
Rcore  rail   vcore {core_ohm}

* tuning voltage through the filter output
Vtune  tune   0 {vtune:.6g}
Rtune  tune   vtune {tune_ohm}
Ctune  vtune  0 {tune_cap}

* band bits through kit buffers
{bits}
* oscillator
Xcoil  a      b      vcore  coil
Xcore  a      b      vtune  vcore  vbias  0      vcocore
Xvbias vbias  vcore  vdd    0      vcobias
Xbank  a      b      band0  band1  band2  band3  0      capbank

* bias block and both buffer copies, the second loaded as the output buffer
Iref   vdd    bref   20u
Xbias  bref   icp    icml1  icml2  vdd    0      bias
XMcp   icp    icp    0      0      sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcml1  a      b      outp   outn   icml1  vcml   0      cmlbuf
Xcml2  a      b      obp    obn    icml2  vdd    0      cmlbuf
Cob1   obp    0      25f
Cob2   obn    0      25f

* divider and counter
Xpsc   outp   outn   mc     hold   pout   vpsc   0      prescaler
Xcnt   pout   s0     s1     mc     div    run    vpsc   0      counters
Xfc    pout   window {count} vfc 0 fcounter

* swallow count and window from the logic, through kit buffers
Vs0    s0src  0 {s0}
Vs1    s1src  0 {s1}
Xbs0   s0     s0src  vlog   0      sg13g2_buf_2
Xbs1   s1     s1src  vlog   0      sg13g2_buf_2

* counters released as in lock, prescaler not held; at S 0 the held
* counters of the Kvco count give the same prescaler cycles
Vrun   runsrc 0 {{vdd}}
Xbrun  run    runsrc vlog   0      sg13g2_buf_2
Vhold  holdsrc 0 0
Xbhold hold   holdsrc vlog  0      sg13g2_buf_2
Vwin   wsrc   0 PWL(0 0 {open:.6e} 0 {open_end:.6e} {{vdd}} {close:.6e} {{vdd}} {close_end:.6e} 0)
Xbw    window wsrc   vlog   0      sg13g2_buf_2

* div load: detector flip-flop clock, sampler NAND, buffer to the logic
* and the wire, as an estimate
Cdiv   div    0      {div_load}

* count loads, one logic input and its wire each
{loads}
* bias nodes at their settled start as in the vco bench, TSPC nodes held
* at zero, and a current pulse to start the tank
Ikick  a      b      pulse(0 {kick_amp:g} 50p 20p 20p {kick_width:g} 1)
{initial}
.options method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(a) v(b) v(window) v(pout) i(Vfc) {probes}
.endc
.end
""".format(name=name, includes=spice.includes(c), cells=oscillator._cells(c), bits=bits,
           core_ohm=oscillator.VCORE_SOURCE, tune_ohm=oscillator.VTUNE_SOURCE,
           tune_cap=oscillator.VTUNE_CAP, vtune=vtune, count=" ".join(COUNT),
           s0="{vdd}" if swallow & 1 else "0", s1="{vdd}" if swallow & 2 else "0",
           open=OPEN, open_end=OPEN + 100e-12, close=close, close_end=close + 100e-12,
           loads=loads, div_load=DIV_LOAD, initial=initial, step=step, stop=stop,
           kick_amp=oscillator.KICK[0], kick_width=oscillator.KICK[1],
           probes=" ".join("v(%s)" % bit for bit in COUNT))


# ----------------------------------------------------------------------------
# one case
# ----------------------------------------------------------------------------

def settled_start(c, vtune, carried, cpu):
    """Held bias nodes of band BAND at VTUNE from the vco bench's sweep, and
    what the next sweep carries.

    The sweep starts from what the case before carried, and from the
    operating point when that does not settle. In band 7 at tt the search
    from the low level's start to the high level still moved after 8 runs,
    as did a climb in steps of 0.1 V to vmid, while the operating point
    settled at vmid.
    """
    for attempt in ([carried] if carried else []) + [None]:
        try:
            reads, carried = oscillator.sweep(c, [BAND], vtune, c["dir"] / "start",
                                              carried=attempt, cpu=cpu)
            break
        except oscillator.MeasureError as error:
            print("# settled start at %.4f V from %s: %s"
                  % (vtune, "the case before" if attempt else "the operating point", error),
                  flush=True)
    else:
        raise oscillator.MeasureError("no settled start at %.4f V" % vtune)
    start = oscillator.held_nodes(carried["vbias"], vtune, reads[BAND]["offsets"],
                                  carried["levels"])
    print("# settled start at %.4f V after %d runs: %s" % (vtune, reads[BAND]["runs"], ", ".join(
        "%s %.4f V" % item for item in sorted(start.items()))), flush=True)
    return start, carried


def count_case(c, label, level, swallow, cpu, start):
    vtune = LEVELS[level] * c["vdd"]
    name = "count_" + label
    spice.run(deck(c, vtune, swallow, name, start), c["dir"], name, cpu=cpu)
    data = dict(zip(["time"] + COLUMNS, spice.wrdata(c["dir"] / (name + ".txt"), len(COLUMNS))))
    t = data["time"]

    # The expected count follows the prescaler's own 4 and 5 cycle pattern.
    # The mean ratio of the divider is off by up to 0.2 counts over a window
    # this short, and more while the divider runs its first cycle.
    start, stop = fcount.window_edges(t, data["window"], c["vdd"])
    differential = data["a"] - data["b"]
    freq, cycles = fcount.oscillator_cycles(t, differential, start, stop)
    expected, lengths = fcount.prescaler_count(
        divider.crossings(t, differential, 0.0),
        divider.crossings(t, data["pout"], 0.5 * c["vdd"]), start, stop, swallow)
    counted = fcount.read_count([data[bit][-1] for bit in COUNT], c["vdd"])

    # counter current with the window closed, from the read to the end
    idle = t >= t[-1] - IDLE
    idle_uw = -1e6 * c["vdd"] * (data["ifc"][idle].mean())
    print("# %s: vtune %.4f V, S %d, oscillator %.4f GHz, %.2f oscillator cycles, "
          "prescaler cycles of %s, expected %.2f, counted %d, closed-window power %.1f uW"
          % (label, vtune, swallow, freq / 1e9, cycles, " ".join("%.0f" % n for n in lengths),
             expected, counted, idle_uw), flush=True)
    return expected - counted, freq, idle_uw


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def main():
    c = spice.corner()
    c["dir"].mkdir(parents=True, exist_ok=True)
    begun = clock.process_time()
    cpu = []

    errors = {}
    idle = []
    carried = None
    for label, level, swallow in CASES:
        start, carried = settled_start(c, LEVELS[level] * c["vdd"], carried, cpu)
        errors[label], freq, idle_uw = count_case(c, label, level, swallow, cpu, start)
        spice.figure("f_%s_ghz" % label, freq / 1e9, 6)
        spice.figure("count_err_%s" % label, errors[label], 4)
        idle.append(idle_uw)

    spice.figure("count_err_max", max(abs(e) for e in errors.values()), 4)
    spice.figure("idle_uw", max(idle), 4)
    print("# ngspice CPU %.1f s, bench %.1f s" % (sum(cpu), clock.process_time() - begun))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, oscillator.MeasureError, ValueError) as error:
        print("# fcounter bench failed: %s" % error, flush=True)
        sys.exit(1)
