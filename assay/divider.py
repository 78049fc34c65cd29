# =============================================================================
# divider.py  divider cycle counts against the swallow schedule
# =============================================================================

import numpy as np

PROGRAM = 7
PRESCALE = 4


def _series(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("%s: expected a non-empty 1-D series" % name)
    if not np.all(np.isfinite(values)):
        raise ValueError("%s: non-finite value" % name)
    if length is not None and values.size != length:
        raise ValueError("%s: %d values, expected %d" % (name, values.size, length))
    return values


# edges
def crossings(time, voltage, level, rising=True):
    """Times at which VOLTAGE crosses LEVEL, by linear interpolation."""
    time = _series("time", time)
    voltage = _series("voltage", voltage, time.size)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time: not strictly increasing")
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def modulus(swallow):
    """Oscillator cycles in one divider cycle for swallow count S."""
    if swallow not in (0, 1, 2):
        raise ValueError("swallow count %r outside 0 to 2" % (swallow,))
    return PRESCALE * PROGRAM + swallow


def swallow_at(time, change_times, values):
    """Swallow count in force at TIME for a step schedule.

    values[0] holds before change_times[0], values[k + 1] after change_times[k].
    """
    change_times = np.asarray(change_times, dtype=float)
    if len(values) != change_times.size + 1:
        raise ValueError("schedule: need one more value than change times")
    return values[int(np.searchsorted(change_times, time, side="right"))]


# cycle check
def check(div_edges, f_in, change_times, values, guard):
    """Compare every divider cycle with the schedule.

    The swallow count in force at rising edge k-1 sets the cycle that ends at
    edge k. A cycle whose length is not within a quarter oscillator period of
    a whole count, or whose opening edge lies within GUARD of a schedule
    change, is a miss. Returns counts, expected counts and the miss count.
    """
    edges = _series("div_edges", div_edges)
    if edges.size < 2:
        raise ValueError("div_edges: fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("div_edges: not strictly increasing")
    if not (np.isfinite(f_in) and f_in > 0):
        raise ValueError("f_in: must be a positive frequency")
    if not (np.isfinite(guard) and guard >= 0):
        raise ValueError("guard: must be a non-negative time")
    change_times = np.asarray(change_times, dtype=float)
    if change_times.size and (not np.all(np.isfinite(change_times))
                              or np.any(np.diff(change_times) <= 0)):
        raise ValueError("change_times: not finite and increasing")
    for value in values:
        modulus(value)

    cycles = np.diff(edges) * f_in
    counts = np.rint(cycles).astype(int)
    whole = np.abs(cycles - counts) < 0.25
    expected = np.array([modulus(swallow_at(t, change_times, values))
                         for t in edges[:-1]])
    if change_times.size:
        gap = np.min(np.abs(edges[:-1, None] - change_times[None, :]), axis=1)
    else:
        gap = np.full(edges.size - 1, np.inf)
    right = whole & (counts == expected) & (gap > guard)
    return {"counts": counts, "expected": expected,
            "misses": int(np.count_nonzero(~right))}


# release
def release_error(time, ref, div, run, level):
    """First div edge after run rises, less the next ref edge, and that edge.

    Every edge is a rising crossing of LEVEL. run must rise exactly once,
    within a quarter reference period after a ref edge, and a ref edge and
    a div edge must follow it.
    """
    ref_edges = crossings(time, ref, level)
    div_edges = crossings(time, div, level)
    run_edges = crossings(time, run, level)
    if run_edges.size != 1:
        raise ValueError("run rises %d times, expected once" % run_edges.size)
    release = run_edges[0]
    before = ref_edges[ref_edges <= release]
    after = ref_edges[ref_edges > release]
    if before.size < 2 or after.size == 0:
        raise ValueError("release not framed by ref edges")
    period = before[-1] - before[-2]
    if release - before[-1] > 0.25 * period:
        raise ValueError("run rises %.3g s after the last ref edge, not on it"
                         % (release - before[-1]))
    later = div_edges[div_edges > release]
    if later.size == 0:
        raise ValueError("no div edge after the release")
    return later[0] - after[0], after[0]


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = _series("values", values)
    return float(values[np.argmax(np.abs(values))])


def phase_bound(errors, period):
    """Largest magnitude the error can take at any oscillator phase.

    The error of a release moves with the oscillator's phase at the ref
    edge over an interval one PERIOD long, which must hold every measured
    error, so it lies within [max - period, min + period].
    """
    errors = _series("errors", errors)
    if not (np.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    if errors.max() - errors.min() >= period:
        raise ValueError("errors spread over more than one period")
    return max(abs(errors.max() - period), abs(errors.min() + period))


# deck support
RELEASE_FLOPS = ("xrel1", "xrel2")


def release_ics(pfd, vdd):
    """.ic lines that start both release flip-flops of the detector PFD set.

    A bench that starts in lock needs run high from time zero, and an
    operating point leaves a kit flip-flop in either state. Each storage
    node is held by its name in the kit cell (net5 and net2 the slave,
    net4 and net6 the master, which holds the same level as D is high).
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive voltage")
    if not pfd or pfd.endswith("."):
        raise ValueError("detector instance path %r" % (pfd,))
    held = {"net5": vdd, "net2": 0.0, "net4": vdd, "net6": 0.0}
    return [".ic v(%s.%s.%s)=%.6g" % (pfd, flop, node, value)
            for flop in RELEASE_FLOPS for node, value in sorted(held.items())]


def inner_nodes(netlist, cell):
    """Nodes of subcircuit CELL in the NETLIST text other than its ports.

    Device lines are read as the kit writes them: an X line lists its nodes
    ahead of the model name and the first parameter, a C or R line its two.
    """
    lines = iter(netlist.splitlines())
    ports = None
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = set(fields[2:])
            break
    if ports is None:
        raise ValueError("subcircuit %s not found" % cell)
    nodes = set()
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*+;":
            continue
        if fields[0].lower() == ".ends":
            return sorted(nodes - ports)
        if fields[0][0] in "Xx":
            names = [f for f in fields[1:] if "=" not in f][:-1]
        elif fields[0][0] in "CcRr":
            names = fields[1:3]
        else:
            continue
        nodes.update(names)
    raise ValueError("subcircuit %s has no .ends" % cell)
