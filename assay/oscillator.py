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


def deck(corner, band, vtune, load="auto", kick=0.2, stop=14e-9, step=5e-12,
         data="tank.dat", reltol=None):
    """Deck text of the oscillator at BAND and VTUNE.

    The tank nodes start KICK volts either side of vcore. The deck writes
    time, v(a), v(b) and the core-rail current to DATA.
    """
    # A 0.2 V kick leaves the gate and bias nodes near their running DC
    # level. At 0.3 V or 0.05 V the frequency at 6 to 14 ns sat 7 to 9 MHz
    # off the value reached after 50 ns, because those nodes settle in
    # tens of ns.
    options = "method=trap" + (" reltol=%g" % reltol if reltol else "")
    if not 0 <= int(band) <= 15:
        raise ValueError("band %r outside 0 to 15" % band)
    bits = "".join("Vb%d bit%d 0 {%s}\nXbuf%d band%d bit%d vdd 0 sg13g2_buf_2\n"
                   % (k, k, "vdd" if (int(band) >> k) & 1 else "0", k, k, k)
                   for k in range(4))
    return (
        "* oscillator tank, band %d, vtune %.3f V\n" % (band, vtune)
        + spice.includes(corner)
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
        + "\n.ic v(a)={vcore+%g} v(b)={vcore-%g}\n" % (kick, kick)
        + ".options %s\n" % options
        + ".tran %g %g 0 %g\n" % (step, stop, step)
        + "\n.control\nrun\nwrdata %s v(a) v(b) i(Vcore)\n.endc\n.end\n" % data
    )


# =============================================================================
# runs
# =============================================================================

SETTLE = 6e-9               # measure after the kick has settled


def frequency(corner, band, vtune, folder, load="auto"):
    """Simulate the oscillator at one BAND and VTUNE and measure it.

    Returns f_hz, drain_peak_v, amplitude_v (differential, zero to peak),
    dc_v (mean of the tank nodes) and core_ma.
    """
    name = "tank_b%02d_v%03d" % (band, round(vtune * 1000))
    try:
        spice.run(deck(corner, band, vtune, load=load, data=name + ".dat"), folder, name=name)
    except spice.SimError:
        # ff at 105 C and 1.14 V stalls on the first steps after the kick at
        # the default reltol. Retry once at 1e-4, which runs 1.7 times longer.
        log = Path(folder) / (name + ".log")
        if not log.exists() or "timestep too small" not in log.read_text().lower():
            raise
        spice.run(deck(corner, band, vtune, load=load, data=name + ".dat", reltol=1e-4),
                  folder, name=name)
    t, va, vb, icore = spice.wrdata(Path(folder) / (name + ".dat"), 3)
    diff = va - vb
    return {
        "f_hz": frequency_of(t, diff, SETTLE),
        "drain_peak_v": max(peak(t, va, SETTLE), peak(t, vb, SETTLE)),
        "amplitude_v": amplitude(t, diff, SETTLE),
        "dc_v": 0.5 * (mean(t, va, SETTLE) + mean(t, vb, SETTLE)),
        "core_ma": -1e3 * mean(t, icore, SETTLE),
    }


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
