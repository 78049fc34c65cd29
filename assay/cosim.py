# =============================================================================
# cosim.py  modulator co-simulation in ngspice through d_cosim
# =============================================================================
"""Build the modulator for ngspice's d_cosim, place it in a deck and read
back the swallow count and DTC code that it wrote on every falling edge.

The Verilog top is rtl/tb/dsm_cosim.sv, a wrapper for simulation only. Its
register values reach Icarus as plusargs, and it writes dsm.log into the
folder where ngspice runs.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("dsm.sv", "loop_regs.sv", "tb/dsm_cosim.sv")
TOP = "dsm_cosim"
VVP = "dsm_cosim.vvp"
LOG = "dsm.log"


class CosimError(RuntimeError):
    pass


# =============================================================================
# registers
# =============================================================================

# name: (bits, value at reset of the stand-in)
REGISTERS = {
    "nint":   (5, 28),
    "frac":   (20, 1 << 19),
    "gain":   (16, 240 << 7),
    "offset": (9, 375),
    "band":   (4, 8),
    "icp":    (5, 16),
    "trim":   (6, 32),
    "preset": (1, 0),
}

FRACTION_BITS = 20
RESIDUE_BITS = 12
GAIN_FRACTION = 7


def registers(**values):
    """Full register set, defaults filled in, each value checked."""
    unknown = set(values) - set(REGISTERS)
    if unknown:
        raise CosimError("unknown register %s" % ", ".join(sorted(unknown)))
    result = {}
    for name, (bits, default) in REGISTERS.items():
        value = values.get(name, default)
        try:
            whole = int(value)
        except (TypeError, ValueError):
            whole = None
        if whole is None or whole != value:
            raise CosimError("register %s = %r is not an integer" % (name, value))
        value = whole
        if not 0 <= value < (1 << bits):
            raise CosimError("register %s = %d does not fit %d bits" % (name, value, bits))
        result[name] = value
    if not 28 <= result["nint"] <= 29:
        raise CosimError("nint %d outside 28 to 29" % result["nint"])
    return result


def ratio_registers(ratio, codes_per_period, centre=255.5):
    """Registers for a division ratio and a DTC gain in codes per oscillator period.

    The offset places the middle of the code swing at CENTRE.
    """
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * (1 << FRACTION_BITS)))
    if frac == 1 << FRACTION_BITS:
        nint, frac = nint + 1, 0
    gain = int(round(codes_per_period * (1 << GAIN_FRACTION)))
    offset = int(round(centre + codes_per_period / 2))
    return registers(nint=nint, frac=frac, gain=gain, offset=offset)


# =============================================================================
# build
# =============================================================================

def build(folder):
    """Compile the co-simulation top with Icarus into FOLDER and return the vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)]
    command += [str(RTL / name) for name in SOURCES]
    proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not target.exists():
        raise CosimError("iverilog failed:\n%s" % proc.stdout.decode(errors="replace"))
    return target.resolve()


# =============================================================================
# deck lines
# =============================================================================

# d_cosim lists each Verilog port most significant bit first
INPUTS = ("clk_ref", "rst_n", "early")
OUTPUTS = (["s1", "s0"] + ["code%d" % k for k in range(8, -1, -1)]
           + ["band%d" % k for k in range(3, -1, -1)]
           + ["icp%d" % k for k in range(4, -1, -1)]
           + ["trim%d" % k for k in range(5, -1, -1)] + ["preset"])


def netlist(vvp, regs=None, clk_ref="clk_ref", early=None, rst_n=None, nodes=None,
            vdd="vdd", vss="0", name="logic", threshold="{vdd/2}", high="{vdd}",
            edge=50e-12, warmup=0):
    """Deck lines that run the modulator on CLK_REF and drive the logic outputs.

    Every output leaves through a dac_bridge into a kit sg13g2_buf_2 on VDD,
    whose output is the analog node that NODES names (by default the port
    bit name, such as code3), and every input pin is loaded by the input of
    a kit sg13g2_buf_2. EARLY is the sampler output, and with None the
    input is held low; RST_N with None is held high. THRESHOLD and HIGH are
    deck expressions for the input threshold and the bridge high level, and
    EDGE is the bridge's rise and fall time into the buffers. WARMUP steps
    are taken in the first 50 ps, while CLK_REF must hold its level, so that
    a run started in lock sees S and code of a running modulator at once.
    """
    regs = registers(**(regs or {}))
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(OUTPUTS)
    if unknown:
        raise CosimError("no logic output %s" % ", ".join(sorted(unknown)))
    # ngspice lowercases sim_args and reads any name=value in them as a
    # parameter, so such paths are refused here
    vvp = str(vvp)
    if vvp != vvp.lower() or any(c in vvp for c in ' "={}'):
        raise CosimError("vvp path %r cannot be passed to d_cosim; build into the run "
                         "folder and give the bare file name" % vvp)

    analog_in = [clk_ref, rst_n if rst_n else vdd, early if early else vss]
    digital_in = ["%s_d_%s" % (name, port) for port in INPUTS]
    digital_out = ["%s_d_%s" % (name, port) for port in OUTPUTS]
    bridged = ["%s_a_%s" % (name, port) for port in OUTPUTS]

    if int(warmup) != warmup or not 0 <= warmup <= 20:
        raise CosimError("warmup %r outside 0 to 20 steps" % warmup)
    plusargs = " ".join('"+%s=%d"' % item for item in list(regs.items()) + [("warmup", warmup)])

    lines = ["* %s: modulator in Icarus" % name]
    lines += wrapped("a%s_in" % name, analog_in, digital_in, "%s_input" % name)
    lines += [".model %s_input adc_bridge in_low=%s in_high=%s rise_delay=1e-12 fall_delay=1e-12"
              % (name, threshold, threshold)]
    lines += wrapped("a%s" % name, digital_in, digital_out, "%s_model" % name)
    lines += ['.model %s_model d_cosim simulation="ivlng" delay=1e-12' % name,
              '+ sim_args=["%s" %s]' % (vvp, plusargs)]
    lines += wrapped("a%s_out" % name, digital_out, bridged, "%s_output" % name)
    lines += [".model %s_output dac_bridge out_low=0 out_high=%s out_undef=0 t_rise=%g t_fall=%g"
              % (name, high, edge, edge)]
    for port, source in zip(OUTPUTS, bridged):
        lines.append("x%s_%s %s %s %s %s sg13g2_buf_2"
                     % (name, port, nodes.get(port, port), source, vdd, vss))

    # the bridges draw no current, so a kit buffer input stands for each pin
    for port, node in zip(INPUTS, (clk_ref, rst_n, early)):
        if node:
            lines.append("x%s_pin_%s %s_p_%s %s %s %s sg13g2_buf_2"
                         % (name, port, name, port, node, vdd, vss))
    return lines


def wrapped(instance, inputs, outputs, model, width=8):
    """An XSPICE instance with two vector ports, WIDTH nodes a line."""
    lines = [instance]
    for vector in (inputs, outputs):
        chunks = [" ".join(vector[k:k + width]) for k in range(0, len(vector), width)]
        chunks[0] = "[" + chunks[0]
        chunks[-1] += "]"
        lines += ["+ " + chunk for chunk in chunks]
    lines.append("+ " + model)
    return lines


# =============================================================================
# log and reference
# =============================================================================

COLUMNS = ("edge", "time", "stepped", "s", "code", "residue", "early")


def read_log(folder):
    """Steps that the modulator logged in FOLDER, one entry a falling edge.

    Returns a dict of arrays named by COLUMNS (time in seconds) and the
    registers that the Verilog side read. S and code are the values that the
    edge wrote, and early is the sampler output at that edge, which is its
    decision on the reference edge half a period before.
    """
    path = Path(folder) / LOG
    if not path.exists():
        raise CosimError("%s: no modulator log" % path)
    text = path.read_text()
    header = re.search(r"^# registers (.*)$", text, re.MULTILINE)
    if not header:
        raise CosimError("%s: register line missing" % path)
    words = header.group(1).split()
    try:
        regs = {words[k]: int(words[k + 1]) for k in range(0, len(words), 2)}
    except (IndexError, ValueError):
        raise CosimError("%s: garbled register line" % path)
    if set(regs) != set(REGISTERS):
        raise CosimError("%s: registers %s" % (path, sorted(regs)))

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CosimError("%s:%d: unknown or garbled value in %r" % (path, number, line))
        if len(values) != len(COLUMNS):
            raise CosimError("%s:%d: %d fields, expected %d" % (path, number, len(values), len(COLUMNS)))
        rows.append(values)
    if not rows:
        raise CosimError("%s: no falling edge logged" % path)

    data = np.array(rows)
    result = {column: data[:, k].astype(int) for k, column in enumerate(COLUMNS)}
    result["time"] = data[:, 1] * 1e-9
    result["registers"] = regs
    if np.any(np.diff(result["edge"]) != 1):
        raise CosimError("%s: falling edges missing from the log" % path)
    return result


SHIFT = RESIDUE_BITS + GAIN_FRACTION
HALF = 1 << (SHIFT - 1)
CODE_TOP = 511


def shaped(residue, gain, offset, carried=HALF):
    """DTC code for a residue and the fraction that the step carries on.

    The modulator floors gain x residue plus the fraction CARRIED from the
    step before (first-order error feedback). It starts at one half, so a
    first step rounds to nearest. The bow input of the logic is zero here.
    """
    residue = np.asarray(residue, dtype=np.int64)
    top = residue >> (FRACTION_BITS - RESIDUE_BITS)
    total = gain * top + carried
    code = np.clip(offset - (total >> SHIFT), 0, CODE_TOP)
    return code, total & ((1 << SHIFT) - 1)


def code_of(residue, gain, offset, carried=HALF):
    """DTC code for a residue, as the modulator rounds and clamps it."""
    return shaped(residue, gain, offset, carried)[0]


def expected(regs, stepped):
    """S, code and residue after every falling edge, given which edges stepped.

    S of a step is written on its own edge and its code on the next one. An
    edge that did not step follows a reset, which clears the modulator and
    its carried fraction.
    """
    regs = registers(**regs)
    base = regs["nint"] - 28
    residue = 0
    carried = HALF
    s = np.zeros(len(stepped), dtype=int)
    code = np.zeros(len(stepped), dtype=int)
    residues = np.zeros(len(stepped), dtype=int)
    for k, step in enumerate(stepped):
        if not step:
            residue, carried = 0, HALF
            continue
        code[k], carried = shaped(residue, regs["gain"], regs["offset"], carried)
        total = residue + regs["frac"]
        s[k] = base + (total >> FRACTION_BITS)
        residue = total & ((1 << FRACTION_BITS) - 1)
        residues[k] = residue
    return {"s": s, "code": code, "residue": residues}


def mismatches(log, regs=None):
    """Falling edges whose logged S, code or residue differ from the reference.

    REGS, when given, must also match what the Verilog side read.
    """
    if regs is not None:
        regs = registers(**regs)
        if regs != log["registers"]:
            raise CosimError("logic read %s, deck asked %s" % (log["registers"], regs))
    reference = expected(log["registers"], log["stepped"])
    wrong = np.zeros(len(log["edge"]), dtype=bool)
    for column in ("s", "code", "residue"):
        wrong |= log[column] != reference[column]
    return list(log["edge"][wrong])
