# =============================================================================
# blocks.py  short block measurements for the phase-domain model
# =============================================================================

import importlib.util
import re
from pathlib import Path

import numpy as np

from assay import dtc, oscillator, spice
from assay.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (0.35, 0.80)
BIAS_CURRENT = 20e-6
DIODE = "w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u"
PRESET_BITS = 4
PRESET_CODES = 1 << PRESET_BITS
PRESET_NAMED = {"low": 0, "mid": 8, "high": 15}


class BlockError(RuntimeError):
    pass


# =============================================================================
# netlist reading
# =============================================================================

def subckt(netlist, name):
    """Element lines of subcircuit NAME, continuations joined."""
    hit = re.search(r"^\s*\.subckt\s+%s\b.*?$(.*?)^\s*\.ends\b" % re.escape(name), netlist,
                    re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not hit:
        raise BlockError("netlist holds no subcircuit %s" % name)
    lines = []
    for line in hit.group(1).splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip()[0] in "*;":
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def passives(lines):
    """Kit resistors, kit capacitors and plain capacitors of a cell, by node pair."""
    found = []
    for line in lines:
        words = line.split()
        name = words[0]
        if name[0].lower() == "x" and len(words) >= 5 and words[4].lower() == "rppd":
            found.append(("rppd", name, words[1], words[2], " ".join(words[5:])))
        elif name[0].lower() == "x" and len(words) >= 4 and words[3].lower() == "cap_cmim":
            found.append(("cap_cmim", name, words[1], words[2], " ".join(words[4:])))
        elif name[0].lower() == "c" and len(words) >= 4:
            found.append(("c", name, words[1], words[2], words[3]))
    return found


def between(found, kind, a, b):
    pair = {a, b}
    return [item for item in found if item[0] == kind and {item[2], item[3]} == pair]


# =============================================================================
# passive values at the corner
# =============================================================================

def device_values(corner, folder, devices):
    """Resistance or capacitance of each (kind, geometry) at the corner."""
    lines = ["passive values at the corner", spice.includes(corner).rstrip(), ""]
    for index, (kind, geometry) in enumerate(devices):
        if kind == "rppd":
            lines += ["Vr%d r%d 0 1" % (index, index), "Xr%d r%d 0 0 rppd %s" % (index, index, geometry)]
        else:
            lines += ["Vc%d c%d 0 dc 0 ac 1" % (index, index), "Xc%d c%d 0 cap_cmim %s" % (index, index, geometry)]
    lines += [".control", "op"]
    for index, (kind, _) in enumerate(devices):
        if kind == "rppd":
            lines += ["let value%d = -1/i(vr%d)" % (index, index), "print value%d" % index]
    lines += ["ac lin 1 1meg 1meg"]
    for index, (kind, _) in enumerate(devices):
        if kind == "cap_cmim":
            lines += ["let value%d = imag(i(vc%d))/(-6.283185307179586e6)" % (index, index),
                      "print value%d" % index]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, "passives")
    found = dict(re.findall(r"^\s*value(\d+)\s*=\s*(%s)\s*$" % spice.NUMBER, log, re.MULTILINE))
    if len(found) != len(devices):
        raise BlockError("passive deck printed %d values for %d devices" % (len(found), len(devices)))
    values = [found[str(index)] for index in range(len(devices))]
    return [float(v) for v in values]


def filter_values(corner, folder):
    """R1, C1, C2, R3, C3 of the filter and the varactor feed resistor RV."""
    netlist = Path(corner["netlist"]).read_text()
    found = passives(subckt(netlist, "filter"))
    core = passives(subckt(netlist, "vcocore"))
    groups = {
        "r1": between(found, "rppd", "in", "n1"),
        "r3": between(found, "rppd", "in", "vtune"),
        "c1": between(found, "cap_cmim", "n1", "vss"),
        "c2": between(found, "cap_cmim", "in", "vss"),
        "c3": between(found, "cap_cmim", "vtune", "vss"),
        "rv": between(core, "rppd", "nvar", "vtune"),
    }
    for key, items in groups.items():
        if not items:
            raise BlockError("no %s found in the filter or the core" % key)
    devices = sorted({(item[0], item[4]) for items in groups.values() for item in items})
    measured = dict(zip(devices, device_values(corner, folder, devices)))
    values = {}
    for key, items in groups.items():
        parts = [measured[(item[0], item[4])] for item in items]
        values[key] = sum(parts) if key.startswith("c") else 1 / sum(1 / p for p in parts)

    # estimated wire loads, and the synthesizer's vtune wire
    wires = {"c1": ("n1", "vss"), "c2": ("in", "vss"), "c3": ("vtune", "vss")}
    for key, (a, b) in wires.items():
        for item in between(found, "c", a, b):
            values[key] += spice_value(item[4])
    values["c3"] += 6e-15
    return values


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    hit = re.fullmatch(r"(%s)(meg|[fpnumk])?" % spice.NUMBER, text.strip().lower())
    if not hit:
        raise BlockError("value %r not understood" % text)
    return float(hit.group(1)) * scale.get(hit.group(2), 1.0)


def varactor_load(corner, folder, vtune, rv):
    """Capacitance that the varactor feed puts behind RV, from an AC run.

    The tank nodes are held at the core rail, so the admittance at vtune
    is RV in series with the varactors' gate capacitance.
    """
    deck = "\n".join([
        "varactor feed admittance", spice.includes(corner).rstrip(),
        "Vdd vdd 0 {vdd}", "Vcore vcore 0 {vcore}",
        "Va a vcore 0", "Vb b vcore 0",
        "Vt vtune 0 dc %.6g ac 1" % vtune,
        "Xvb vbias vcore vdd 0 vcobias",
        "Xcore a b vtune vcore vbias 0 vcocore",
        ".control", "ac lin 1 1meg 1meg",
        "let y = -i(vt)",
        "print real(1/y) imag(1/y)",
        ".endc", ".end", ""])
    log = spice.run(deck, folder, "varactor")
    values = re.findall(r"^\s*\S+\(1/y\)\s*=\s*(%s)" % spice.NUMBER, log, re.MULTILINE)
    if len(values) != 2:
        raise BlockError("varactor deck printed %d values" % len(values))
    real, imag = (float(v) for v in values)
    capacitance = -1 / (2 * np.pi * 1e6 * imag)
    if not (capacitance > 0 and real > 0):
        raise BlockError("varactor feed reads %.4g ohm, %.4g F" % (real, capacitance))
    return capacitance, real


def preset_points(corner, folder):
    """Preset levels and the resistance seen from C1's node at every code.

    Two operating points a code, without and with 10 uA into the pump
    node, give the level and the Thevenin resistance of the chain's tap
    and its switches; the current reaches C1's node through R1 and its
    bypass. Each op makes a plot of its own, so the first level is kept
    in a string variable. The result holds "levels" and "ohms" as lists over codes 0
    to 15, and "low", "mid" and "high" as (level, ohms) of codes 0, 8
    and 15.
    """
    lines = ["filter preset levels", spice.includes(corner).rstrip(),
             ".param code = 0",
             "Vdd vdd 0 {vdd}",
             "Vp p 0 {vdd}"]
    for bit in range(PRESET_BITS):
        lines.append("Vc%d c%d 0 {vdd*(floor(code/%d) - 2*floor(code/%d))}"
                     % (bit, bit, 1 << bit, 2 << bit))
    lines += ["Itest 0 in dc 0",
              "Xf in vtune p %s vdd 0 filter" % " ".join("c%d" % bit for bit in range(PRESET_BITS)),
              ".control"]
    for code in range(PRESET_CODES):
        lines += ["alterparam code = %d" % code, "reset",
                  "alter itest dc = 0", "op", "let level = v(xf.n1)", "set level = $&level",
                  "alter itest dc = 10e-6", "op", "let loaded = v(xf.n1)",
                  "echo preset %d $level $&loaded" % code]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, "preset")
    found = re.findall(r"^preset (\d+) (%s) (%s)\s*$" % (spice.NUMBER, spice.NUMBER), log, re.MULTILINE)
    if [int(code) for code, _, _ in found] != list(range(PRESET_CODES)):
        raise BlockError("preset deck printed codes %s" % [code for code, _, _ in found])
    levels = [float(level) for _, level, _ in found]
    ohms = [(float(loaded) - float(level)) / 10e-6 for _, level, loaded in found]
    rising = all(upper > lower for lower, upper in zip(levels, levels[1:]))
    if not (levels[0] > 0 and rising and all(value > 0 for value in ohms)):
        raise BlockError("preset levels %s V through %s ohm" % (levels, ohms))
    results = {"levels": levels, "ohms": ohms}
    for name, code in PRESET_NAMED.items():
        results[name] = (levels[code], ohms[code])
    return results


# =============================================================================
# pump
# =============================================================================

def _kit(corner):
    netlist = Path(corner["netlist"]).read_text()
    if re.search(r"^\s*\.subckt\s+sg13g2_buf_2\b", netlist, re.IGNORECASE | re.MULTILINE):
        return ""
    return ".include %s\n" % dtc.KIT_CELLS


def _code_bits(name, node, width, vdd_param="vdd"):
    """B sources that turn the voltage on NODE into WIDTH bits through kit buffers."""
    lines = []
    for bit in range(width):
        lines += ["B%s%d %s_raw%d 0 v = {%s}*(floor((v(%s)+0.5)/%d) - 2*floor((v(%s)+0.5)/%d))"
                  % (name, bit, name, bit, vdd_param, node, 1 << bit, node, 2 << bit),
                  "Xb%s%d %s%d %s_raw%d vdd 0 sg13g2_buf_2" % (name, bit, name, bit, name, bit)]
    return lines


def pump_deck(corner, code, source_on, sink_on):
    return "\n".join([
        "pump currents", spice.includes(corner).rstrip(), _kit(corner).rstrip(),
        "Vdd vdd 0 {vdd}", "Iref vdd iref %g" % BIAS_CURRENT,
        "Xbias iref ibias icml1 icml2 vdd 0 bias",
        "XMl1 icml1 icml1 0 0 sg13_lv_nmos %s" % DIODE,
        "XMl2 icml2 icml2 0 0 sg13_lv_nmos %s" % DIODE,
        "Vup upi 0 {vdd*%d}" % source_on, "Vupb upbi 0 {vdd*%d}" % (1 - source_on),
        "Vdn dni 0 {vdd*%d}" % sink_on, "Vdnb dnbi 0 {vdd*%d}" % (1 - sink_on),
        "Xbup up upi vdd 0 sg13g2_buf_2", "Xbupb upb upbi vdd 0 sg13g2_buf_2",
        "Xbdn dn dni vdd 0 sg13g2_buf_2", "Xbdnb dnb dnbi vdd 0 sg13g2_buf_2",
        "Vvref vrefs 0 0.4", "Rvref vrefs vref 1k",
        "Vcode code 0 %d" % code, *_code_bits("icp", "code", 6),
        "Xdut up upb dn dnb out ibias vref icp0 icp1 icp2 icp3 icp4 icp5 vdd 0 cp",
        "Vout out 0 0.575",
        ".options reltol=1e-5 noopiter",
        ".control",
        "dc vout 0 %.4f 0.025" % corner["vdd"],
        "wrdata window.dat i(vout)",
        "alter vout dc = 0.575",
        "dc vcode 0 63 1",
        "wrdata codes.dat i(vout)",
        ".endc", ".end", ""])


def pump_currents(corner, folder, code):
    """Source and sink currents from 0 V to vdd at icp CODE, and both at
    every one of the 64 icp codes at 0.575 V. Positive current leaves the
    pump.

    The sweep runs from rail to rail, so that the model's pump gives out
    where the circuit's does when acquisition drives vtune off the window.
    """
    folder = Path(folder)
    result = {}
    for name, on in (("source", (1, 0)), ("sink", (0, 1))):
        sub = folder / name
        spice.run(pump_deck(corner, code, *on), sub, name)
        vtune, current = spice.wrdata(sub / "window.dat", 1)
        codes, by_code = spice.wrdata(sub / "codes.dat", 1)
        sign = 1 if name == "source" else -1
        result[name] = sign * current
        result[name + "_codes"] = sign * by_code
        result["vtune"] = vtune
        result["codes"] = np.round(codes).astype(int)
    inside = (result["vtune"] >= WINDOW[0] - 1e-9) & (result["vtune"] <= WINDOW[1] + 1e-9)
    for name in ("source", "sink"):
        if not np.all(result[name][inside] > 0):
            raise BlockError("%s current is not positive over the window" % name)
    return result


# =============================================================================
# detector, DTC and oscillator
# =============================================================================

MODEL_TRIM_CODES = (32, 0, 63)
SAMPLER_RESOLVE = 1e-12


def _sampler_bench():
    spec = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches" / "sampler.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sampler_points(corner, folder):
    """Sampler decision point at mid trim, PFD balance point (equal up and
    dn pulses) and reset width, from one steered run of the sampler
    bench's deck (DTC and counters as drivers, pump behind the PFD).

    The run is the sampler bench's own in short: the trim's end codes at
    aligned edges, the net charge's line and the decision point at mid
    code within 1 ps, with no search at the nulling code. The skew of zero
    net charge and the trim step are returned as well; the model makes its
    own net charge from the pump's currents and the balance point.
    """
    from assay import sampler
    bench = _sampler_bench()
    local = dict(corner, dir=Path(folder))
    Path(folder).mkdir(parents=True, exist_ok=True)
    run = bench.Run(local, "model")
    try:
        codes = [bench.TRIM_MID] + list(MODEL_TRIM_CODES) + [bench.TRIM_MID] * len(bench.CHARGE)
        run.plan([0.0], codes[:1])
        run.plan([0.0] * len(MODEL_TRIM_CODES) + list(bench.CHARGE), codes[1:])

        # the two cycles after the place cycle still carry its charge, so
        # the line starts at the third; trim leaves the pump alone
        offset, _ = bench.locate(run, bench.TRIM_MID, SAMPLER_RESOLVE, 0.0, bench.SPAN)
        final = bench.cycles(run.finish(), run.count, run.half)
    finally:
        run.kill()

    probe = np.arange(1, 1 + len(MODEL_TRIM_CODES))
    lined = np.arange(2, len(codes))
    ends, shifts = sampler.trim_shifts(MODEL_TRIM_CODES, final["delay"][probe], bench.TRIM_MID)
    zero, _ = sampler.zero_charge_point(final["skew"][lined], final["charge"][lined],
                                        bench.POLARITY)
    balance, _ = sampler.balance_point(final["skew"][lined], final["up"][lined],
                                       final["dn"][lined])
    reset = 0.5 * (sampler.value_at(final["skew"][lined], final["up"][lined], balance)
                   + sampler.value_at(final["skew"][lined], final["dn"][lined], balance))
    step = (shifts[0] - shifts[-1]) / (ends[-1] - ends[0])
    return {"offset": offset, "balance": balance, "reset": reset, "zero_charge": zero,
            "trim_step": step}


# the upper single bits give their weights and the carries, the others the
# curvature; bits 0 to 3 are taken as binary
DTC_CODES = (0, 16, 32, 64, 128, 255, 256, 384, 511)


def dtc_points(corner, folder, codes=DTC_CODES):
    """Reference-path delay (ref_in to ref_d) at CODES, seconds."""
    table, _, _ = dtc.sweep(corner, folder, list(codes))
    return list(codes), np.asarray(table) * 1e-12


def tank_frequency(corner, band, vtune, folder):
    """Oscillator frequency at BAND and VTUNE, read as the vco bench reads it
    (a probe run, then a run with the bias nodes started at their settled
    levels)."""
    return oscillator.frequency(corner, band, vtune, folder)["f_hz"]
