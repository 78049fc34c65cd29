# =============================================================================
# oscillator.py  tank deck and frequency measures of the oscillator
# =============================================================================

import os
import re
from pathlib import Path

import numpy as np

from assay import spice


class MeasureError(ValueError):
    pass


# =============================================================================
# waveform measures
# =============================================================================

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value differ in shape: %s, %s" % (t.shape, v.shape))
    if t.size < 2:
        raise MeasureError("trace has %d points" % t.size)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _window(t, v, start):
    t, v = _trace(t, v)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after %g s" % start)
    return t[keep], v[keep]


def rising_zeros(t, v, start=0.0):
    """Interpolated times at which V rises through zero after START."""
    t, v = _window(t, v, start)
    below = v < 0
    hits = np.nonzero(below[:-1] & ~below[1:])[0]
    v0, v1 = v[hits], v[hits + 1]
    return t[hits] - v0 / (v1 - v0) * (t[hits + 1] - t[hits])


def frequency_of(t, v, start=0.0, least=8):
    """Mean frequency of V from its rising zero crossings after START."""
    zeros = rising_zeros(t, v, start)
    if zeros.size < least:
        raise MeasureError("%d rising zero crossings after %g s, need %d"
                           % (zeros.size, start, least))
    return (zeros.size - 1) / (zeros[-1] - zeros[0])


def peak(t, v, start=0.0):
    """Largest value of V after START."""
    return float(np.max(_window(t, v, start)[1]))


def amplitude(t, v, start=0.0):
    """Half the peak-to-peak swing of V after START."""
    v = _window(t, v, start)[1]
    return 0.5 * float(np.max(v) - np.min(v))


def mean(t, v, start=0.0):
    """Time average of V after START."""
    t, v = _window(t, v, start)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def harmonics(t, v, freq, start=0.0, count=5):
    """Mean and complex amplitudes of harmonics 1 to COUNT of V at FREQ.

    They are taken over the whole periods after START, so that
    V = mean + sum of Re(c[k-1] exp(j 2 pi k FREQ t)).
    """
    t, v = _window(t, v, start)
    if not (np.isfinite(freq) and freq > 0):
        raise MeasureError("frequency must be positive")
    periods = int(np.floor((t[-1] - t[0]) * freq))
    if periods < 4:
        raise MeasureError("%d whole periods after %g s, need 4" % (periods, start))
    stop = t[0] + periods / freq
    keep = t <= stop
    t, v = np.append(t[keep], stop), np.append(v[keep], np.interp(stop, t, v))
    span = t[-1] - t[0]
    mean_v = float(np.trapezoid(v, t) / span)
    phasors = np.array([2 * np.trapezoid(v * np.exp(-2j * np.pi * k * freq * t), t) / span
                        for k in range(1, int(count) + 1)])
    return mean_v, phasors


def resonance(f, z):
    """Frequency where |Z| peaks, from a parabola through the top three points.

    F is a rising frequency sweep and Z the complex (or magnitude) response.
    A peak on either end of the sweep is no resonance and raises.
    """
    f, z = _trace(f, np.abs(np.asarray(z)))
    k = int(np.argmax(z))
    if k == 0 or k == z.size - 1:
        raise MeasureError("response peaks at the sweep's end, %g Hz" % f[k])
    y0, y1, y2 = np.log(z[k - 1:k + 2])
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return float(f[k] + shift * (f[k + 1] - f[k - 1]) / 2)


def coupling(t, va, vb, g1, g2, start=0.0):
    """Differential gate swing over differential drain swing after START.

    G1 is the gate of the device on node a, driven from node b.
    """
    drains = amplitude(t, np.asarray(va) - np.asarray(vb), start)
    if drains <= 0:
        raise MeasureError("drains do not swing")
    return amplitude(t, np.asarray(g2) - np.asarray(g1), start) / drains


def local_slopes(vtunes, f_hz):
    """Slopes of a tuning curve between successive points, in Hz/V.

    The points may come in any order and are sorted by VTUNES first.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if vtunes.ndim != 1 or f_hz.shape != vtunes.shape:
        raise MeasureError("tuning points differ in shape: %s, %s" % (vtunes.shape, f_hz.shape))
    if vtunes.size < 3:
        raise MeasureError("%d tuning points, need 3" % vtunes.size)
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(f_hz))):
        raise MeasureError("tuning points hold nan or inf")
    order = np.argsort(vtunes)
    vtunes, f_hz = vtunes[order], f_hz[order]
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError("tuning voltage repeats")
    return np.diff(f_hz) / np.diff(vtunes)


def kvco_ratio(curves):
    """Largest over smallest local Kvco, worst of the tuning CURVES.

    CURVES is a list of (vtunes, f_hz) pairs, one a band. A curve whose
    slope changes sign or reaches zero has no ratio and raises.
    """
    if not curves:
        raise MeasureError("no tuning curves")
    worst = 0.0
    for vtunes, f_hz in curves:
        slopes = local_slopes(vtunes, f_hz)
        if not (np.all(slopes > 0) or np.all(slopes < 0)):
            raise MeasureError("tuning curve is not monotonic: slopes %s MHz/V"
                               % ", ".join("%.0f" % (slope / 1e6) for slope in slopes))
        slopes = np.abs(slopes)
        worst = max(worst, float(slopes.max() / slopes.min()))
    return worst


def _adjacent(bands):
    """Pairs of adjacent bands, sorted by centre, each band checked."""
    bands = [tuple(float(f) for f in band) for band in bands]
    if len(bands) < 2:
        raise MeasureError("need two bands or more, got %d" % len(bands))
    for low, high in bands:
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise MeasureError("band (%g, %g) has no span" % (low, high))
    bands.sort(key=lambda band: band[0] + band[1])
    return list(zip(bands[:-1], bands[1:]))


def overlap_pct(bands):
    """Least overlap of adjacent bands, in percent of the narrower span.

    BANDS is a list of (f_low, f_high) pairs in any order. A gap between
    two bands gives a negative overlap.
    """
    return min(100.0 * (min(high1, high2) - max(low1, low2))
               / min(high1 - low1, high2 - low2)
               for (low1, high1), (low2, high2) in _adjacent(bands))


def overlap_hz(bands):
    """Least overlap of adjacent bands in Hz; a gap is negative.

    BANDS is a list of (f_low, f_high) pairs in any order.
    """
    return min(min(high1, high2) - max(low1, low2)
               for (low1, high1), (low2, high2) in _adjacent(bands))


# =============================================================================
# tank deck
# =============================================================================

VTUNE_SOURCE = 13.4e3       # filter output resistance (R3)
VTUNE_CAP = 1.6e-12         # filter output capacitance (C3)
VCORE_SOURCE = 0.5          # bench core-rail source resistance
CML_INPUT = 30e-15          # estimated cmlbuf input, per side and copy
CML_OUTPUT = 10e-15         # estimated next-stage input on each cmlbuf output
BIAS_CURRENT = 20e-6


def has_body(netlist, cell):
    """True when the subcircuit CELL in the NETLIST text holds any element."""
    pattern = r"^\s*\.subckt\s+%s\b.*?$(.*?)^\s*\.ends\b" % re.escape(cell)
    hit = re.search(pattern, netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not hit:
        return False
    lines = [line.strip() for line in hit.group(1).splitlines()]
    return any(line and line[0] not in "*+$;" for line in lines)


def _cells(corner):
    """Standard-cell include, when the netlist does not carry the kit buffer."""
    netlist = Path(corner["netlist"]).read_text()
    if re.search(r"^\s*\.subckt\s+sg13g2_buf_2\b", netlist, re.IGNORECASE | re.MULTILINE):
        return ""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return ".include %s\n" % (pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def _load(corner, load):
    """Deck lines that load the tank with two cmlbuf inputs."""
    netlist = Path(corner["netlist"]).read_text()
    if load == "auto":
        load = "cmlbuf" if has_body(netlist, "cmlbuf") else CML_INPUT
    if load != "cmlbuf":
        value = float(load)
        return ("* estimated cmlbuf inputs, two copies\n"
                "Cl1a a 0 %.4g\nCl1b b 0 %.4g\nCl2a a 0 %.4g\nCl2b b 0 %.4g\n"
                % (value, value, value, value))
    lines = ["* two cmlbuf copies and their bias"]
    if has_body(netlist, "bias"):
        lines += ["Iref vdd ibias %g" % BIAS_CURRENT,
                  "Xbias ibias icp icml1 icml2 vdd 0 bias",
                  "XMcp icp icp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u"]
    else:
        lines += ["Icml1 vdd icml1 %g" % BIAS_CURRENT,
                  "Icml2 vdd icml2 %g" % BIAS_CURRENT]
    lines += ["Xbuf1 a b p1 n1 icml1 vdd 0 cmlbuf",
              "Xbuf2 a b p2 n2 icml2 vdd 0 cmlbuf"]
    lines += ["C%s %s 0 %g" % (node, node, CML_OUTPUT) for node in ("p1", "n1", "p2", "n2")]
    return "\n".join(lines) + "\n"


def tank(corner, band, vtune, load="auto"):
    """Deck lines of the oscillator at BAND and VTUNE with its loads."""
    if not 0 <= int(band) <= 15:
        raise ValueError("band %r outside 0 to 15" % band)
    # Xbit, not Xbuf, because the cmlbuf loads are Xbuf1 and Xbuf2
    bits = "".join("Vb%d bit%d 0 {%s}\nXbit%d band%d bit%d vdd 0 sg13g2_buf_2\n"
                   % (k, k, "vdd" if (int(band) >> k) & 1 else "0", k, k, k)
                   for k in range(4))
    return (
        spice.includes(corner)
        + _cells(corner)
        + "\n* supplies\n"
        + "Vdd vdd 0 {vdd}\n"
        + "Vcore rail 0 {vcore}\n"
        + "Rcore rail vcore %g\n" % VCORE_SOURCE
        + "\n* tuning voltage through the filter output\n"
        + "Vtune tune 0 %.6g\n" % vtune
        + "Rtune tune vtune %g\n" % VTUNE_SOURCE
        + "Ctune vtune 0 %g\n" % VTUNE_CAP
        + "\n* band bits through kit buffers\n"
        + bits
        + "\n* oscillator\n"
        + "Xcoil a b vcore coil\n"
        + "Xcore a b vtune vcore vbias 0 vcocore\n"
        + "Xvbias vbias vcore vdd 0 vcobias\n"
        + "Xbank a b band0 band1 band2 band3 0 capbank\n"
        + "\n" + _load(corner, load)
    )


KICK = (4e-3, 200e-12)      # differential current pulse that starts the tank
SLICES = (("slice1", "xcore.c1a", "xcore.c1b", "xcore.tap1"),
          ("slice2", "xcore.c2a", "xcore.c2b", "xcore.tap2"),
          ("slice3", "xcore.c3a", "xcore.c3b", "xcore.tap3"),
          ("slice4", "xcore.c4a", "xcore.c4b", "vcore"))
CHANNELS = tuple(node for _, side_a, side_b, _ in SLICES for node in (side_a, side_b))
TAPS = ("xcore.tap1", "xcore.tap2", "xcore.tap3")
PROBED = (("v(a)", "v(b)", "i(Vcore)", "v(xcore.g1)", "v(xcore.g2)", "v(xcore.nvar)",
           "v(vbias)", "v(vtune)", "v(vcore)")
          + tuple("v(%s)" % node for node in CHANNELS + TAPS))


def deck(corner, band, vtune, load="auto", stop=12e-9, step=5e-12, data="tank.dat",
         held=None, reltol=None):
    """Transient deck of the oscillator at BAND and VTUNE.

    The run starts from the operating point, with the nodes in HELD (a
    dict of node and volts) set as initial conditions, and a current pulse
    between the tank nodes starts the oscillation. The deck writes time and
    the vectors of PROBED to DATA.
    """
    options = "method=trap" + (" reltol=%g" % reltol if reltol else "")
    ics = "".join(".ic v(%s)=%.9g\n" % item for item in sorted((held or {}).items()))
    return (
        "* oscillator tank, band %d, vtune %.3f V\n" % (band, vtune)
        + tank(corner, band, vtune, load)
        + "\n* start\n"
        + "Ikick a b pulse(0 %g 50p 20p 20p %g 1)\n" % KICK
        + ics
        + ".options %s\n" % options
        + ".tran %g %g 0 %g\n" % (step, stop, step)
        + "\n.control\nrun\nwrdata %s %s\n.endc\n.end\n" % (data, " ".join(PROBED))
    )


AC_SPAN = (2e9, 10e9)       # both resonances of every band
AC_POINTS = 1601


def ac_deck(corner, band, vtune, load="auto", data="tank_ac.dat"):
    """AC deck of the tank with the pair biased at its operating point.

    One unit current is driven into node a alone. By the tank's symmetry
    v(a) + v(b) is then the common-mode response and v(a) - v(b) the
    differential one. The deck writes frequency and the real and imaginary
    parts of v(a) and v(b) to DATA.
    """
    return (
        "* oscillator tank AC, band %d, vtune %.3f V\n" % (band, vtune)
        + tank(corner, band, vtune, load)
        + "\n* test current\n"
        + "Itest 0 a dc 0 ac 1\n"
        + ".ac lin %d %g %g\n" % (AC_POINTS, AC_SPAN[0], AC_SPAN[1])
        + "\n.control\nrun\nwrdata %s real(v(a)) imag(v(a)) real(v(b)) imag(v(b))\n"
          ".endc\n.end\n" % data
    )


# =============================================================================
# runs
# =============================================================================

PROBE = (2e-9, 4e-9)        # window of the first run's bias means
MEASURE = (5e-9, 9e-9)      # window of the second run's measures


STALL_SHIFT = 2e-3          # move of the held channel nodes after a stall


def _stalled(folder, name):
    log = Path(folder) / (name + ".log")
    return log.exists() and "timestep too small" in log.read_text().lower()


def shifted(held, shift):
    """HELD with every slice channel node moved by SHIFT."""
    return {node: level + (shift if node in CHANNELS else 0.0)
            for node, level in held.items()}


def _simulate(corner, band, vtune, folder, name, load, stop, held=None, cpu=None):
    """One transient of the tank, as a dict of its probed vectors.

    The dict's "shift" is how far the held channel nodes were moved to get
    past a stall, zero when the first try ran.
    """
    make = lambda start, reltol=None: deck(corner, band, vtune, load=load, stop=stop,
                                           data=name + ".dat", held=start, reltol=reltol)

    # A run with held slice channels can stall in the first steps after the
    # kick, in the channel charge of the PSP model. Moving the held channels
    # by 2 mV either way got past every stall seen, and costs one run.
    shifts = [0.0]
    if held and any(node in held for node in CHANNELS):
        shifts += [STALL_SHIFT, -STALL_SHIFT]
    for shift in shifts:
        start = shifted(held, shift) if shift else held
        try:
            spice.run(make(start), folder, name=name, cpu=cpu)
            break
        except spice.SimError:
            if not _stalled(folder, name):
                raise
    else:
        # ff at 105 C and 1.14 V stalls on the first steps after the kick at
        # the default reltol. Retry once at 1e-4, which runs 1.7 times longer.
        shift = 0.0
        spice.run(make(held, 1e-4), folder, name=name, cpu=cpu)
    columns = spice.wrdata(Path(folder) / (name + ".dat"), len(PROBED))

    # ngspice can write the stop time twice; keep the later sample
    keep = np.append(np.diff(columns[0]) != 0, True)
    run = dict(zip(("time",) + PROBED, (column[keep] for column in columns)))
    run["shift"] = shift
    return run


def levels_of(run):
    """DC levels of the slice channel nodes and ladder taps, from a RUN that
    started at the operating point."""
    missing = ["v(%s)" % node for node in CHANNELS + TAPS if "v(%s)" % node not in run]
    if missing:
        raise MeasureError("run lacks %s" % ", ".join(missing))
    levels = {node: float(run["v(%s)" % node][0]) for node in CHANNELS + TAPS}
    if not all(np.isfinite(list(levels.values()))):
        raise MeasureError("channel levels hold nan or inf")
    return levels



def settled_start(run, vtune, window=PROBE):
    """Initial conditions that leave the bias nodes at their DC levels.

    RUN is a first run from the operating point. Once the tank swings, the
    gates and the varactor node rectify and their means drop below the DC
    bias. That charge then flows through the gate resistors from the 1 us
    bias filter, and through the filter output from the tuning node, which
    takes microseconds to settle. The gates start instead above their DC
    level by what they dropped. The tuning node's drop in the first run
    understates what the varactor takes and the common node's overstates
    it, so the tuning and varactor nodes start above vtune by the mean of
    the two, which left the common node within about 3 mV of vtune at tt.
    """
    missing = [name for name in ("time",) + PROBED if name not in run]
    if missing:
        raise MeasureError("first run lacks %s" % ", ".join(missing))
    t = run["time"]
    vbias = float(run["v(vbias)"][0])
    keep = t <= window[1]
    if t[-1] < window[1] - 1e-12:
        raise MeasureError("first run ends at %g s, before %g s" % (t[-1], window[1]))
    gate = 0.5 * (mean(t[keep], run["v(xcore.g1)"][keep], window[0])
                  + mean(t[keep], run["v(xcore.g2)"][keep], window[0]))
    tuning = mean(t[keep], run["v(vtune)"][keep], window[0])
    common = mean(t[keep], run["v(xcore.nvar)"][keep], window[0])
    held_gate = 2 * vbias - gate
    held_tune = vtune + 0.5 * ((vtune - tuning) + (vtune - common))
    held = {"vbias": vbias, "xcore.g1": held_gate, "xcore.g2": held_gate,
            "xcore.nvar": held_tune, "vtune": held_tune}

    # slice channels start above their tap by what they dropped, taps at level
    levels = levels_of(run)
    for _, side_a, side_b, _ in SLICES:
        channel = 0.5 * (run["v(%s)" % side_a] + run["v(%s)" % side_b])
        drop = 0.5 * (levels[side_a] + levels[side_b]) - mean(t[keep], channel[keep], window[0])
        held[side_a] = levels[side_a] + drop
        held[side_b] = levels[side_b] + drop
    held.update({node: levels[node] for node in TAPS})
    return held


def frequency(corner, band, vtune, folder, load="auto"):
    """Simulate the oscillator at one BAND and VTUNE and measure it.

    A short first run finds how far the bias nodes fall once the tank
    swings, and the second starts them that far above their DC levels, so
    its measures are those of the settled bias. Returns f_hz, drift_hz
    (frequency in the second half of the window less the first),
    drain_peak_v, amplitude_v (differential, zero to peak), coupling (gate
    swing over drain swing), dc_v (mean of the tank nodes), bias_error_v
    (larger distance of the gates' common mean or the varactor node from
    its DC level) and core_ma. The two gates' means swing against each
    other by a few mV over about 12 ns, which leaves the frequency alone,
    so their common mean is the one judged.
    """
    name = "tank_b%02d_v%03d" % (band, round(vtune * 1000))
    first = _simulate(corner, band, vtune, folder, name + "_probe", load, PROBE[1])
    held = settled_start(first, vtune)
    run = _simulate(corner, band, vtune, folder, name, load, MEASURE[1], held)
    result = read(run, vtune, held["vbias"], MEASURE, levels_of(first))
    result["data"] = Path(folder) / (name + ".dat")
    return result


def read(run, vtune, vbias, window, levels=None):
    """Frequency, swing and bias measures of one RUN over WINDOW.

    With LEVELS (channel nodes' DC levels) given, each slice's channel mean
    is judged against its level in bias_error_v as well.
    """
    t, va, vb = run["time"], run["v(a)"], run["v(b)"]
    start = window[0]
    keep = t <= window[1] + 1e-15
    middle = 0.5 * (window[0] + window[1])
    diff = va - vb
    early = frequency_of(t[t <= middle], diff[t <= middle], start, least=4)
    late = frequency_of(t[keep], diff[keep], middle, least=4)
    gate = 0.5 * (run["v(xcore.g1)"] + run["v(xcore.g2)"])
    errors = [mean(t[keep], gate[keep], start) - vbias,
              mean(t[keep], run["v(xcore.nvar)"][keep], start) - vtune]
    for _, side_a, side_b, _ in SLICES if levels else ():
        errors.append(0.5 * (mean(t[keep], run["v(%s)" % side_a][keep], start)
                             + mean(t[keep], run["v(%s)" % side_b][keep], start))
                      - 0.5 * (levels[side_a] + levels[side_b]))
    return {
        "f_hz": frequency_of(t[keep], diff[keep], start),
        "drift_hz": late - early,
        "drain_peak_v": max(peak(t[keep], va[keep], start), peak(t[keep], vb[keep], start)),
        "gate_peak_v": max(peak(t[keep], run["v(xcore.g1)"][keep], start),
                           peak(t[keep], run["v(xcore.g2)"][keep], start)),
        "amplitude_v": amplitude(t[keep], diff[keep], start),
        "coupling": coupling(t[keep], va[keep], vb[keep], run["v(xcore.g1)"][keep],
                             run["v(xcore.g2)"][keep], start),
        "dc_v": 0.5 * (mean(t[keep], va[keep], start) + mean(t[keep], vb[keep], start)),
        "bias_error_v": max(errors, key=abs),
        "core_ma": -1e3 * mean(t[keep], run["i(Vcore)"][keep], start),
    }


# =============================================================================
# chained runs
# =============================================================================

FIT_START = 1e-9            # earliest start of the offset fit
READ_START = 1.5e-9         # earliest start of the measures
READ_LENGTH = 3e-9          # window of the measures
SETTLE_SHARE = 0.01         # swing within 1 % of its last cycle
SETTLE_LATE = 0.3e-9        # later settling that a run's window still covers
# A start error of the slice channels decays through their own feed (0.7
# to 2.5 ns, slice 1 fastest) before the read window, which sees a tenth to
# a third of it, so their tolerances are wider than the estimates' scatter.
TOLERANCE = {"gate": 0.2e-3, "common": 1.5e-3, "tune": 0.5e-3,
             "slice1": 3e-3, "slice2": 3e-3, "slice3": 2e-3, "slice4": 1.5e-3}
CHAIN_RUNS = 8
FIRST_RUNS = 12             # runs of a point started from the operating point
STEP_LIMIT = 6              # largest Broyden step, in plain steps
FORGOTTEN = 2               # feed rate times fit start of a node that forgets its start
# 5k against each slice's coupling and mean slice capacitance, the least
# feed rate a channel can have, for channels that move too little to fit
FEED_RATE = {"slice1": 0.8e9, "slice2": 1.0e9, "slice3": 2.2e9, "slice4": 0.4e9}
CHANNEL_ERROR = 1.5e-3      # channel mean off its level in the read window, under 0.25 MHz


def period_means(t, v, edges):
    """Mean of V over each period between successive EDGES."""
    t, v = _trace(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("edges outside the trace")
    at = np.interp(edges, t, running_integral(t, v))
    return np.diff(at) / np.diff(edges)


def running_integral(t, v):
    """Integral of V from the first sample to each sample, trapezoidal."""
    t, v = _trace(t, v)
    return np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])


def _slope_fit(columns, y, slopes):
    """Least-squares slopes of Y on COLUMNS, or the SLOPES given."""
    if slopes is not None:
        return np.asarray(slopes, dtype=float)
    return np.linalg.lstsq(np.vstack(columns).T, y, rcond=None)[0]


def fed_node(t, node, source, level, edges, slope=None):
    """Where NODE would sit with no charge from SOURCE, and its charge slope.

    NODE is fed from SOURCE through a resistor alone, so once the tank
    swings its period means follow  level + b + k * integral(source - node) dt.
    Returns b, k and how far the fed charge moved the node over the fit.
    With SLOPE given, k is taken as known, which avoids a fit with no
    spread in the integral when the node hardly moves.
    """
    t, node = _trace(t, node)
    source = np.asarray(source, dtype=float)
    if source.shape != t.shape or not np.all(np.isfinite(source)):
        raise MeasureError("source trace does not match its node")
    x = np.interp(0.5 * (edges[1:] + edges[:-1]), t, running_integral(t, source - node))
    y = period_means(t, node, edges) - level
    if slope is None and not np.ptp(x) > 0:
        slope = 0.0
    if slope is None:
        slope, offset = np.polyfit(x, y, 1)
    else:
        offset = np.mean(y - slope * x)
    return float(offset), float(slope), float(abs(slope) * np.ptp(x))


def settle_time(t, v, share=SETTLE_SHARE):
    """Rising crossing of V after which every cycle's swing stays within SHARE of the last."""
    zeros = rising_zeros(t, v)
    if zeros.size < 4:
        raise MeasureError("%d rising zero crossings, need 4" % zeros.size)
    t, v = _trace(t, v)
    swings = []
    for first, last in zip(zeros[:-1], zeros[1:]):
        cycle = v[(t >= first) & (t <= last)]
        swings.append(0.5 * (cycle.max() - cycle.min()) if cycle.size else 0.0)
    swings = np.array(swings)
    away = np.nonzero(np.abs(swings - swings[-1]) > share * swings[-1])[0]
    return float(zeros[away[-1] + 1] if away.size else zeros[0])


def chain_window(settle):
    """Offset fit start and measure window of a chained run whose swing settles at SETTLE."""
    first = max(READ_START, settle + READ_START - FIT_START)
    return max(FIT_START, settle), (first, first + READ_LENGTH)


def build_up(t, offset, fed, start, drop, rate, fit_start):
    """Start offset of a fed node that puts it at its level by FIT_START.

    OFFSET is the node less its level, FED the integral of its source less
    the node, START its start offset in this run, DROP its settled drop
    and RATE its charge slope. The drop grows over the swing's build-up
    while charge already flows back through the feed, so a node started
    at DROP ends below its level. The start that leaves none is
    DROP + RATE * integral of (DROP - drop(s)) exp(RATE s) ds to FIT_START.
    """
    early = t <= fit_start
    drops = start - offset[early] + rate * fed[early]
    weight = np.exp(rate * (t[early] - fit_start))
    return float(drop + rate * np.exp(rate * fit_start)
                 * np.trapezoid((drop - drops) * weight, t[early]))


def start_offsets(run, vtune, vbias, start, levels, slopes=None, fit_start=FIT_START):
    """Start offsets of the bias nodes that leave them settled, from one RUN.

    RUN started with the gates START["gate"] above VBIAS, the varactor's
    common node START["common"] and the tuning node START["tune"] above
    VTUNE, and each slice's channel nodes START["slice1"] and so on above
    their LEVELS. Once the tank swings, the gates, the channel nodes and
    the common node rectify and their charge must come back through their
    feed resistors. Each is started where its period means would sit if
    none had flowed, raised by what flows back while the swing builds up,
    and the common node and the tuning node are moved apart by what
    passes between them meanwhile, so every node sits at its level by
    FIT_START (the swing's settling). Returns the offsets and the slopes
    of the fits, which SLOPES (from an earlier run) replace where this
    run's nodes moved too little to fit them.
    """
    missing = [name for name in ("time",) + PROBED if name not in run]
    if missing:
        raise MeasureError("run lacks %s" % ", ".join(missing))
    t = run["time"]
    edges = rising_zeros(t, run["v(a)"] - run["v(b)"], fit_start)
    if edges.size < 5:
        raise MeasureError("%d rising zero crossings after %g s, need 5"
                           % (edges.size, fit_start))
    slopes = dict(slopes or {})
    found = {}

    # gates, slice channels and common node, fed through their resistors
    fed = [("gate", 0.5 * (run["v(xcore.g1)"] + run["v(xcore.g2)"]), run["v(vbias)"], vbias),
           ("common", run["v(xcore.nvar)"], run["v(vtune)"], vtune)]
    for key, side_a, side_b, tap in SLICES:
        if side_a not in levels or side_b not in levels:
            raise MeasureError("no level for the channels of %s" % key)
        fed.append((key, 0.5 * (run["v(%s)" % side_a] + run["v(%s)" % side_b]),
                    run["v(%s)" % tap], 0.5 * (levels[side_a] + levels[side_b])))
    for key, node, source, level in fed:
        fit = fed_node(t, node, source, level, edges)
        if fit[1] <= 0 or (key in slopes and fit[2] < 3 * TOLERANCE[key]):
            # A node that hardly moves can fit a negative slope, which no
            # resistor feed gives. Take the earlier slope, or none.
            known = slopes.get(key, 0.0)
            fit = fed_node(t, node, source, level, edges, known if known > 0 else 0.0)
        found[key] = start[key] - fit[0]
        slopes[key] = fit[1]
        if key == "common":
            continue
        if max(fit[1], FEED_RATE.get(key, 0.0)) * fit_start > FORGOTTEN:
            # Slice 3's channels settle through their feed in about 0.45 ns,
            # so their start is forgotten before the fit, and the build-up
            # term would only scale the fit's noise by exp(rate * fit_start).
            # What is left of their error in the read window is their own
            # settled level, and bias_error_v reports it.
            found[key] = start[key]
        else:
            found[key] = build_up(t, node - level, running_integral(t, source - node),
                                  start[key], found[key], fit[1], fit_start)

    # tuning node, drained into the common node and fed from its source
    into_common = running_integral(t, run["v(vtune)"] - run["v(xcore.nvar)"])
    from_source = running_integral(t, vtune - run["v(vtune)"])
    middle = 0.5 * (edges[1:] + edges[:-1])
    columns = [-np.interp(middle, t, into_common), np.interp(middle, t, from_source)]
    moved = period_means(t, run["v(vtune)"], edges) - vtune - start["tune"]
    spread = np.ptp(columns[0]) * abs(slopes.get("tune", (0.0, 0.0))[0])
    fit = _slope_fit(columns, moved, slopes.get("tune") if spread < TOLERANCE["tune"] else None)
    slopes["tune"] = (float(fit[0]), float(fit[1]))

    # Flow between the two while the swing builds up, had they started
    # settled: x' = q(t) - (a + k) x from 0 to the fit's start, with q the
    # common node's drop so far and x its charge from the tuning node.
    drain, feed = slopes["tune"][0], slopes["common"]
    rate = drain + feed
    drop = found["common"]
    early = t <= fit_start
    building = (start["common"] - (run["v(xcore.nvar)"][early] - vtune)
                + feed * into_common[early])
    weight = np.exp(-rate * (fit_start - t[early]))
    flowing = (float(np.trapezoid(weight * building, t[early]))
               - drop * (1 - np.exp(-rate * fit_start)) / rate) * np.exp(rate * fit_start)
    found["common"] = float(drop - feed * flowing)
    found["tune"] = float(drain * flowing)
    return found, slopes


def channel_errors(run, levels, window):
    """Mean of each slice's channel nodes less their level over WINDOW, by slice."""
    t = run["time"]
    keep = t <= window[1] + 1e-15
    errors = {}
    for key, side_a, side_b, _ in SLICES:
        channel = 0.5 * (run["v(%s)" % side_a] + run["v(%s)" % side_b])
        errors[key] = (mean(t[keep], channel[keep], window[0])
                       - 0.5 * (levels[side_a] + levels[side_b]))
    return errors


def held_nodes(vbias, vtune, offsets, levels):
    """Initial conditions of the bias nodes for start OFFSETS.

    LEVELS holds the DC level of every slice channel node and ladder tap.
    The taps start at their levels.
    """
    missing = [node for node in CHANNELS + TAPS if node not in levels]
    if missing:
        raise MeasureError("no level for %s" % ", ".join(missing))
    gate = vbias + offsets["gate"]
    held = {"vbias": vbias, "xcore.g1": gate, "xcore.g2": gate,
            "xcore.nvar": vtune + offsets["common"], "vtune": vtune + offsets["tune"]}
    for key, side_a, side_b, _ in SLICES:
        held[side_a] = levels[side_a] + offsets[key]
        held[side_b] = levels[side_b] + offsets[key]
    held.update({node: levels[node] for node in TAPS})
    return held


def _vector(offsets, keys):
    return np.array([offsets[key] / TOLERANCE[key] for key in keys])


def _matrix(jacobian, keys):
    if jacobian.get("keys") == keys:
        return np.array(jacobian["matrix"], dtype=float)
    return -np.eye(len(keys))


def next_start(tried, jacobian):
    """Next start offsets from the (start, found) pairs tried so far.

    The offsets are solved together for found = start by Broyden's method,
    in units of TOLERANCE. The estimates are coupled (the common node's
    estimate moves with the tuning node's start, at the top of the window
    with a gain near -1.3 against its own), and a secant on each offset
    alone cycled between starts. JACOBIAN (a dict, empty at first) holds
    the estimate of d(found - start)/d(start), which starts as -1 (found
    independent of start, the plain step) and takes a rank-one update from
    the last two tries when they are more than three tolerances apart.
    """
    start, found = tried[-1]
    keys = sorted(found)
    if len(tried) >= 2:
        before, found_before = tried[-2]
        moved = _vector(start, keys) - _vector(before, keys)
        change = ((_vector(found, keys) - _vector(start, keys))
                  - (_vector(found_before, keys) - _vector(before, keys)))
        if np.linalg.norm(moved) > 3:
            matrix = _matrix(jacobian, keys)
            matrix += np.outer(change - matrix @ moved, moved) / (moved @ moved)
            jacobian.update(keys=keys, matrix=matrix)
    return settled(start, found, jacobian)


def settled(start, found, jacobian):
    """Offsets where the estimate would meet its start, for the JACOBIAN known.

    The step is held to STEP_LIMIT plain steps, because a rank-one update
    from two noisy tries can put a gain near 1 into the estimate.
    """
    keys = sorted(found)
    here = _vector(start, keys)
    residual = _vector(found, keys) - here
    try:
        step = -np.linalg.solve(_matrix(jacobian, keys), residual)
    except np.linalg.LinAlgError:
        step = residual
    if not np.all(np.isfinite(step)):
        step = residual
    limit = STEP_LIMIT * np.linalg.norm(residual)
    if np.linalg.norm(step) > limit:
        step *= limit / np.linalg.norm(step)
    return {key: float(value) * TOLERANCE[key] for key, value in zip(keys, here + step)}


def sweep(corner, bands, vtune, folder, load="auto", carried=None, cpu=None):
    """Settled reads of BANDS at one VTUNE, each started from the points before.

    A point's run starts the bias nodes where the last run of the point
    before it puts their settled offsets, or at CARRIED (what an earlier
    sweep returned) for the first. The run is repeated from its own estimate
    until that moves by less than TOLERANCE, so every read comes from a run
    whose start agrees with its own settled offsets. The settled offsets
    take the estimate's dependence on its start into account, as measured
    by the Broyden steps of this sweep and those carried. Extrapolating over two points
    instead only doubled the estimates' scatter. With nothing carried the
    first run starts from the operating point, which gives the channel
    levels. The slice channels' estimates scatter by a few mV where they
    sit on their C-V edge, and their start decays through their feed
    before the read, so a slice also counts as settled when its channel
    mean over the read window is within CHANNEL_ERROR of its level. Returns the reads by band, each with its runs and offsets, and
    what the next sweep carries (vbias, levels, slopes, offsets, settle,
    jacobian).
    """
    carried = dict(carried or {})
    vbias = carried.get("vbias")
    levels = carried.get("levels")
    slopes = carried.get("slopes")
    guess = carried.get("offsets")
    settle = carried.get("settle", FIT_START)
    if guess is not None and levels is None:
        raise MeasureError("carried offsets without channel levels")
    jacobian = dict(carried.get("jacobian") or {})
    results = {}
    for band in bands:
        tried, found = [], None
        limit = CHAIN_RUNS if guess is not None else FIRST_RUNS
        for count in range(1, limit + 1):
            name = "tank_b%02d_v%03d_%d" % (band, round(vtune * 1000), count)
            held = None if guess is None else held_nodes(vbias, vtune, guess, levels)
            fit_start, window = chain_window(settle)
            run = _simulate(corner, band, vtune, folder, name, load, window[1], held, cpu)
            if vbias is None:
                vbias = float(run["v(vbias)"][0])
            if levels is None:
                levels = levels_of(run)
            start = dict(guess or {key: 0.0 for key in TOLERANCE})
            for key, _, _, _ in SLICES:
                start[key] += run.get("shift", 0.0)
            swung = settle_time(run["time"], run["v(a)"] - run["v(b)"])
            if swung > fit_start + SETTLE_LATE:
                # swing settled later than planned: run again with the later window
                settle = swung
                continue
            found, slopes = start_offsets(run, vtune, vbias, start, levels, slopes,
                                          max(fit_start, swung))
            settle = swung
            # settled channels keep their start, so their scatter stays out of the step
            for key, error in channel_errors(run, levels, window).items():
                if abs(error) <= CHANNEL_ERROR:
                    found[key] = start[key]
            if guess is not None and all(abs(found[key] - start[key]) <= TOLERANCE[key]
                                         for key in TOLERANCE):
                break
            tried.append((start, found))
            guess = next_start(tried, jacobian)
        else:
            if found is None:
                raise MeasureError("band %d at %.3f V: swing still settling at %g s after %d runs"
                                   % (band, vtune, settle, limit))
            raise MeasureError("band %d at %.3f V: bias offsets still moving after %d runs (%s)"
                               % (band, vtune, limit, ", ".join(
                                   "%s %+.2f mV" % (key, 1e3 * (found[key] - start[key]))
                                   for key in sorted(TOLERANCE))))
        result = read(run, vtune, vbias, window, levels)
        result.update(runs=count, offsets=found, window=window,
                      data=Path(folder) / (name + ".dat"))
        results[band] = result
        guess = settled(start, found, jacobian)
    return results, {"vbias": vbias, "levels": levels, "slopes": slopes, "offsets": guess,
                     "settle": settle, "jacobian": jacobian}


def resonances(corner, band, vtune, folder, load="auto", cpu=None):
    """Common-mode and differential resonances of the tank with the pair biased.

    Returns cm_hz and dm_hz from an AC run at the operating point.
    """
    name = "ac_b%02d_v%03d" % (band, round(vtune * 1000))
    spice.run(ac_deck(corner, band, vtune, load=load, data=name + ".dat"), folder, name=name,
              cpu=cpu)
    f, a_real, a_imag, b_real, b_imag = spice.wrdata(Path(folder) / (name + ".dat"), 4)
    va = a_real + 1j * a_imag
    vb = b_real + 1j * b_imag
    return {"cm_hz": resonance(f, va + vb), "dm_hz": resonance(f, va - vb)}


def tuning(corner, band, vtunes, folder, load="auto"):
    """Tuning curve of one BAND: measured points and a quadratic fit.

    Returns vtune, f_hz (arrays), fit (numpy polynomial coefficients of
    f_hz against vtune, highest power first) and kvco_hz_per_v (slope of
    the end points).
    """
    vtunes = np.asarray(sorted(float(v) for v in vtunes))
    if vtunes.size < 2:
        raise ValueError("need two tuning voltages or more")
    f_hz = np.array([frequency(corner, band, v, folder, load)["f_hz"] for v in vtunes])
    order = min(2, vtunes.size - 1)
    return {
        "vtune": vtunes,
        "f_hz": f_hz,
        "fit": np.polyfit(vtunes, f_hz, order),
        "kvco_hz_per_v": (f_hz[-1] - f_hz[0]) / (vtunes[-1] - vtunes[0]),
    }
