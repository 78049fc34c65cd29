# =============================================================================
# measure.py  edge, count, charge and settling measures
# =============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# input checks
def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value differ in shape: %s, %s" % (t.shape, v.shape))
    if t.size < 2:
        raise MeasureError("trace has %d points" % t.size)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _times(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("%s: not a finite list of times" % name)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("%s: times not increasing" % name)
    return x


# threshold crossings
def edges(t, v, threshold, rising=True, least=1, after=None):
    """Times at which V crosses THRESHOLD, interpolated between samples.

    Rising edges by default. Raises if fewer than LEAST are found.
    """
    t, v = _trace(t, v)
    above = v > threshold
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[hits], v[hits + 1]
    times = t[hits] + (threshold - v0) / (v1 - v0) * (t[hits + 1] - t[hits])
    if after is not None:
        times = times[times >= after]
    if times.size < least:
        raise MeasureError("%d %s edges through %g, %d needed"
                           % (times.size, "rising" if rising else "falling",
                              threshold, least))
    return times


# oscillator cycles per divider cycle
def counts(fast, slow):
    """Edges of FAST in each interval [slow[k], slow[k+1])."""
    fast = _times(fast, "fast edges")
    slow = _times(slow, "slow edges")
    if slow.size < 2:
        raise MeasureError("need two slow edges for one cycle, got %d" % slow.size)
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("fast edges do not span the slow cycles")
    index = np.searchsorted(fast, slow, side="left")
    return np.diff(index)


# pump charge
def charge(t, i, bounds):
    """Integral of I over each interval between successive BOUNDS."""
    t, i = _trace(t, i)
    bounds = _times(bounds, "bounds")
    if bounds.size < 2:
        raise MeasureError("need two bounds for one interval")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("bounds outside the trace")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    k = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 2)
    step = t[k + 1] - t[k]
    slope = np.divide(i[k + 1] - i[k], step, out=np.zeros_like(step), where=step > 0)
    h = bounds - t[k]
    at = cumulative[k] + h * (i[k] + 0.5 * slope * h)
    return np.diff(at)


def signs(values, dead=0.0):
    """-1, 0 or +1 for each value, 0 within +/-DEAD."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to sign")
    return np.where(np.abs(values) <= dead, 0, np.sign(values)).astype(int)


# phase error
def phase_errors(div, ref, window):
    """DIV edge minus the nearest REF edge, for every DIV edge.

    Every pair must lie within WINDOW of each other.
    """
    div = _times(div, "divider edges")
    ref = _times(ref, "reference edges")
    if div.size == 0 or ref.size == 0:
        raise MeasureError("no edges to pair")
    if ref.size == 1:
        nearest = np.full(div.shape, ref[0])
    else:
        index = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
        left, right = ref[index - 1], ref[index]
        nearest = np.where(np.abs(div - left) <= np.abs(div - right), left, right)
    error = div - nearest
    if np.any(np.abs(error) > window):
        worst = error[np.argmax(np.abs(error))]
        raise MeasureError("edge pair %.4g s apart, beyond the %.4g s window" % (worst, window))
    return error


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values[np.argmax(np.abs(values))])


# settling
def settling(times, errors, band, tail=20):
    """Time after which ERRORS stay within BAND of their final value.

    The final value is the mean of the last TAIL samples. Returns
    (time, final); time is inf when the tail itself strays beyond BAND.
    """
    times = _times(times, "sample times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("errors do not match their times")
    if band <= 0:
        raise MeasureError("band must be positive")
    if times.size < tail + 1 or tail < 1:
        raise MeasureError("%d samples, more than the %d-sample tail needed"
                           % (times.size, tail))
    final = float(np.mean(errors[-tail:]))
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return float(times[0]), final
    last = outside[-1]
    if last >= times.size - tail:
        return float("inf"), final
    return float(times[last + 1]), final


# cycle means
def means(t, v, bounds):
    """Time average of V over each interval between successive BOUNDS."""
    bounds = _times(bounds, "bounds")
    return charge(t, v, bounds) / np.diff(bounds)


# oscillator frequency
def edge_frequency(times):
    """Rate of evenly spaced edges, from the least-squares slope of time on count."""
    times = _times(times, "edge times")
    if times.size < 3:
        raise MeasureError("need three or more edges for a frequency, got %d" % times.size)
    slope = np.polyfit(np.arange(times.size, dtype=float), times - times[0], 1)[0]
    return 1.0 / slope


# lock point
def balance(errors, charges, gain):
    """Phase error at which the pump's net charge in a cycle is zero.

    ERRORS and CHARGES hold one or two cycles. Two cycles give the line
    through them. One cycle uses GAIN, the charge per second of error with
    its sign, which the pump current and the loop's polarity set.
    """
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    charges = np.atleast_1d(np.asarray(charges, dtype=float))
    if errors.shape != charges.shape or errors.size not in (1, 2):
        raise MeasureError("need one or two (error, charge) pairs")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("error or charge not finite")
    if errors.size == 2:
        if errors[1] == errors[0]:
            raise MeasureError("two cycles at the same error give no slope")
        gain = (charges[1] - charges[0]) / (errors[1] - errors[0])
    if not np.isfinite(gain) or gain == 0:
        raise MeasureError("charge does not vary with the error")
    return float(errors[-1] - charges[-1] / gain)


def outside(values, centre, half_width):
    """How many VALUES lie farther than HALF_WIDTH from CENTRE."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to compare")
    if not half_width > 0:
        raise MeasureError("half width must be positive")
    return int(np.count_nonzero(np.abs(values - centre) > half_width))
