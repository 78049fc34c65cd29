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


def detrended(values):
    """VALUES less their least-squares straight line over the index.

    A steady frequency error left by the start of a run drifts the phase
    error linearly, while a swallow count and DTC code that miss each other
    make it alternate, which the line cannot absorb.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("need three or more finite values to detrend")
    index = np.arange(values.size, dtype=float)
    slope, offset = np.polyfit(index, values, 1)
    return values - (offset + slope * index), slope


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


# slow drift
def means(t, v, bounds):
    """Time average of V over each interval between successive BOUNDS."""
    bounds = _times(bounds, "bounds")
    return charge(t, v, bounds) / np.diff(bounds)


def _exponential(times, values, tau):
    basis = np.vstack([np.ones_like(times), np.exp(-(times - times[-1]) / tau)]).T
    coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coef, float(np.sum((basis @ coef - values) ** 2))


def decay(times, values, shortest, longest, steps=200):
    """Time constant of values = final + step x exp(-t / tau), by grid search.

    Returns (tau, final). Raises when the best tau sits at either end of
    the grid, since the drift is then no single exponential in that range.
    """
    times = _times(times, "sample times")
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or times.size < 4 or not np.all(np.isfinite(values)):
        raise MeasureError("need four or more finite samples")
    grid = np.geomspace(shortest, longest, steps)
    errors = [_exponential(times, values, tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, steps - 1):
        raise MeasureError("decay time at the end of the %.3g to %.3g s grid" % (shortest, longest))
    tau = float(grid[best])
    return tau, float(_exponential(times, values, tau)[0][0])


def final_shift(times, values, tau):
    """How far VALUES still have to move, for a known decay time TAU."""
    times = _times(times, "sample times")
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or times.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("need three or more finite samples")
    coef, _ = _exponential(times, values, tau)
    return float(-coef[1])
