# =============================================================================
# spice.py  ngspice runs for the command benches
# =============================================================================
"""Run ngspice decks in a folder of their own and read back their results.

Command benches get the corner's model header and the cells from signoff
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; every deck written here
includes both, so the netlist simulated is the one signoff lists.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FAILURES = (
    r"^\s*error",
    r"simulation interrupted",
    r"timestep too small",
    r"no simulations run",
    r"could not find",
    r"unable to find definition",
    r"singular matrix",
    r"too many iterations without convergence",
)


class SimError(RuntimeError):
    pass


# corner environment
def corner():
    """Corner name, header and netlist that signoff hands a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(k)]
    if missing:
        raise SimError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vcore": float(os.environ.get("SIGNOFF_VCORE", "nan")),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    lines += ["osdi %s" % (pdk / "libs.tech/ngspice/osdi" / name) for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# one run
def run(deck, folder, name="run", timeout=1800, cpu=None):
    """Write DECK as FOLDER/NAME.sp, run it in batch mode and return the log.

    Raises SimError on a non-zero exit, a time-out or an error line in the log.
    The run's own CPU seconds are appended to the list CPU when one is given;
    they are read from the child alone, so runs made side by side by threads
    of one bench keep their own counts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log = folder / (name + ".log")
    env = dict(os.environ, HOME=str(folder))
    with open(log, "wb") as out:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                proc.kill()
                os.wait4(proc.pid, 0)
                proc.returncode = -9
                raise SimError("%s: time-out after %d s" % (path, timeout))
            time.sleep(0.05)
    proc.returncode = os.waitstatus_to_exitcode(status)
    if cpu is not None:
        cpu.append(usage.ru_utime + usage.ru_stime)
    text = log.read_bytes().decode(errors="replace")
    if proc.returncode != 0:
        raise SimError("%s: ngspice exit %d, see %s" % (path, proc.returncode, log))
    for pattern in FAILURES:
        hit = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise SimError("%s: %s (see %s)" % (path, line.strip(), log))
    return text


# steered run
STEERED_FAILURES = tuple(p for p in FAILURES if p != r"simulation interrupted")


class Session:
    """One ngspice transient that the bench steers between stops.

    Commands go to ngspice's standard input. Its output to the log is
    block-buffered, so every batch of commands ends by writing a marker
    file, and the bench waits for that file. The checks of run() apply
    to the log of every batch and to the exit, except for the lines that
    report a stop. ngspice reports a stop as an interrupted run, with the
    last error message of its operating point (often "too many iterations"
    from a gmin step that failed before source stepping succeeded), so the
    bench checks how far each run came instead.
    """

    def __init__(self, deck, folder, name="run", timeout=1800, cpu=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        self.name = name
        self.cpu = cpu
        self.path = self.folder / (name + ".sp")
        self.path.write_text(deck)
        self.log = self.folder / (name + ".log")
        self.batches = 0
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        env = dict(os.environ, HOME=str(self.folder))
        self.out = open(self.log, "wb")
        self.proc = subprocess.Popen(["ngspice", "-i", self.path.name], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=self.out,
                                     stderr=subprocess.STDOUT)
        self.command("set noaskquit")

    def command(self, *lines):
        """Send LINES and wait until ngspice has carried them out."""
        self.batches += 1
        marker = self.folder / ("%s.done%d" % (self.name, self.batches))
        if marker.exists():
            marker.unlink()
        text = "\n".join(list(lines) + ["echo done > %s" % marker.name]) + "\n"
        try:
            self.proc.stdin.write(text.encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice left before '%s'" % lines[0])
        while not (marker.exists() and marker.stat().st_size > 0):
            if self.proc.poll() is not None:
                self._fail("ngspice exit %d during '%s'" % (self.proc.returncode, lines[0]))
            if time.monotonic() > self.deadline:
                self._fail("time-out after %d s" % self.timeout)
            time.sleep(0.02)
        marker.unlink()
        self._check()

    def close(self):
        """Quit ngspice and add its CPU seconds to the bench's list."""
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        left = max(self.deadline - time.monotonic(), 1.0)
        end = time.monotonic() + left
        while True:
            pid, status, usage = os.wait4(self.proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > end:
                self._fail("time-out after %d s" % self.timeout)
            time.sleep(0.05)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.out.close()
        if self.cpu is not None:
            self.cpu.append(usage.ru_utime + usage.ru_stime)
        if self.proc.returncode != 0:
            raise SimError("%s: ngspice exit %d, see %s"
                           % (self.path, self.proc.returncode, self.log))
        self._check()

    def _check(self):
        text = self.log.read_bytes().decode(errors="replace")
        text = re.sub(r"^doAnalyses:.*$", "", text, flags=re.MULTILINE)
        for pattern in STEERED_FAILURES:
            hit = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
            if hit:
                line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
                self._fail("%s (see %s)" % (line.strip(), self.log))

    def _fail(self, message):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.out.close()
        raise SimError("%s: %s" % (self.path, message))


def includes(c):
    """Header and cells of the corner, as deck lines."""
    return ".include %s\n.include %s\n" % (c["header"], c["netlist"])


# results
def wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors against one scale.

    wrdata writes the scale before every vector, so the file has 2 x COLUMNS
    numbers a row; the scale is returned first.
    """
    path = Path(path)
    if not path.exists():
        raise SimError("%s: no data written" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise SimError("%s: expected %d columns, found %s" % (path, 2 * columns, data.shape))
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measured(log, name):
    """Value of a '.meas' or 'print' result NAME in an ngspice log."""
    hit = re.search(r"^\s*%s\s*=\s*(%s)" % (re.escape(name), NUMBER), log,
                    re.IGNORECASE | re.MULTILINE)
    if not hit:
        raise SimError("measure %s missing from the log" % name)
    return float(hit.group(1))


def figure(name, value, digits=6):
    """Print one figure for signoff, 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SimError("figure %s has no finite value" % name)
    print("%s = %.*g" % (name, digits, value), flush=True)
