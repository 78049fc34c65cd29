# =============================================================================
# vco_noise.py  oscillator phase noise and 1/f3 corner
# =============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import isf, oscillator, spice

BANDS = (0, 15)
VTUNE = 0.575               # middle of the 0.35 to 0.80 V window
OFFSETS = np.logspace(3, 7, 17)
OFFSET = 1e6                # phase noise figure

# kicks
KICKS_PER_NODE = 22
LINEARITY = [("a", 0.0, 2.0), ("a", 0.5, 2.0), ("b", 5.5 / 22, 2.0), ("b", 16.5 / 22, 2.0)]
CYCLES_APART = 4            # a shift settles within two cycles
KICK_CHARGE = 10e-15        # under 1 % of the tank's charge swing
KICK_WIDTH = 6e-12
STEPS_PER_CYCLE = 100

# runs
SETTLE = 6e-9               # frequency window start
FIRST_KICK = 6e-9
CYCLE_STOP = 11e-9
STEP = 2.5e-12
GATE_PUSH = 0.055e-6        # into vbias, about 10 mV through its 182k source
TUNE_PUSH = 0.01
BIAS_POINTS = 24
SWEEP = "dec 4 1e3 1e10"

ESTIMATE = "# estimate from simulated ISF and .noise at the cycle's bias points (schematic)"


# =============================================================================
# oscillator nodes
# =============================================================================

def core_nodes(netlist):
    """Gate nodes of the cross-coupled pair and varactor control nodes.

    Read from the vcocore cell: the pair are its NMOS devices with a drain
    on a tank port and the source on vss, the varactors those with
    rfmode=1. Only nodes inside the cell are returned, since a gate on a
    tank port has no bias path of its own.
    """
    hit = re.search(r"^\s*\.subckt\s+vcocore\s+(.*?)$(.*?)^\s*\.ends", netlist,
                    re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not hit:
        raise spice.SimError("no vcocore subcircuit in the netlist")
    ports = hit.group(1).lower().split()
    if len(ports) < 6:
        raise spice.SimError("vcocore has ports %s, expected a b vtune vcore vbias vss" % ports)
    tank, vss = ports[:2], ports[5]
    pair, varactors, gates, controls = [], [], [], []
    for line in hit.group(2).lower().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x") or "nmos" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if "rfmode=1" in words:
            varactors.append(words[0])
            controls += [node for node in (drain, gate) if node not in ports and node not in controls]
        elif drain in tank and source == vss:
            pair.append(words[0])
            if gate not in ports:
                gates.append(gate)
    if len(pair) != 2:
        raise spice.SimError("vcocore: found pair devices %s, expected two" % pair)
    return {"pair": pair, "varactors": varactors, "gates": gates, "controls": controls}


def source_of(device, nodes):
    """Source name of a noisy device, or None for bench elements."""
    path = device.split(".")
    if len(path) < 2:
        return None
    cell = path[1]
    if cell == "xcore":
        instance = path[2] if len(path) > 2 else ""
        if instance in nodes["pair"]:
            return "pair"
        if instance in nodes["varactors"]:
            return "varactor"
        return "core " + instance
    return {"xcoil": "coil", "xbank": "bank", "xvbias": "vcobias",
            "xload1": "buffers", "xload2": "buffers", "xbias": "buffers",
            "xmcp": "buffers"}.get(cell)


# =============================================================================
# decks
# =============================================================================

def circuit(corner, band, vtune, core_rail):
    """Oscillator at BAND and VTUNE with its tank load, as deck lines."""
    bits = "".join("Vb%d bit%d 0 {%s}\nXbit%d band%d bit%d vdd 0 sg13g2_buf_2\n"
                   % (k, k, "vdd" if (band >> k) & 1 else "0", k, k, k) for k in range(4))
    load = oscillator._load(corner, "auto").replace("Xbuf", "Xload")
    return (spice.includes(corner) + oscillator._cells(corner)
            + "\n* supplies\nVdd vdd 0 {vdd}\n" + core_rail
            + "\n* tuning voltage through the filter output\n"
            + "Vtune tune 0 %.6g\n" % vtune
            + "Rtune tune vtune %g\n" % oscillator.VTUNE_SOURCE
            + "Ctune vtune 0 %g\n" % oscillator.VTUNE_CAP
            + "\n* band bits through kit buffers\n" + bits
            + "\n* oscillator\n"
            + "Xcoil a b vcore coil\n"
            + "Xcore a b vtune vcore vbias 0 vcocore\n"
            + "Xvbias vbias vcore vdd 0 vcobias\n"
            + "Xbank a b band0 band1 band2 band3 0 capbank\n"
            + "\n" + load)


RAIL = "Vcore rail 0 {vcore}\nRcore rail vcore %g\n" % oscillator.VCORE_SOURCE


def transient(corner, band, vtune, probes, data, stop, step, extra=""):
    """Running oscillator, started as in the vco bench, writing PROBES to DATA."""
    return ("* oscillator noise bench, band %d, vtune %.3f V\n" % (band, vtune)
            + circuit(corner, band, vtune, RAIL) + extra
            + "\n.ic v(a)={vcore+0.2} v(b)={vcore-0.2}\n"
            + ".options method=trap\n"
            + ".tran %g %g 0 %g\n" % (step, stop, step)
            + "\n.control\nrun\nwrdata %s %s\n.endc\n.end\n"
            % (data, " ".join("v(%s)" % p for p in probes)))


def pulses(times, charge):
    """PWL triangles of CHARGE each at TIMES."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for when, scale in times:
        points += ["%.6e 0" % (when - KICK_WIDTH / 2), "%.6e %.6e" % (when, peak * scale),
                   "%.6e 0" % (when + KICK_WIDTH / 2)]
    return "PWL(%s)" % " ".join(points)


def held(corner, band, vtune, nodes, points, name):
    """Noise deck with the tank and gate nodes held at each bias point.

    The currents of the holding sources are read through 1 ohm transfers,
    so each output density is a node's short-circuit noise current.
    """
    rail = "Vcore vcore 0 {vcore}\n"
    holds = ["Va a 0 0", "Vb b 0 0", "Ha sa 0 Va 1", "Hb sb 0 Vb 1",
             "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    holds += ["Vg%d xcore.%s 0 0" % (k, gate) for k, gate in enumerate(nodes["gates"])]
    lines = [".control", "set filetype=ascii"]
    for p, point in enumerate(points):
        lines += ["alter Va dc=%.6f" % point["a"], "alter Vb dc=%.6f" % point["b"]]
        lines += ["alter Vg%d dc=%.6f" % (k, point[gate]) for k, gate in enumerate(nodes["gates"])]
        for output, tag in (("v(sa)", "a"), ("v(sb)", "b"), ("v(sa,sb)", "d")):
            lines += ["noise %s vin %s 1" % (output, SWEEP), "setplot previous",
                      "write %s_%02d%s.raw all" % (name, p, tag), "destroy all"]
    lines += [".endc", ".end"]
    return ("* oscillator noise at the cycle's bias points, band %d\n" % band
            + circuit(corner, band, vtune, rail) + "\n* holding sources\n"
            + "\n".join(holds) + "\n\n" + "\n".join(lines) + "\n")


def slow(corner, band, vtune, nodes, name):
    """Noise deck of the gate and varactor control nodes at the DC point."""
    rail = "Vcore vcore 0 {vcore}\n"
    lines = [".control", "set filetype=ascii"]
    outputs = []
    gates = ["xcore.%s" % g for g in nodes["gates"]]
    if len(gates) == 2:
        outputs += [("v(%s)" % gates[0], "g0"), ("v(%s)" % gates[1], "g1"),
                    ("v(%s,%s)" % tuple(gates), "gd")]
    outputs += [("v(xcore.%s)" % c, "c%d" % k) for k, c in enumerate(nodes["controls"])]
    for output, tag in outputs:
        lines += ["noise %s vin dec 4 1e3 1e7 1" % output, "setplot previous",
                  "write %s_%s.raw all" % (name, tag), "destroy all"]
    lines += [".endc", ".end"]
    return ("* oscillator gate and varactor control noise, band %d\n" % band
            + circuit(corner, band, vtune, rail)
            + "Vin nin 0 dc 0 ac 1\nRin nin 0 1k\n\n" + "\n".join(lines) + "\n"), outputs


# =============================================================================
# measures
# =============================================================================

def waveform(folder, name, probes):
    columns = spice.wrdata(Path(folder) / (name + ".dat"), len(probes))
    return columns[0], dict(zip(probes, columns[1:]))


def frequency(t, v):
    return oscillator.frequency_of(t, v["a"] - v["b"], SETTLE)


def window_mean(t, v):
    return oscillator.mean(t, v, SETTLE)


def grouped(path, nodes, at=None):
    """Per-source white and flicker densities of one noise analysis.

    Returns frequency and {source: {device: (white, flicker)}}. AT picks
    one frequency by log interpolation.
    """
    frequency, devices = isf.device_noise(path)
    sources = {}
    for device, (white, flicker) in devices.items():
        source = source_of(device, nodes)
        if source is None:
            continue
        if at is not None:
            white = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(white, 1e-300))))
            flicker = np.interp(np.log(OFFSETS), np.log(frequency), flicker)
        sources.setdefault(source, {})[device] = (white, flicker)
    return frequency, sources


def kick_cycles(phases):
    """Rising crossing after FIRST_KICK that each kick at PHASES follows.

    Kicks go CYCLES_APART cycles apart. A kick whose phase falls below the
    one before it goes one cycle later, or the settled stretch between the
    two would be under a period long.
    """
    cycles = []
    for k, x in enumerate(phases):
        if not 0 <= x < 1:
            raise ValueError("kick phase %r outside one cycle" % x)
        cycles.append(CYCLES_APART if k == 0
                      else cycles[-1] + CYCLES_APART + (x < phases[k - 1]))
    return cycles


# =============================================================================
# one band
# =============================================================================

def tank_rates(corner, band, folder, cpu, nodes, points, isf_nodes, f0):
    """Phase rates of the sources at the tank nodes, white and flicker.

    White noise is read at the carrier, where the ISF's fundamental picks
    it up, and flicker at each offset.
    """
    name = "b%02d_held" % band
    spice.run(held(corner, band, VTUNE, nodes, points, name), folder, name, cpu=cpu)
    matrix = np.vstack([isf_nodes["a"], isf_nodes["b"]])

    # covariance of the a and b currents, every device and bias point
    per_device = {}
    for p in range(BIAS_POINTS):
        parts = {}
        for node in "abd":
            _, sources = grouped(Path(folder) / ("%s_%02d%s.raw" % (name, p, node)), nodes, at=f0)
            parts[node] = sources
        for source, devices in parts["a"].items():
            for device in devices:
                wa, fa = parts["a"][source][device]
                wb, fb = parts["b"][source][device]
                wd, fd = parts["d"][source][device]
                entry = per_device.setdefault((source, device), {"w": [], "f": []})
                entry["w"].append([[wa, (wa + wb - wd) / 2], [(wa + wb - wd) / 2, wb]])
                entry["f"].append((fa, fb, (fa + fb - fd) / 2))
    # rates by source
    white, flicker = {}, {}
    for (source, device), entry in per_device.items():
        cov = np.transpose(np.array(entry["w"]), (1, 2, 0))
        white[source] = white.get(source, 0.0) + isf.white_rate(matrix, cov) + 0 * OFFSETS
        fa, fb, fab = (np.array([e[k] for e in entry["f"]]) for k in range(3))
        # one generator a device, its polarity taken from the node it loads most
        if fa.sum() >= fb.sum():
            amplitude = [np.sqrt(fa), np.sign(fab) * np.sqrt(fb)]
        else:
            amplitude = [np.sign(fab) * np.sqrt(fa), np.sqrt(fb)]
        rate = np.array([isf.flicker_rate(matrix, np.vstack([a[:, j] for a in amplitude]))
                         for j in range(OFFSETS.size)])
        flicker[source] = flicker.get(source, 0.0) + rate
    return white, flicker


def pushed_rates(corner, band, folder, cpu, nodes, k_gate, k_tune, white, flicker):
    """Add the phase rates of the gate and varactor control nodes.

    These nodes are slow, so their noise moves the frequency by the
    measured pushing; the rates are added to WHITE and FLICKER by source.
    """
    name = "b%02d_slow" % band
    deck, outputs = slow(corner, band, VTUNE, nodes, name)
    spice.run(deck, folder, name, cpu=cpu)
    spectra = {}
    for _, out in outputs:
        frequency_axis, sources = grouped(Path(folder) / ("%s_%s.raw" % (name, out)), nodes)
        spectra[out] = sources
    # common mode of the two gates, (v1 + v2) / 2
    if k_gate is not None and "g0" in spectra:
        for source, devices in spectra["g0"].items():
            for device in devices:
                cm = [(2 * spectra["g0"][source][device][k] + 2 * spectra["g1"][source][device][k]
                       - spectra["gd"][source][device][k]) / 4 for k in range(2)]
                cm = [np.interp(np.log(OFFSETS), np.log(frequency_axis), part) for part in cm]
                key = source + " (gate)"
                white[key] = white.get(key, 0.0) + isf.pushed(k_gate, cm[0], OFFSETS)
                flicker[key] = flicker.get(key, 0.0) + isf.pushed(k_gate, cm[1], OFFSETS)
    # Varactor slices on nodes of their own are taken to share Kvco equally,
    # since one vtune shift moves them all.
    share = k_tune / max(1, len(nodes["controls"]))
    for k in range(len(nodes["controls"])):
        for source, devices in spectra["c%d" % k].items():
            for device, parts in devices.items():
                parts = [np.interp(np.log(OFFSETS), np.log(frequency_axis), part) for part in parts]
                key = source + " (tune)"
                white[key] = white.get(key, 0.0) + isf.pushed(share, parts[0], OFFSETS)
                flicker[key] = flicker.get(key, 0.0) + isf.pushed(share, parts[1], OFFSETS)


def band_noise(corner, band, folder, cpu):
    netlist = Path(corner["netlist"]).read_text()
    nodes = core_nodes(netlist)
    gates = ["xcore.%s" % g for g in nodes["gates"]]
    probes = ["a", "b"] + gates + ["vbias"]
    tag = "b%02d" % band
    stop = CYCLE_STOP

    # nominal cycle
    name = tag + "_cycle"
    spice.run(transient(corner, band, VTUNE, probes, name + ".dat", stop, STEP), folder, name, cpu=cpu)
    t, v = waveform(folder, name, probes)
    f0 = frequency(t, v)
    period = 1 / f0
    print("# band %2d  vtune %.3f V  %.4f GHz  differential amplitude %.3f V"
          % (band, VTUNE, f0 / 1e9, oscillator.amplitude(t, v["a"] - v["b"], SETTLE)), flush=True)

    # bias points over the last full cycle
    zeros = oscillator.rising_zeros(t, v["a"] - v["b"], SETTLE)
    start = zeros[zeros < t[-1] - 1.2 * period][-1]
    phases = isf.grid(BIAS_POINTS)
    points = [{probe: float(np.interp(start + x * period, t, v[probe])) for probe in probes}
              for x in phases]
    points = [dict(p, **{g.split(".")[1]: p[g] for g in gates}) for p in points]

    # gate bias pushing
    k_gate = None
    if gates:
        name = tag + "_gate"
        extra = "\n* gate bias shift\nIpush 0 vbias %g\n" % GATE_PUSH
        spice.run(transient(corner, band, VTUNE, probes, name + ".dat", stop, STEP, extra),
                  folder, name, cpu=cpu)
        tp, vp = waveform(folder, name, probes)
        shift = np.mean([window_mean(tp, vp[g]) - window_mean(t, v[g]) for g in gates])
        k_gate = (frequency(tp, vp) - f0) / shift
        print("# band %2d  gate bias pushing %.0f MHz/V (gates moved %.2f mV)"
              % (band, k_gate / 1e6, shift * 1e3), flush=True)

    # tuning pushing
    name = tag + "_tune"
    spice.run(transient(corner, band, VTUNE + TUNE_PUSH, probes, name + ".dat", stop, STEP),
              folder, name, cpu=cpu)
    tp, vp = waveform(folder, name, probes)
    k_tune = (frequency(tp, vp) - f0) / TUNE_PUSH
    print("# band %2d  Kvco %.0f MHz/V at vtune %.3f V" % (band, k_tune / 1e6, VTUNE), flush=True)

    # charge kicks, placed on the crossings of the same run unkicked
    kicks = []
    for m in range(KICKS_PER_NODE):
        kicks.append(("a", m / KICKS_PER_NODE, 1.0))
        kicks.append(("b", (m + 0.5) / KICKS_PER_NODE, 1.0))
    kicks += LINEARITY
    cycles = kick_cycles([x for _, x, _ in kicks])
    step = period / STEPS_PER_CYCLE
    stop = FIRST_KICK + (cycles[-1] + 2 * CYCLES_APART + 2) * period
    name = tag + "_plain"
    spice.run(transient(corner, band, VTUNE, ["a", "b"], name + ".dat", stop, step),
              folder, name, cpu=cpu)
    tp, vp = waveform(folder, name, ["a", "b"])
    rises = oscillator.rising_zeros(tp, vp["a"] - vp["b"], FIRST_KICK)
    times = [rises[j] + x * (rises[j + 1] - rises[j]) for j, (_, x, _) in zip(cycles, kicks)]
    extra = "\n* charge kicks, measurement stimulus only\n"
    for node in ("a", "b"):
        extra += "Ik%s 0 %s %s\n" % (node, node, pulses(
            [(when, scale) for when, (n, _, scale) in zip(times, kicks) if n == node], KICK_CHARGE))
    name = tag + "_kicks"
    spice.run(transient(corner, band, VTUNE, ["a", "b"], name + ".dat", stop, step, extra),
              folder, name, cpu=cpu)
    tk, vk = waveform(folder, name, ["a", "b"])
    shifts, measured, _, residual = isf.kick_shifts(tk, vk["a"] - vk["b"], tp, vp["a"] - vp["b"], times)

    # ISF of each tank node
    count = 2 * KICKS_PER_NODE
    h = shifts / (KICK_CHARGE * np.array([scale for _, _, scale in kicks]))
    nodes_of = np.array([n for n, _, _ in kicks])
    isf_nodes = {n: isf.periodic(measured[:count][nodes_of[:count] == n],
                                 h[:count][nodes_of[:count] == n], phases) for n in ("a", "b")}

    # linearity: twice the charge at the phase of a single kick
    peak = max(np.max(np.abs(h[:count])), 1e-300)
    ratios = []
    for k, (n, x, scale) in enumerate(LINEARITY):
        base = kicks.index((n, x, 1.0))
        if abs(h[base]) >= 0.3 * peak:
            ratios.append(shifts[count + k] / (scale * shifts[base]))
    if not ratios:
        raise spice.SimError("no linearity kick landed where the ISF is a third of its peak")
    ratio = max(ratios, key=lambda r: abs(r - 1))
    for n in ("a", "b"):
        print("# band %2d  ISF of %s: h_rms %.3f rad/pC, h_dc %+.3f rad/pC, Gamma_dc/Gamma_rms %+.3f"
              % (band, n, isf.rms(isf_nodes[n]) * 1e-12, isf.dc(isf_nodes[n]) * 1e-12,
                 isf.dc(isf_nodes[n]) / isf.rms(isf_nodes[n])), flush=True)
    print("# band %2d  %d kicks of %.0f fC, settled spread %.1f fs; at %.0f fC the shift is"
          " %s times that of %.0f fC at the same phase" % (band, len(kicks), KICK_CHARGE * 1e15,
          residual * 1e15, 2 * KICK_CHARGE * 1e15, ", ".join("%.3f" % r for r in ratios),
          KICK_CHARGE * 1e15), flush=True)

    white, flicker = tank_rates(corner, band, folder, cpu, nodes, points, isf_nodes, f0)
    pushed_rates(corner, band, folder, cpu, nodes, k_gate, k_tune, white, flicker)

    return {"f0": f0, "white": white, "flicker": flicker, "isf": isf_nodes, "phases": phases,
            "ratio": ratio, "residual": residual, "k_gate": k_gate, "k_tune": k_tune}


# =============================================================================
# report
# =============================================================================

def totals(result):
    white = sum(result["white"].values())
    flicker = sum(result["flicker"].values())
    return white, flicker


def at_offset(values):
    return float(np.exp(np.interp(np.log(OFFSET), np.log(OFFSETS), np.log(np.maximum(values, 1e-300)))))


def report(band, result):
    white, flicker = totals(result)
    print("# band %2d  per source at 1 MHz, dBc/Hz (white, flicker) and share of the total:" % band)
    total = at_offset(white + flicker)
    for source in sorted(result["white"], key=lambda s: -at_offset(result["white"][s] + result["flicker"][s])):
        w, f = at_offset(result["white"][source]), at_offset(result["flicker"][source])
        if (w + f) < 1e-4 * total:
            continue
        flicker_db, own = "      -", ""
        if f > 1e-9 * total and np.all(result["white"][source] > 0):
            flicker_db = "%7.1f" % isf.dbc(f, OFFSET)
            own = "  own 1/f3 corner %.1f kHz" % (isf.corner(
                OFFSETS, result["white"][source] + 0 * OFFSETS, result["flicker"][source]) / 1e3)
        print("#   %-22s %7.1f %s  %5.1f %%%s" % (source, isf.dbc(w, OFFSET), flicker_db,
                                                 100 * (w + f) / total, own))
    corner = isf.corner(OFFSETS, white, flicker)
    pn = float(isf.dbc(total, OFFSET))
    tank = [s for s in result["white"] if not s.endswith(")")]
    tank_white = sum(result["white"][s] for s in tank) + 0 * OFFSETS
    tank_flicker = sum(result["flicker"][s] for s in tank) + 0 * OFFSETS
    print("# band %2d  tank-node sources alone: %.1f dBc/Hz at 1 MHz, 1/f3 corner %.1f kHz"
          % (band, isf.dbc(at_offset(tank_white + tank_flicker), OFFSET),
             isf.corner(OFFSETS, tank_white, tank_flicker) / 1e3))
    print("# band %2d  phase noise %.1f dBc/Hz at 1 MHz, 1/f3 corner %.1f kHz" % (band, pn, corner / 1e3),
          flush=True)
    return pn, corner


def main():
    corner = spice.corner()
    folder = corner["dir"]
    cpu = []
    pn, corners = {}, {}
    results = {}
    for band in BANDS:
        before = sum(cpu)
        results[band] = band_noise(corner, band, folder, cpu)
        pn[band], corners[band] = report(band, results[band])
        print("# band %2d  %.0f CPU s" % (band, sum(cpu) - before), flush=True)
    table = ["band,source,offset_hz,white,flicker"]
    for band, result in results.items():
        for source in result["white"]:
            for k, offset in enumerate(OFFSETS):
                w = np.broadcast_to(result["white"][source], OFFSETS.shape)[k]
                f = np.broadcast_to(result["flicker"][source], OFFSETS.shape)[k]
                table.append("%d,%s,%.6e,%.6e,%.6e" % (band, source, offset, w, f))
    (Path(folder) / "phase_noise.csv").write_text("\n".join(table) + "\n")

    worst_band, worst_corner = isf.worst(corners)
    for band in BANDS:
        print(ESTIMATE)
        spice.figure("pn_1mhz_band%d_dbc" % band, pn[band], 4)
        print(ESTIMATE)
        spice.figure("corner_band%d_khz" % band, corners[band] / 1e3, 4)
    print(ESTIMATE + ", worse band")
    spice.figure("pn_1mhz_dbc", max(pn.values()), 4)
    print(ESTIMATE + ", worse band %d" % worst_band)
    spice.figure("corner_khz", worst_corner / 1e3, 4)
    print("# kick linearity: shift at twice the charge over twice the shift at once the charge,"
          " farther from 1 over the bands")
    spice.figure("kick_linearity", max((r["ratio"] for r in results.values()),
                                       key=lambda x: abs(x - 1)), 4)
    print("# %.0f CPU s in all" % sum(cpu))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, oscillator.MeasureError, isf.IsfError, ValueError) as error:
        print("# vco_noise bench failed: %s" % error, flush=True)
        sys.exit(1)
