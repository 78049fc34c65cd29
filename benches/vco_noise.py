# =============================================================================
# vco_noise.py  oscillator phase noise and 1/f3 corner
# =============================================================================

import csv
import io
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import isf, oscillator, spice

BANDS = (0, 15)
VTUNE = 0.575               # middle of the 0.35 to 0.80 V window
APPROACH = (0.35, 0.45, 0.55)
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
SETTLE = 3e-9               # frequency and mean window start, swing settled by about 1.5 ns
FIRST_KICK = 4e-9
CYCLE_STOP = 9e-9
STEP = 2.5e-12
GATE_STEP = 0.01            # series source at one pair device's gate
TUNE_PUSH = 0.01
BIAS_POINTS = 24
CONDUCTS = 0.1              # share of the largest gm where a device counts as on
SWEEP = "dec 4 1e3 1e10"
SLOW_SWEEP = "dec 4 1e3 1e7"

GROUPS = ("tank", "pair", "bias", "tune")
GROUP_NAMES = {"tank": "tank", "pair": "pair", "bias": "bias network", "tune": "tuning path"}

# cells of the bench around vcocore, by instance
CELLS = {"xcoil": ("tank", "coil"), "xbank": ("tank", "bank"), "xvbias": ("bias", "vcobias"),
         "xbias": ("tank", "loads"), "xmcp": ("tank", "loads")}
BUFFERS = re.compile(r"^x(buf|bit)\d+$")   # band bit drivers and cmlbuf loads of the vco bench's deck
BENCH = {"rtune": "filter output resistance (R3), counted with the loop filter",
         "rcore": "core rail source resistance, counted with the regulator",
         "rin": "noise input of the analysis"}

ESTIMATE = "# estimate from simulated ISF and .noise at the cycle's bias points (schematic)"


class BenchError(spice.SimError):
    pass


# =============================================================================
# oscillator netlist
# =============================================================================

def subcircuit(netlist, cell="vcocore"):
    """Ports and element lines of CELL, continuation lines joined."""
    hit = re.search(r"^\s*\.subckt\s+%s\s+(.*?)$(.*?)^\s*\.ends" % re.escape(cell), netlist,
                    re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not hit:
        raise BenchError("no %s subcircuit in the netlist" % cell)
    lines = []
    for raw in hit.group(2).splitlines():
        text = raw.split(" $")[0].split(";")[0].rstrip()
        if not text.strip() or text.lstrip()[0] in "*.":
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise BenchError("%s: continuation line before any element" % cell)
            lines[-1] += " " + text.lstrip()[1:].strip()
        else:
            lines.append(text.strip())
    return hit.group(1).lower().split(), lines


def element(line):
    """Name, nodes, model and parameters of one element line, lower case."""
    words = line.lower().replace(" = ", "=").split()
    name = words[0]
    if name[0] == "x":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise BenchError("instance without nodes and cell: %s" % line)
        return name, plain[:-1], plain[-1], [w for w in words if "=" in w]
    count = 4 if name[0] == "m" else 2
    if len(words) < count + 1:
        raise BenchError("element with too few nodes: %s" % line)
    return name, words[1:count + 1], words[count + 1] if len(words) > count + 1 else "", []


def core_nodes(netlist):
    """Pair, varactors, gate and control nodes of vcocore, and each element's group.

    The pair are the two MOS devices with a drain on a tank port and the
    source on vss, the varactors those with rfmode=1. Gate nodes are the
    pair's gates inside the cell, control nodes the varactors' terminals
    inside it. The bias network holds every element reached from the gate
    nodes or the vbias port, and the tuning path every element reached
    from the control nodes or the vtune port, without passing a tank node
    or a rail. Elements on a tank node belong to the tank.
    """
    ports, lines = subcircuit(netlist)
    if len(ports) < 6:
        raise BenchError("vcocore has ports %s, expected a b vtune vcore vbias vss" % ports)
    tank, vtune, vcore, vbias, vss = set(ports[:2]), ports[2], ports[3], ports[4], ports[5]
    rails = {vcore, vss, "0"}
    parts = [element(line) for line in lines]

    pair, varactors = [], []
    for name, terminals, model, params in parts:
        if name[0] not in "xm" or len(terminals) != 4 or not re.search(r"[np]mos", model):
            continue
        drain, gate, source = terminals[:3]
        if "rfmode=1" in params:
            varactors.append({"name": name, "gate": gate, "channel": sorted({drain, source})})
        elif drain in tank and source == vss:
            pair.append({"name": name, "drain": drain, "gate": gate, "model": model})
    if len(pair) != 2 or pair[0]["drain"] == pair[1]["drain"]:
        raise BenchError("vcocore: pair devices %s, expected two on the two tank ports"
                         % [p["name"] for p in pair])
    gates = [p["gate"] for p in pair if p["gate"] not in ports]
    controls = []
    for varactor in varactors:
        controls += [n for n in [varactor["gate"]] + varactor["channel"]
                     if n not in ports and n not in controls]

    # bias network and tuning path by reach
    devices = {p["name"] for p in pair} | {v["name"] for v in varactors}
    links = [(name, set(terminals)) for name, terminals, _, _ in parts
             if name not in devices and not set(terminals) & tank]

    def reach(seeds):
        found, grown = set(seeds) - rails, True
        while grown:
            grown = False
            for _, nodes in links:
                if nodes & found and not nodes - rails <= found:
                    found |= nodes - rails
                    grown = True
        return found

    bias_nodes = reach(gates + [vbias])
    tune_nodes = reach(controls + [vtune])
    if bias_nodes & tune_nodes:
        raise BenchError("vcocore: nodes %s belong to both the gate bias and the tuning path"
                         % sorted(bias_nodes & tune_nodes))

    groups = {}
    for name, terminals, _, _ in parts:
        nodes = set(terminals)
        if name in {p["name"] for p in pair}:
            groups[name] = "pair"
        elif name in devices or nodes & tank or nodes <= rails:
            groups[name] = "tank"
        elif nodes & bias_nodes:
            groups[name] = "bias"
        elif nodes & tune_nodes:
            groups[name] = "tune"
        else:
            raise BenchError("vcocore: cannot place %s (nodes %s) in the tank, pair, bias"
                             " network or tuning path" % (name, " ".join(terminals)))
    # tank port that each gate node is coupled to through a capacitor
    coupled = {}
    for name, terminals, model, _ in parts:
        nodes = set(terminals)
        if len(nodes) == 2 and (name[0] == "c" or "cap" in model):
            for gate in gates:
                if gate in nodes and nodes - {gate} <= tank:
                    coupled[gate] = (nodes - {gate}).pop()
    return {"ports": ports, "pair": pair, "varactors": varactors, "gates": gates,
            "controls": controls, "groups": groups, "lines": lines, "coupled": coupled}


def source_of(device, nodes):
    """Group and label of a noisy device, or None for a bench element.

    Raises for a device that falls in no group, so no source is dropped.
    """
    path = device.lower().split(".")
    if len(path) < 2:
        if path[0] in BENCH:
            return None
        raise BenchError("noise source %s is neither in the oscillator nor a known bench element"
                         % device)
    cell = path[1]
    if cell == "xcore":
        instance = path[2] if len(path) > 2 else ""
        if instance not in nodes["groups"]:
            raise BenchError("noise source %s: no vcocore element %r" % (device, instance))
        return nodes["groups"][instance], "core " + instance
    if cell in CELLS:
        return CELLS[cell]
    if BUFFERS.match(cell):
        return "tank", "drivers and loads"
    raise BenchError("noise source %s in cell instance %s has no group" % (device, cell))


def pushed_core(nodes, device, step):
    """vcocore as cell vcocore_push, with STEP volts in series with DEVICE's gate."""
    pair = {p["name"]: p for p in nodes["pair"]}
    if device not in pair:
        raise BenchError("%s is not a pair device" % device)
    gate = pair[device]["gate"]
    lines = []
    for line in nodes["lines"]:
        name, terminals, _, _ = element(line)
        if name == device:
            words = line.split()
            words[2] = "push_gate"
            line = " ".join(words)
        lines.append(line)
    lines.append("Vpush push_gate %s dc %.6g" % (gate, step))
    return (".subckt vcocore_push %s\n" % " ".join(nodes["ports"])
            + "\n".join(lines) + "\n.ends vcocore_push\n")


# =============================================================================
# decks
# =============================================================================

def circuit(corner, band, vtune, core=""):
    """The vco bench's oscillator at BAND and VTUNE, as deck lines.

    CORE holds a changed copy of vcocore named vcocore_push, used instead
    of the cell when given. The deck is the vco bench's own, so the
    settled start that its sweep finds holds here.
    """
    text = oscillator.tank(corner, band, vtune)
    if not core:
        return text
    text, count = re.subn(r"^(Xcore\s.*\s)vcocore\s*$", r"\1vcocore_push", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise BenchError("the oscillator deck holds %d vcocore instances named Xcore" % count)
    return text + "\n* measurement copy of the core\n" + core


def transient(corner, band, vtune, held, probes, data, stop, step, extra="", core="",
              reltol=None):
    """Running oscillator started as in the vco bench, writing PROBES to DATA.

    The bias nodes in HELD start at their settled charge and a current
    pulse between the tank nodes starts the swing.
    """
    options = "method=trap" + (" reltol=%g" % reltol if reltol else "")
    ics = "".join(".ic v(%s)=%.9g\n" % item for item in sorted(held.items()))
    return ("* oscillator noise bench, band %d, vtune %.3f V\n" % (band, vtune)
            + circuit(corner, band, vtune, core) + extra
            + "\n* start\nIkick a b pulse(0 %g 50p 20p 20p %g 1)\n" % oscillator.KICK
            + ics + ".options %s\n" % options
            + ".tran %g %g 0 %g\n" % (step, stop, step)
            + "\n.control\nrun\nwrdata %s %s\n.endc\n.end\n" % (data, " ".join(probes)))


def simulate(corner, band, vtune, held, probes, folder, name, stop, step, cpu, extra="", core=""):
    """One transient, as time and a dict of PROBES."""
    make = lambda reltol=None: transient(corner, band, vtune, held, probes, name + ".dat",
                                         stop, step, extra, core, reltol)
    try:
        spice.run(make(), folder, name, cpu=cpu)
    except spice.SimError:
        # as in the vco bench: retry once at reltol 1e-4 where the first steps stall
        log = Path(folder) / (name + ".log")
        if not log.exists() or "timestep too small" not in log.read_text().lower():
            raise
        spice.run(make(1e-4), folder, name, cpu=cpu)
    columns = spice.wrdata(Path(folder) / (name + ".dat"), len(probes))
    return columns[0], dict(zip(probes, columns[1:]))


def pulses(times, charge):
    """PWL triangles of CHARGE each at TIMES."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for when, scale in times:
        points += ["%.6e 0" % (when - KICK_WIDTH / 2), "%.6e %.6e" % (when, peak * scale),
                   "%.6e 0" % (when + KICK_WIDTH / 2)]
    return "PWL(%s)" % " ".join(points)


def gm_name(nodes, device):
    """ngspice name of a pair device's transistor inside its kit cell."""
    model = {p["name"]: p["model"] for p in nodes["pair"]}[device]
    return "n.xcore.%s.n%s" % (device, model)


def held(corner, band, vtune, nodes, points, name, coupling):
    """Noise deck with the tank and gate nodes held at each bias point.

    The currents of the holding sources are read through 1 ohm transfers,
    so each output density is a node's short-circuit noise current. A
    gate's current is added to the tank node across its coupling
    capacitor, scaled by COUPLING[gate] (gate swing over that node's
    swing), which is the share of a charge on the gate that reaches the
    tank. The pair's gm is printed at each point.
    """
    holds = ["Va a 0 0", "Vb b 0 0", "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    holds += ["Vg%d xcore.%s 0 0" % (k, gate) for k, gate in enumerate(nodes["gates"])]
    for port in ("a", "b"):
        terms = [("V" + port, 1.0)] + [("Vg%d" % k, coupling[gate])
                                       for k, gate in enumerate(nodes["gates"])
                                       if nodes["coupled"].get(gate) == port]
        before = "0"
        for k, (source, gain) in enumerate(terms):
            after = "s" + port if k == len(terms) - 1 else "s%s%d" % (port, k)
            holds.append("H%s%d %s %s %s %.6g" % (port, k, after, before, source, gain))
            before = after
    lines = [".control", "set filetype=ascii"]
    for p, point in enumerate(points):
        lines += ["alter Va dc=%.6f" % point["a"], "alter Vb dc=%.6f" % point["b"]]
        lines += ["alter Vg%d dc=%.6f" % (k, point[gate]) for k, gate in enumerate(nodes["gates"])]
        for output, tag in (("v(sa)", "a"), ("v(sb)", "b"), ("v(sa,sb)", "d")):
            lines += ["noise %s vin %s 1" % (output, SWEEP), "setplot previous",
                      "write %s_%02d%s.raw all" % (name, p, tag), "destroy all"]
        lines += ["print @%s[gm]" % gm_name(nodes, device["name"]) for device in nodes["pair"]]
    lines += [".endc", ".end"]
    return ("* oscillator noise at the cycle's bias points, band %d\n" % band
            + circuit(corner, band, vtune) + "\n* holding sources\n"
            + "\n".join(holds) + "\n\n" + "\n".join(lines) + "\n")


def read_gm(log, nodes, points):
    """gm of each pair device at each bias point, from the held deck's log."""
    values = {p["name"]: [] for p in nodes["pair"]}
    for device in values:
        pattern = r"^@%s\[gm\]\s*=\s*(%s)" % (re.escape(gm_name(nodes, device)), spice.NUMBER)
        values[device] = [float(v) for v in re.findall(pattern, log, re.IGNORECASE | re.MULTILINE)]
        if len(values[device]) != points:
            raise BenchError("held deck printed %d gm values of %s for %d bias points"
                             % (len(values[device]), device, points))
    return {device: np.array(v) for device, v in values.items()}


def control_pushing(nodes, k_tune):
    """Pushing of each control node, Kvco shared equally among the varactor devices.

    A device pushes by its share through its gate and by minus its share
    through its channel, since it sees the difference of the two.
    """
    if not nodes["varactors"]:
        return {}
    share = k_tune / len(nodes["varactors"])
    pushing = {c: 0.0 for c in nodes["controls"]}
    for varactor in nodes["varactors"]:
        if varactor["gate"] in pushing:
            pushing[varactor["gate"]] += share
        for channel in varactor["channel"]:
            if channel in pushing:
                pushing[channel] -= share
    return pushing


def weighted_sum(tag, weights):
    """VCVS chain whose last node is the sum of WEIGHTS[node] * v(node), in Hz."""
    lines, before = [], "0"
    for k, (node, weight) in enumerate(weights.items()):
        lines.append("E%s%d %s%d %s xcore.%s 0 %.9g" % (tag, k, tag, k, before, node, weight))
        before = "%s%d" % (tag, k)
    return lines, before


def slow(corner, band, vtune, nodes, gate_pushing, tune_pushing, name):
    """Noise deck of the frequency shift that the gate and control nodes cause at DC.

    Each output is the sum of the node voltages weighted by their
    measured pushing, so its density is that of the frequency in Hz^2/Hz
    with every correlation between the nodes kept.
    """
    sums, outputs = [], []
    for tag, weights in (("gates", gate_pushing), ("tuning", tune_pushing)):
        weights = {node: k for node, k in weights.items() if k != 0}
        if weights:
            lines, out = weighted_sum(tag[0] + "sum", weights)
            sums += lines
            outputs.append(("v(%s)" % out, tag))
    lines = [".control", "set filetype=ascii"]
    for output, tag in outputs:
        lines += ["noise %s vin %s 1" % (output, SLOW_SWEEP), "setplot previous",
                  "write %s_%s.raw all" % (name, tag), "destroy all"]
    lines += [".endc", ".end"]
    return ("* frequency shift from the gate and control nodes at DC, band %d\n" % band
            + circuit(corner, band, vtune)
            + "\n* weighted sums, measurement only\n" + "\n".join(sums)
            + "\nVin nin 0 dc 0 ac 1\nRin nin 0 1k\n\n" + "\n".join(lines) + "\n"), outputs


# =============================================================================
# measures
# =============================================================================

def frequency(t, v, start=SETTLE):
    return oscillator.frequency_of(t, v["v(a)"] - v["v(b)"], start)


def whole_mean(t, v, y, start=SETTLE):
    """Mean of Y over the whole periods of the tank swing after START.

    A window that cuts a period leaves up to several mV of the gates'
    0.4 V swing in a mean over a few ns.
    """
    edges = oscillator.rising_zeros(t, v["v(a)"] - v["v(b)"], start)
    if edges.size < 3:
        raise BenchError("%d rising crossings after %g s, need 3" % (edges.size, start))
    integral = np.interp(edges[[0, -1]], t, oscillator.running_integral(t, y))
    return float((integral[1] - integral[0]) / (edges[-1] - edges[0]))


def gate_means(t, v, nodes, start=SETTLE):
    return [whole_mean(t, v, v["v(xcore.%s)" % g], start) for g in nodes["gates"]]


def grouped(path, nodes, skipped, at=None):
    """Per-device group, label, white and flicker densities of one noise analysis.

    Returns frequency and {device: (group, label, white, flicker)}. Bench
    elements go into SKIPPED. AT picks the white density at one frequency
    by log interpolation and puts the flicker on OFFSETS.
    """
    frequency, devices = isf.device_noise(path)
    found = {}
    for device, (white, flicker) in devices.items():
        place = source_of(device, nodes)
        if place is None:
            skipped.add(device)
            continue
        if at is not None:
            white = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(white, 1e-300))))
            flicker = np.interp(np.log(OFFSETS), np.log(frequency), flicker)
        found[device] = place + (white, flicker)
    return frequency, found


def rppd_flicker(paths, nodes, floor=1e-6):
    """rppd devices of the bias network and tuning path with and without flicker at DC.

    A device whose flicker stays under FLOOR of its white noise at the
    lowest frequency counts as without, since only a leakage current
    flows in it.
    """
    carrying, without = set(), set()
    for path in paths:
        _, devices = isf.device_noise(path)
        for device, (white, flicker) in devices.items():
            parts = device.split(".")
            if len(parts) < 3 or not parts[-1].startswith("nr"):
                continue
            place = source_of(device, nodes)
            if place is None or place[0] not in ("bias", "tune"):
                continue
            (carrying if flicker[0] > floor * white[0] else without).add(".".join(parts[1:-1]))
    return sorted(carrying), sorted(without - carrying)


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


def add(rates, key, white, flicker):
    entry = rates.setdefault(key, [0.0 * OFFSETS, 0.0 * OFFSETS])
    entry[0] = entry[0] + white
    entry[1] = entry[1] + flicker


# =============================================================================
# one band
# =============================================================================

def tank_rates(corner, band, folder, cpu, nodes, points, isf_nodes, f0, coupling, rates,
               skipped):
    """Phase rates of the sources at the tank nodes, and the pair's drain flicker.

    White noise is read at the carrier, where the ISF's fundamental picks
    it up, and flicker at each offset. Returns each pair device's drain
    flicker (points, offsets) and gm (points).
    """
    name = "b%02d_held" % band
    log = spice.run(held(corner, band, VTUNE, nodes, points, name, coupling), folder, name,
                    cpu=cpu)
    gm = read_gm(log, nodes, len(points))
    matrix = np.vstack([isf_nodes["a"], isf_nodes["b"]])

    # covariance of the a and b currents, every device and bias point
    per_device = {}
    for p in range(len(points)):
        parts = {}
        for node in "abd":
            _, parts[node] = grouped(Path(folder) / ("%s_%02d%s.raw" % (name, p, node)), nodes,
                                     skipped, at=f0)
        for device, (group, label, wa, fa) in parts["a"].items():
            wb, fb = parts["b"][device][2:]
            wd, fd = parts["d"][device][2:]
            entry = per_device.setdefault(device, {"key": (group, label), "w": [], "f": []})
            entry["w"].append([[wa, (wa + wb - wd) / 2], [(wa + wb - wd) / 2, wb]])
            entry["f"].append((fa, fb, (fa + fb - fd) / 2))

    drains = {}
    for device, entry in per_device.items():
        cov = np.transpose(np.array(entry["w"]), (1, 2, 0))
        white = isf.white_rate(matrix, cov) + 0 * OFFSETS
        fa, fb, fab = (np.array([e[k] for e in entry["f"]]) for k in range(3))
        # one generator a device, its polarity taken from the node it loads most
        if fa.sum() >= fb.sum():
            amplitude = [np.sqrt(fa), np.sign(fab) * np.sqrt(fb)]
        else:
            amplitude = [np.sign(fab) * np.sqrt(fa), np.sqrt(fb)]
        flicker = np.array([isf.flicker_rate(matrix, np.vstack([a[:, j] for a in amplitude]))
                            for j in range(OFFSETS.size)])
        add(rates, entry["key"] + ("tank nodes",), white, flicker)
        instance = device.split(".")[2] if device.count(".") >= 3 else ""
        for pair in nodes["pair"]:
            if device.startswith("n.xcore.") and instance == pair["name"]:
                drains[pair["name"]] = fa if pair["drain"] == "a" else fb
    missing = [p["name"] for p in nodes["pair"] if p["name"] not in drains]
    if missing:
        raise BenchError("held deck gave no drain noise of %s" % ", ".join(missing))
    return drains, gm


def pushed_rates(corner, band, folder, cpu, nodes, gate_pushing, tune_pushing, rates, skipped):
    """Add the phase rates that the gate and control nodes cause by pushing."""
    name = "b%02d_slow" % band
    deck, outputs = slow(corner, band, VTUNE, nodes, gate_pushing, tune_pushing, name)
    if not outputs:
        print("# band %2d  no gate or control node inside vcocore pushes the frequency" % band)
        return []
    spice.run(deck, folder, name, cpu=cpu)
    for _, tag in outputs:
        frequency_axis, devices = grouped(Path(folder) / ("%s_%s.raw" % (name, tag)), nodes, skipped)
        for device, (group, label, white, flicker) in devices.items():
            white, flicker = (np.interp(np.log(OFFSETS), np.log(frequency_axis), part)
                              for part in (white, flicker))
            add(rates, (group, label, tag), isf.pushed(1.0, white, OFFSETS),
                isf.pushed(1.0, flicker, OFFSETS))
    return [Path(folder) / ("%s_%s.raw" % (name, tag)) for _, tag in outputs]


def band_noise(corner, band, folder, cpu, nodes, carried, runs):
    tag = "b%02d" % band
    gates = ["v(xcore.%s)" % g for g in nodes["gates"]]
    probes = ["v(a)", "v(b)"] + gates + ["v(vbias)", "v(vtune)", "i(Vcore)", "v(rail)"]

    def record(name, t, v, start=SETTLE):
        means = gate_means(t, v, nodes, start)
        runs[name] = [m - vbias for m in means]
        print("# band %2d  %-12s gate means %s V, vbias %.4f V"
              % (band, name, " ".join("%.4f" % m for m in means), vbias), flush=True)
        return means

    # settled start, as the vco bench finds it. With nothing carried the start
    # climbs to VTUNE from the window's end in steps, because the search from
    # the operating point at VTUNE itself kept moving after 8 runs in band 0
    # at tt, while each step from the point before settled in 2 to 7.
    if carried is None:
        for vtune in APPROACH:
            _, carried = oscillator.sweep(corner, [band], vtune, folder, carried=carried, cpu=cpu)
    reads, carried = oscillator.sweep(corner, [band], VTUNE, folder, carried=carried, cpu=cpu)
    vbias = carried["vbias"]
    start = oscillator.held_nodes(vbias, VTUNE, reads[band]["offsets"], carried["levels"])
    print("# band %2d  settled start after %d runs: %s" % (band, reads[band]["runs"], ", ".join(
        "%s %.4f V" % item for item in sorted(start.items()))), flush=True)

    # nominal cycle
    name = tag + "_cycle"
    t, v = simulate(corner, band, VTUNE, start, probes, folder, name, CYCLE_STOP, STEP, cpu)
    f0 = frequency(t, v)
    period = 1 / f0
    power = -whole_mean(t, v, v["v(rail)"] * v["i(Vcore)"])
    means = record(name, t, v)
    print("# band %2d  vtune %.3f V  %.4f GHz  differential amplitude %.3f V  core %.3f mW"
          % (band, VTUNE, f0 / 1e9, oscillator.amplitude(t, v["v(a)"] - v["v(b)"], SETTLE),
             power * 1e3), flush=True)

    # share of a gate charge that reaches the tank node across its coupling capacitor
    coupling = {g: oscillator.amplitude(t, v["v(xcore.%s)" % g], SETTLE)
                / oscillator.amplitude(t, v["v(%s)" % port], SETTLE)
                for g, port in nodes["coupled"].items()}
    print("# band %2d  gate coupling %s" % (band, ", ".join(
        "%s to %s %.3f" % (g, nodes["coupled"][g], c) for g, c in coupling.items()) or "-"))

    # bias points over the last full cycle
    zeros = oscillator.rising_zeros(t, v["v(a)"] - v["v(b)"], SETTLE)
    first = zeros[zeros < t[-1] - 1.2 * period][-1]
    phases = isf.grid(BIAS_POINTS)
    points = []
    for x in phases:
        point = {"a": float(np.interp(first + x * period, t, v["v(a)"])),
                 "b": float(np.interp(first + x * period, t, v["v(b)"]))}
        point.update({g: float(np.interp(first + x * period, t, v["v(xcore.%s)" % g]))
                      for g in nodes["gates"]})
        points.append(point)

    # pushing of each pair device's gate, series source of either sign
    shifts, frequencies = [[m - vbias for m in means]], [f0]
    pair = [p["name"] for p in nodes["pair"]]
    gate_of = {p["name"]: p["gate"] for p in nodes["pair"]}
    for device in pair:
        for sign in (1, -1):
            name = "%s_push_%s_%s" % (tag, device, "up" if sign > 0 else "down")
            tp, vp = simulate(corner, band, VTUNE, start, probes, folder, name, CYCLE_STOP, STEP,
                              cpu, core=pushed_core(nodes, device, sign * GATE_STEP))
            moved = record(name, tp, vp)
            offsets = dict(zip(nodes["gates"], [m - vbias for m in moved]))
            shifts.append([offsets.get(gate_of[d], 0.0) + (sign * GATE_STEP if d == device else 0.0)
                           for d in pair])
            frequencies.append(frequency(tp, vp))
    k_pair, _, residual = isf.fit_pushing(shifts, frequencies)
    k_pair = dict(zip(pair, k_pair))
    print("# band %2d  gate pushing %s MHz/V, fit residual %.1f kHz" % (band, ", ".join(
        "%s %.0f" % (d, k_pair[d] / 1e6) for d in pair), residual / 1e3), flush=True)

    # tuning pushing, from its own settled start
    tuned, moved_carried = oscillator.sweep(corner, [band], VTUNE + TUNE_PUSH, folder,
                                            carried=carried, cpu=cpu)
    start_tuned = oscillator.held_nodes(vbias, VTUNE + TUNE_PUSH, tuned[band]["offsets"],
                                        moved_carried["levels"])
    name = tag + "_tune"
    tu, vu = simulate(corner, band, VTUNE + TUNE_PUSH, start_tuned, probes, folder, name,
                      CYCLE_STOP, STEP, cpu)
    moved = record(name, tu, vu)
    gate_shift = sum(k_pair[p["name"]] * (m - m0) for p in nodes["pair"]
                     for g, m, m0 in zip(nodes["gates"], moved, means) if g == p["gate"])
    tuning = whole_mean(tu, vu, vu["v(vtune)"]) - whole_mean(t, v, v["v(vtune)"])
    k_tune = (frequency(tu, vu) - f0 - gate_shift) / tuning
    print("# band %2d  Kvco %.0f MHz/V at vtune %.3f V (tuning node moved %.2f mV)"
          % (band, k_tune / 1e6, VTUNE, tuning * 1e3), flush=True)

    # charge kicks, placed on the crossings of the same run unkicked
    kicks = []
    for m in range(KICKS_PER_NODE):
        kicks.append(("a", m / KICKS_PER_NODE, 1.0))
        kicks.append(("b", (m + 0.5) / KICKS_PER_NODE, 1.0))
    kicks += LINEARITY
    cycles = kick_cycles([x for _, x, _ in kicks])
    step = period / STEPS_PER_CYCLE
    stop = FIRST_KICK + (cycles[-1] + 2 * CYCLES_APART + 2) * period
    kick_probes = ["v(a)", "v(b)"] + gates
    name = tag + "_plain"
    tp, vp = simulate(corner, band, VTUNE, start, kick_probes, folder, name, stop, step, cpu)
    record(name, tp, vp, FIRST_KICK)
    rises = oscillator.rising_zeros(tp, vp["v(a)"] - vp["v(b)"], FIRST_KICK)
    times = [rises[j] + x * (rises[j + 1] - rises[j]) for j, (_, x, _) in zip(cycles, kicks)]
    extra = "\n* charge kicks, measurement stimulus only\n"
    for node in ("a", "b"):
        extra += "Ik%s 0 %s %s\n" % (node, node, pulses(
            [(when, scale) for when, (n, _, scale) in zip(times, kicks) if n == node], KICK_CHARGE))
    name = tag + "_kicks"
    tk, vk = simulate(corner, band, VTUNE, start, kick_probes, folder, name, stop, step, cpu,
                      extra=extra)
    record(name, tk, vk, FIRST_KICK)
    shifts_rad, measured, _, residual = isf.kick_shifts(tk, vk["v(a)"] - vk["v(b)"], tp,
                                                        vp["v(a)"] - vp["v(b)"], times)

    # ISF of each tank node
    count = 2 * KICKS_PER_NODE
    h = shifts_rad / (KICK_CHARGE * np.array([scale for _, _, scale in kicks]))
    nodes_of = np.array([n for n, _, _ in kicks])
    isf_nodes = {n: isf.periodic(measured[:count][nodes_of[:count] == n],
                                 h[:count][nodes_of[:count] == n], phases) for n in ("a", "b")}

    # linearity: twice the charge at the phase of a single kick
    peak = max(np.max(np.abs(h[:count])), 1e-300)
    ratios = []
    for k, (n, x, scale) in enumerate(LINEARITY):
        base = kicks.index((n, x, 1.0))
        if abs(h[base]) >= 0.3 * peak:
            ratios.append(shifts_rad[count + k] / (scale * shifts_rad[base]))
    if not ratios:
        raise BenchError("no linearity kick landed where the ISF is a third of its peak")
    ratio = max(ratios, key=lambda r: abs(r - 1))
    for n in ("a", "b"):
        print("# band %2d  ISF of %s: h_rms %.3f rad/pC, h_dc %+.3f rad/pC, Gamma_dc/Gamma_rms %+.3f"
              % (band, n, isf.rms(isf_nodes[n]) * 1e-12, isf.dc(isf_nodes[n]) * 1e-12,
                 isf.dc(isf_nodes[n]) / isf.rms(isf_nodes[n])), flush=True)
    print("# band %2d  %d kicks of %.0f fC, settled spread %.1f fs; at %.0f fC the shift is"
          " %s times that of %.0f fC at the same phase" % (band, len(kicks), KICK_CHARGE * 1e15,
          residual * 1e15, 2 * KICK_CHARGE * 1e15, ", ".join("%.3f" % r for r in ratios),
          KICK_CHARGE * 1e15), flush=True)

    # sources at the tank nodes, then through the gate and control nodes
    rates, skipped = {}, set()
    drains, gm = tank_rates(corner, band, folder, cpu, nodes, points, isf_nodes, f0, coupling,
                            rates, skipped)
    gate_pushing = {gate_of[d]: k_pair[d] for d in pair if gate_of[d] in nodes["gates"]}
    tune_pushing = control_pushing(nodes, k_tune)
    slow_gates = pushed_rates(corner, band, folder, cpu, nodes, gate_pushing, tune_pushing,
                              rates, skipped)

    # pair flicker as threshold fluctuation through each device's pushing
    threshold = 0.0 * OFFSETS
    for device in pair:
        density, low, high = isf.gate_referred(drains[device], gm[device], CONDUCTS)
        on = int(np.count_nonzero(gm[device] >= CONDUCTS * np.max(gm[device])))
        at = lambda values: float(np.interp(np.log(OFFSET), np.log(OFFSETS), values)) * OFFSET
        print("# band %2d  %s gate-referred flicker %.2e/f V^2/Hz (single points %.2e to %.2e/f)"
              " over the %d of %d bias points where gm is at least %.0f %% of its largest"
              " (%.1f mS)" % (band, device, at(density), at(low), at(high), on, len(points),
                              100 * CONDUCTS, 1e3 * np.max(gm[device])), flush=True)
        threshold = threshold + isf.pushed(k_pair[device], density, OFFSETS)

    return {"f0": f0, "power": power, "rates": rates, "threshold": threshold,
            "isf": isf_nodes, "phases": phases, "ratio": ratio, "residual": residual,
            "k_pair": k_pair, "k_tune": k_tune, "skipped": skipped, "slow_gates": slow_gates,
            "carried": carried}


# =============================================================================
# report
# =============================================================================

def level(rate):
    """dBc/Hz of a phase rate at OFFSET, or a dash where there is none."""
    return "%7.1f" % isf.dbc(rate, OFFSET) if rate > 1e-200 else "      -"


def at_offset(values):
    return float(np.exp(np.interp(np.log(OFFSET), np.log(OFFSETS), np.log(np.maximum(values, 1e-300)))))


def totals(rates, threshold, count):
    """White and flicker of each group for one count of the pair's flicker.

    The drain count takes the pair's flicker at the tank nodes from the
    ISF. The threshold count replaces it with the threshold fluctuation.
    """
    if count not in ("drain", "threshold"):
        raise ValueError("count %r is neither drain nor threshold" % count)
    groups = {g: [0.0 * OFFSETS, 0.0 * OFFSETS] for g in GROUPS}
    for (group, _, path), (white, flicker) in rates.items():
        if group not in groups:
            raise ValueError("rate of unknown group %r" % group)
        groups[group][0] = groups[group][0] + white
        if not (count == "threshold" and group == "pair" and path == "tank nodes"):
            groups[group][1] = groups[group][1] + flicker
    if count == "threshold":
        groups["pair"][1] = groups["pair"][1] + threshold
    return groups


def figures(groups):
    """Phase noise at OFFSET, 1/f3 corner and group shares of one count.

    The corner is where the flicker of every source meets the white
    noise of the tank and the pair alone.
    """
    total = sum(w + f for w, f in groups.values())
    floor = groups["tank"][0] + groups["pair"][0]
    flicker = sum(f for _, f in groups.values())
    rate = at_offset(total)
    return {"pn": float(isf.dbc(rate, OFFSET)), "corner": isf.corner(OFFSETS, floor, flicker),
            "shares": {g: isf.share_pct(at_offset(w + f), rate) for g, (w, f) in groups.items()}}


def report(band, result):
    rates = result["rates"]
    counts = {c: figures(totals(rates, result["threshold"], c)) for c in ("drain", "threshold")}
    worse = max(counts, key=lambda c: counts[c]["pn"])
    groups = totals(rates, result["threshold"], worse)
    total = at_offset(sum(w + f for w, f in groups.values()))

    print("# band %2d  by group at 1 MHz, dBc/Hz (white, flicker) and share, pair by its %s count:"
          % (band, worse))
    for group in GROUPS:
        w, f = at_offset(groups[group][0]), at_offset(groups[group][1])
        print("#   %-14s %s %s  %5.1f %%" % (GROUP_NAMES[group], level(w), level(f),
                                            100 * (w + f) / total))
    print("# band %2d  largest sources at 1 MHz (group, source, path):" % band)
    entries = sorted(rates.items(), key=lambda item: -at_offset(item[1][0] + item[1][1]))
    for (group, label, path), (white, flicker) in entries[:10]:
        w, f = at_offset(white), at_offset(flicker)
        print("#   %-5s %-18s %-10s %s %s  %5.1f %%" % (group, label, path, level(w), level(f),
                                                   100 * (w + f) / total))
    drain = sum(f for (g, _, p), (_, f) in rates.items() if g == "pair" and p == "tank nodes")
    print("# band %2d  pair flicker at 1 MHz: %s dBc/Hz as drain current through the ISF,"
          " %s dBc/Hz as threshold fluctuation" % (band, level(at_offset(drain)).strip(),
                                                   level(at_offset(result["threshold"])).strip()))
    for c in ("drain", "threshold"):
        print("# band %2d  %-9s count: %.1f dBc/Hz at 1 MHz, 1/f3 corner %.1f kHz against the"
              " tank and pair floor, bias network %.1f %%, tuning path %.1f %%"
              % (band, c, counts[c]["pn"], counts[c]["corner"] / 1e3,
                 counts[c]["shares"]["bias"], counts[c]["shares"]["tune"]))
    pn = counts[worse]["pn"]
    fom = isf.fom(pn, result["f0"], result["power"])
    print("# band %2d  FoM %.1f dB (%.1f dBc/Hz, %.4f GHz, %.3f mW)"
          % (band, fom, pn, result["f0"] / 1e9, result["power"] * 1e3), flush=True)
    return {"counts": counts, "worse": worse, "fom": fom}


def table(results):
    """phase_noise.csv of every band, source and offset."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["band", "group", "source", "path", "offset_hz", "white", "flicker"])
    for band, result in results.items():
        entries = list(result["rates"].items())
        entries.append((("pair", "threshold", "threshold"), (0.0 * OFFSETS, result["threshold"])))
        for (group, label, path), (white, flicker) in entries:
            for k, offset in enumerate(OFFSETS):
                writer.writerow([band, group, label, path, "%.6e" % offset, "%.6e" % white[k],
                                 "%.6e" % flicker[k]])
    return text.getvalue()


def main():
    corner = spice.corner()
    folder = corner["dir"]
    nodes = core_nodes(Path(corner["netlist"]).read_text())
    print("# vcocore: pair %s on gates %s, varactors %s on control nodes %s" % (
        ", ".join(p["name"] for p in nodes["pair"]), ", ".join(nodes["gates"]) or "-",
        ", ".join(v["name"] for v in nodes["varactors"]) or "-", ", ".join(nodes["controls"]) or "-"))
    print("# groups: the bias network holds every vcocore element reached from the pair's gates"
          " or vbias, the tuning path every one reached from the varactors' gate and channel"
          " nodes or vtune, without passing a tank node or a rail; so the slices' channel"
          " resistors, the tap ladder and its capacitors are in the tuning path, as part of the"
          " varactor's feed, and the coupling capacitors and varactor devices in the tank")
    for group in ("bias", "tune"):
        print("# vcocore %s: %s" % (GROUP_NAMES[group], ", ".join(
            sorted(n for n, g in nodes["groups"].items() if g == group)) or "-"))
    if len(nodes["controls"]) > 1:
        print("# Kvco is shared equally among the varactor devices for the control nodes' pushing")

    cpu, results, summary, runs = [], {}, {}, {}
    carried = None
    for band in BANDS:
        before = sum(cpu)
        results[band] = band_noise(corner, band, folder, cpu, nodes, carried, runs)
        carried = results[band]["carried"]
        summary[band] = report(band, results[band])
        print("# band %2d  %.0f CPU s" % (band, sum(cpu) - before), flush=True)
    (Path(folder) / "phase_noise.csv").write_text(table(results))

    # what the count leaves out, and whose rppd flicker is in it
    skipped = sorted(set().union(*(r["skipped"] for r in results.values())))
    print("# not counted, bench elements: %s" % "; ".join("%s (%s)" % (s, BENCH[s]) for s in skipped))
    carrying, without = rppd_flicker(results[BANDS[0]]["slow_gates"], nodes)
    print("# rppd flicker: the kit's model scales it with the resistor's current to the power afn."
          " Counted at DC through the gate and control nodes for %s. Only leakage flows in %s,"
          " so at DC their flicker is under a millionth of their thermal noise; at the cycle's bias points the gate resistors carry the"
          " gates' swing and their flicker is counted through the gates' coupling into the tank"
          " nodes, with one sign over the cycle (an upper bound), while the control nodes are"
          " not held there" % (", ".join(carrying) or "no resistor", ", ".join(without) or "none"))

    offsets = [abs(x) for values in runs.values() for x in values]
    print("# gate offset: largest |gate mean - vbias| over %d runs" % len(runs))
    spice.figure("gate_offset_mv", 1e3 * max(offsets), 4)
    for band in BANDS:
        counts = summary[band]["counts"]
        print(ESTIMATE)
        spice.figure("pn_1mhz_band%d_dbc" % band, counts[summary[band]["worse"]]["pn"], 4)
        spice.figure("corner_band%d_khz" % band,
                     max(c["corner"] for c in counts.values()) / 1e3, 4)
        spice.figure("fom_band%d_db" % band, summary[band]["fom"], 4)
    for count in ("drain", "threshold"):
        print(ESTIMATE + ", pair flicker as %s, worse band" % count)
        spice.figure("pn_1mhz_%s_dbc" % count, max(s["counts"][count]["pn"] for s in summary.values()), 4)
        spice.figure("corner_%s_khz" % count,
                     max(s["counts"][count]["corner"] for s in summary.values()) / 1e3, 4)
    print(ESTIMATE + ", worse count and band")
    spice.figure("pn_1mhz_dbc", max(s["counts"][c]["pn"] for s in summary.values()
                                    for c in ("drain", "threshold")), 4)
    worst_band, worst_corner = isf.worst({band: max(c["corner"] for c in s["counts"].values())
                                          for band, s in summary.items()})
    print(ESTIMATE + ", worse count, band %d" % worst_band)
    spice.figure("corner_khz", worst_corner / 1e3, 4)
    print("# shares of the phase noise at 1 MHz, worse count, worse band")
    spice.figure("bias_share_pct", max(s["counts"][s["worse"]]["shares"]["bias"]
                                       for s in summary.values()), 4)
    spice.figure("tune_share_pct", max(s["counts"][s["worse"]]["shares"]["tune"]
                                       for s in summary.values()), 4)
    print("# figure of merit from the worse count, core rail power of the nominal run, lower band")
    spice.figure("fom_db", isf.least({b: s["fom"] for b, s in summary.items()})[1], 4)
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
