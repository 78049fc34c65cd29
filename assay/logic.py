# =============================================================================
# logic.py  Icarus runs of the synthesizer logic
# =============================================================================
"""Compile the logic with a testbench in Icarus, run it and read its verdict."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# the package comes first, since every module imports it
SOURCES = ("synth_pkg.sv", "reset_sync.sv", "synchroniser.sv", "early_retime.sv",
           "registers.sv", "sequencer.sv", "freq_count.sv", "band_search.sv",
           "loop_gain.sv", "lock_detect.sv", "dsm.sv", "dtc_lms.sv", "balance_trim.sv",
           "synth_logic.sv")
TOP = "synth_logic"
TIMEOUT = 120


class LogicError(RuntimeError):
    pass


def design():
    """Paths of the logic's own sources, package first."""
    return [RTL / name for name in SOURCES]


def simulate(folder, top, sources, plusargs=(), timeout=TIMEOUT):
    """Compile SOURCES with TOP in FOLDER and run it; returns vvp's output.

    A missing tool, a compiler warning or error, a failed run or a time-out
    raises LogicError.
    """
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError("%s not found" % tool)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / (top + ".vvp")
    missing = [str(path) for path in sources if not Path(path).exists()]
    if missing:
        raise LogicError("missing source %s" % ", ".join(missing))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp)]
                              + [str(path) for path in sources],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or not vvp.exists():
        raise LogicError("iverilog failed:\n%s" % compiled.stdout)
    if "warning" in compiled.stdout.lower():
        raise LogicError("iverilog warned:\n%s" % compiled.stdout)
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError("%s ran past %d s" % (top, timeout))
    if run.returncode != 0:
        raise LogicError("%s failed:\n%s" % (top, run.stdout[-2000:]))
    return run.stdout


def verdict(output, name):
    """Checks and failures from a testbench's closing line; a missing line fails."""
    hit = re.search(r"^%s: (\d+) checks, (\d+) failures$" % re.escape(name), output, re.MULTILINE)
    if not hit:
        raise LogicError("no closing line from %s:\n%s" % (name, output[-2000:]))
    return int(hit.group(1)), int(hit.group(2))


def unknown_outputs(output):
    """Unknown output bits that the reset testbench reports.

    The line must appear exactly once, with at least one sample taken.
    """
    hits = re.findall(r"^synth_reset_tb: (\d+) unknown output bits of (\d+) in (\d+) samples$",
                      output, re.MULTILINE)
    if len(hits) != 1:
        raise LogicError("reset testbench gave %d result lines:\n%s" % (len(hits), output[-2000:]))
    unknown, width, samples = (int(field) for field in hits[0])
    if width == 0 or samples == 0 or unknown > width:
        raise LogicError("reset testbench result %r is not usable" % (hits[0],))
    return unknown


def reset_test(folder, sources=None):
    """Unknown output bits of the logic while reset is held and after it."""
    sources = list(sources) if sources is not None else design()
    output = simulate(folder, "synth_reset_tb", sources + [RTL / "tb/synth_reset_tb.sv"])
    return unknown_outputs(output)
