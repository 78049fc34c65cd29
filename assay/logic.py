# =============================================================================
# logic.py  Icarus runs of the synthesizer logic
# =============================================================================
"""Compile the logic with a testbench in Icarus, run it and read its verdict."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as tree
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


# =============================================================================
# closed-loop bench around the model (cocotb)
# =============================================================================

LOOP_BENCH = RTL / "tb" / "cocotb"
LOOP_MODULE = "synth_loop_cases"
LOOP_TIMEOUT = 600

# cocotb's runner builds and runs in a child, so that a hung run can be stopped
DRIVER = """
import sys
from cocotb_tools.runner import get_runner
folder, module, top, sources = sys.argv[1:5]
cases = sys.argv[5:]
runner = get_runner("icarus")
runner.build(sources=sources.split(","), hdl_toplevel=top, build_dir=folder,
             timescale=("1ns", "1ps"), always=True)
runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
            testcase=cases or None, results_xml=folder + "/results.xml", timescale=("1ns", "1ps"))
"""


def loop_cases(module=LOOP_BENCH / (LOOP_MODULE + ".py")):
    """Case names of the closed-loop bench, in file order."""
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", Path(module).read_text(),
                      re.MULTILINE)


def loop_verdict(results_xml, records, expected):
    """(cases, failures) from cocotb's results and the cases' own records.

    Every check that failed counts, and so does a case that failed with no
    failed check of its own (a crash) or that is missing from the results.
    An unreadable results file or record raises LogicError.
    """
    try:
        root = tree.fromstring(results_xml)
    except tree.ParseError as error:
        raise LogicError("cocotb results unreadable: %s" % error)
    outcome = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = failed
    checks = {}
    for number, line in enumerate(records.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name = record["case"]
            checks[name] = [(str(text), passed) for text, passed in record["checks"]]
        except (ValueError, KeyError, TypeError) as error:
            raise LogicError("record line %d unreadable: %s" % (number, error))
        if any(not isinstance(passed, bool) for _, passed in checks[name]):
            raise LogicError("record line %d: a check without a verdict" % number)
    ran = [name for name in expected if name in outcome]
    if not ran:
        raise LogicError("no case of %s in the cocotb results" % ", ".join(expected))
    failures = len(expected) - len(ran)
    for name in ran:
        missed = sum(1 for _, passed in checks.get(name, []) if not passed)
        if outcome[name] and missed == 0:
            missed = 1
        if not outcome[name] and (name not in checks or not checks[name]):
            missed = 1
        failures += missed
    return len(ran), failures


def loop_bench(folder, cases=None, sources=None, timeout=LOOP_TIMEOUT):
    """Run the closed-loop cases in FOLDER; returns (cases, failures, log)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError("%s not found" % tool)
    sources = list(sources) if sources is not None else design()
    missing = [str(path) for path in sources if not Path(path).exists()]
    if missing:
        raise LogicError("missing source %s" % ", ".join(missing))
    expected = list(cases) if cases else loop_cases()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.jsonl"
    records.write_text("")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    # cocotb's runner behaves otherwise when it finds itself under pytest
    env = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    paths = [str(LOOP_BENCH), str(ROOT)] + ([env["PYTHONPATH"]] if env.get("PYTHONPATH") else [])
    env.update(LOGIC_RECORDS=str(records), PYTHONPATH=os.pathsep.join(paths))
    command = [sys.executable, "-c", DRIVER, str(folder), LOOP_MODULE, TOP,
               ",".join(str(Path(path).resolve()) for path in sources)] + list(cases or [])

    # vvp runs below the runner, so a time-out ends the whole group
    with subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, start_new_session=True) as run:
        try:
            log, _ = run.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(run.pid, signal.SIGKILL)
            run.communicate()
            raise LogicError("closed-loop bench ran past %d s" % timeout)
    if not results.exists():
        raise LogicError("closed-loop bench gave no results:\n%s" % log[-3000:])
    count, failures = loop_verdict(results.read_text(), records.read_text(), expected)
    return count, failures, log


def loop_lines(records):
    """Readable lines of the cases' checks and notes."""
    lines = []
    for line in records.splitlines():
        if not line.strip():
            continue
        record = json.loads(line)
        for text, passed in record["checks"]:
            lines.append("%s %s: %s" % ("pass" if passed else "MISS", record["case"], text))
        for text in record["notes"]:
            lines.append("note %s: %s" % (record["case"], text))
    return lines
