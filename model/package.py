# =============================================================================
# package.py  constants read from the logic's package
# =============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "synth_pkg.sv"

DECLARATION = re.compile(
    r"^\s*localparam\s+(int|real)\s+([A-Za-z_]\w*)\s*=\s*([^;]+?)\s*;\s*(//.*)?$")
VALUE = {"int": re.compile(r"^[-+]?\d+$"),
         "real": re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")}


class PackageError(ValueError):
    pass


def _number(kind, text, line):
    text = text.replace("_", "")
    if kind == "int":
        sized = re.fullmatch(r"(\d*)'([dhbo])([0-9a-fA-F]+)", text)
        if sized:
            base = {"d": 10, "h": 16, "b": 2, "o": 8}[sized.group(2)]
            return int(sized.group(3), base)
        if VALUE["int"].match(text):
            return int(text)
    elif VALUE["real"].match(text):
        return float(text)
    raise PackageError("line %d: %s value %r is not a plain number" % (line, kind, text))


def parse(text, names=None):
    """Constants of every 'localparam int/real NAME = value;' line.

    A line that starts a localparam but does not read as one fails, and so
    does any of NAMES that the text does not declare.
    """
    constants = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^\s*localparam\b", line):
            continue
        hit = DECLARATION.match(line)
        if not hit:
            raise PackageError("line %d: unreadable localparam: %s" % (number, line.strip()))
        kind, name, value = hit.group(1), hit.group(2), hit.group(3)
        if name in constants:
            raise PackageError("line %d: %s declared twice" % (number, name))
        constants[name] = _number(kind, value, number)
    missing = sorted(set(names or ()) - set(constants))
    if missing:
        raise PackageError("package declares no %s" % ", ".join(missing))
    return constants


def read_package(names=None, path=PACKAGE):
    path = Path(path)
    if not path.exists():
        raise PackageError("%s: no such package" % path)
    return parse(path.read_text(), names)
