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


def expected_count(cycles, swallow):
    """Prescaler output cycles in CYCLES oscillator cycles at swallow count S.

    The divider passes PROGRAM prescaler cycles for every 4 x PROGRAM + S
    oscillator cycles, so S = 0 gives a quarter of the oscillator cycles.
    """
    if not (np.isfinite(cycles) and cycles >= 0):
        raise ValueError("cycles must be a non-negative number")
    return cycles * divider.PROGRAM / divider.modulus(swallow)


def window_edges(time, voltage, vdd):
    """Rising and falling vdd / 2 crossings of a single window pulse."""
    rising = divider.crossings(time, voltage, 0.5 * vdd)
    falling = divider.crossings(time, voltage, 0.5 * vdd, rising=False)
    if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
        raise ValueError("window: %d rising and %d falling edges, expected one pulse"
                         % (rising.size, falling.size))
    return rising[0], falling[0]
