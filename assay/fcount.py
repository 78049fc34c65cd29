# =============================================================================
# fcount.py  frequency counter readout and expected count
# =============================================================================

import numpy as np

from assay import divider

BITS = 10
LEAST_EDGES = 8


def read_count(levels, vdd, margin=0.2):
    """Count held on count[9:0], LEVELS given count0 first.

    A bit closer to vdd / 2 than MARGIN x vdd is no logic level and fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,):
        raise ValueError("expected %d bit levels, got shape %s" % (BITS, levels.shape))
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive voltage")
    if not np.all(np.isfinite(levels)):
        raise ValueError("bit level is not finite")
    unclear = np.abs(levels - 0.5 * vdd) < margin * vdd
    if np.any(unclear):
        raise ValueError("count bit %d at %.3f V is no logic level"
                         % (int(np.argmax(unclear)), levels[np.argmax(unclear)]))
    bits = (levels > 0.5 * vdd).astype(int)
    return int(np.sum(bits << np.arange(BITS)))


def oscillator_cycles(time, differential, start, stop):
    """Mean frequency and oscillator cycles from START to STOP.

    The frequency is taken from the rising zero crossings of the tank's
    differential voltage that lie inside the span.
    """
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError("span must be finite and increasing")
    edges = divider.crossings(time, differential, 0.0)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < LEAST_EDGES:
        raise ValueError("%d oscillator edges in the span, need %d" % (inside.size, LEAST_EDGES))
    freq = (inside.size - 1) / (inside[-1] - inside[0])
    return freq, freq * (stop - start)


def prescaler_count(oscillator_edges, prescaler_edges, start, stop, swallow):
    """Prescaler output cycles from START to STOP, built from oscillator cycles.

    Every prescaler cycle about the span is measured in oscillator cycles
    between its rising edges and must be a whole PRESCALE or, when S is
    above 0, PRESCALE + 1 cycles. A cycle cut by START or STOP adds the share
    of its oscillator cycles that lies inside. Returns the count and the
    cycle lengths.
    """
    oscillator_edges = _edges("oscillator edges", oscillator_edges)
    prescaler_edges = _edges("prescaler edges", prescaler_edges)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError("span must be finite and increasing")
    divider.modulus(swallow)
    allowed = [divider.PRESCALE] + ([divider.PRESCALE + 1] if swallow else [])

    # prescaler edges that bracket the span
    first = np.searchsorted(prescaler_edges, start, side="right") - 1
    last = np.searchsorted(prescaler_edges, stop, side="left")
    if first < 0 or last >= prescaler_edges.size:
        raise ValueError("prescaler edges do not bracket the span")
    edges = prescaler_edges[first:last + 1]
    if edges[0] < oscillator_edges[0] or edges[-1] > oscillator_edges[-1]:
        raise ValueError("oscillator edges do not bracket the prescaler cycles")

    # prescaler cycles in oscillator cycles
    index = np.arange(oscillator_edges.size)
    phase = np.interp(edges, oscillator_edges, index)
    lengths = np.diff(phase)
    for length in lengths:
        whole = int(round(length))
        if whole not in allowed or abs(length - whole) > 0.25:
            raise ValueError("prescaler cycle of %.2f oscillator cycles at S %d"
                             % (length, swallow))

    ends = np.interp([start, stop], oscillator_edges, index)
    count = np.interp(ends, phase, np.arange(phase.size))
    return count[1] - count[0], lengths


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("%s: need at least two" % name)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("%s: not finite and increasing" % name)
    return edges


def window_edges(time, voltage, vdd):
    """Rising and falling vdd / 2 crossings of a single window pulse."""
    rising = divider.crossings(time, voltage, 0.5 * vdd)
    falling = divider.crossings(time, voltage, 0.5 * vdd, rising=False)
    if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
        raise ValueError("window: %d rising and %d falling edges, expected one pulse"
                         % (rising.size, falling.size))
    return rising[0], falling[0]
