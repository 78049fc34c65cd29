# =============================================================================
# sampler.py  decision and balance points of sampler and PFD
# =============================================================================

import numpy as np

from assay.measure import MeasureError, edges


# edge pairing
def skews(ref, div, window):
    """For every REF edge, the nearest DIV edge minus it.

    Every REF edge must have a DIV edge within WINDOW.
    """
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(div, ref), 1, max(div.size - 1, 1))
    left = div[index - 1]
    right = div[np.minimum(index, div.size - 1)]
    nearest = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    skew = nearest - ref
    if np.any(np.abs(skew) > window):
        raise MeasureError("a div edge lies %.4g s from its ref edge, beyond %.4g s"
                           % (skew[np.argmax(np.abs(skew))], window))
    return skew


# pulses
def pulses(t, v, threshold, starts, window):
    """Rise time and width of the pulse that begins near each of STARTS.

    The pulse must rise within WINDOW of its start and fall before the
    next start.
    """
    starts = np.asarray(starts, dtype=float)
    rises = edges(t, v, threshold, rising=True)
    falls = edges(t, v, threshold, rising=False)
    rise_at = np.empty(starts.size)
    width = np.empty(starts.size)
    for k, start in enumerate(starts):
        near = rises[np.abs(rises - start) <= window]
        if near.size != 1:
            raise MeasureError("%d pulses rise within %.3g s of %.6g s"
                               % (near.size, window, start))
        later = falls[falls > near[0]]
        if later.size == 0:
            raise MeasureError("pulse at %.6g s never falls" % near[0])
        rise_at[k] = near[0]
        width[k] = later[0] - near[0]
    return rise_at, width


def levels(t, v, threshold, times):
    """Logic value of V at TIMES, 1 above THRESHOLD."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if v.shape != t.shape:
        raise MeasureError("trace does not match its time axis")
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("read times fall outside the trace")
    return (np.interp(times, t, v) > threshold).astype(int)


# decision point
def decision_point(skew, bit):
    """Skew at which BIT changes from 1 (negative skew) to 0.

    Returns the centre and the width of the region in which both values
    were read; the width is negative for a clean step and is then the
    gap between the two nearest samples.
    """
    skew = np.asarray(skew, dtype=float)
    bit = np.asarray(bit)
    if skew.size == 0 or skew.shape != bit.shape or not np.all(np.isfinite(skew)):
        raise MeasureError("skews and bits do not match")
    if not np.all((bit == 0) | (bit == 1)):
        raise MeasureError("bits other than 0 and 1")
    ones, zeros = skew[bit == 1], skew[bit == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the bit never changes over the sweep")
    if np.mean(ones) > np.mean(zeros):
        raise MeasureError("the bit reads 1 for late div edges, sign swapped")
    high, low = ones.max(), zeros.min()
    return 0.5 * (high + low), high - low


def next_skew(skew, bit, resolution, centre=0.0, reach=np.inf):
    """Next skew of a search for the decision point, or None once the
    cycles read so far bracket it within RESOLUTION.

    The next skew splits the bracket. While every bit reads the same, the
    search steps past the skews read by their spread, so the span doubles,
    and fails beyond REACH from CENTRE.
    """
    skew = np.asarray(skew, dtype=float)
    bit = np.asarray(bit)
    if skew.size == 0 or skew.shape != bit.shape or not np.all(np.isfinite(skew)):
        raise MeasureError("skews and bits do not match")
    if not resolution > 0:
        raise MeasureError("resolution must be positive, got %r" % resolution)
    if np.any(bit == 1) and np.any(bit == 0):
        point, region = decision_point(skew, bit)
        return None if region >= -resolution else point
    if not np.all((bit == 0) | (bit == 1)):
        raise MeasureError("bits other than 0 and 1")
    span = max(np.ptp(skew), resolution)
    target = skew.max() + span if bit[0] == 1 else skew.min() - span
    if abs(target - centre) > reach:
        raise MeasureError("the bit reads %d from %.4g s to %.4g s, and the search may not go"
                           " beyond %.4g s" % (bit[0], skew.min(), skew.max(),
                                                 centre + np.sign(target - centre) * reach))
    return float(target)


# arbiter imbalance
def imbalance(t, low, high, times, after):
    """HIGH - LOW at each of TIMES plus each of AFTER, one row a time."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    after = np.asarray(after, dtype=float)
    at = times[:, None] + after[None, :]
    if times.size == 0 or at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError("imbalance read times fall outside the trace")
    return np.interp(at, t, high) - np.interp(at, t, low)


def crossing(early, late, limit, nearest=False, earliest=0):
    """Where the imbalance crosses zero between two cycles.

    EARLY and LATE are (position, imbalance row) of a cycle that read 1
    and one that read 0; the row of the first must be negative and that of
    the second positive. The latest read at which both lie within LIMIT is
    interpolated, since the latch's gain grows with time and its own
    offset counts for less there. Reads before index EARLIEST are left
    out. Returns None when no read qualifies, or with NEAREST the
    interpolation at the read whose larger magnitude is least.
    """
    (x0, v0), (x1, v1) = early, late
    v0, v1 = np.asarray(v0, dtype=float), np.asarray(v1, dtype=float)
    if v0.shape != v1.shape or not (np.all(np.isfinite(v0)) and np.all(np.isfinite(v1))):
        raise MeasureError("imbalance rows do not match")
    signed = (v0 < 0) & (v1 > 0) & (np.arange(v0.size) >= earliest)
    usable = np.nonzero(signed & (np.maximum(-v0, v1) <= limit))[0]
    if usable.size:
        k = usable[-1]
    elif nearest and np.any(signed):
        k = np.nonzero(signed)[0][np.argmin(np.maximum(-v0, v1)[signed])]
    else:
        return None
    return float(x0 + (x1 - x0) * -v0[k] / (v1[k] - v0[k]))


# balance point
def balance_point(skew, up, dn, span=None):
    """Skew at which the up and dn pulses are equally wide.

    A straight line is fitted to up - dn against skew; its slope must be
    positive, since a late div edge lengthens up. With SPAN, the line is
    fitted again to the points within SPAN of the first estimate.
    """
    skew = np.asarray(skew, dtype=float)
    difference = np.asarray(up, dtype=float) - np.asarray(dn, dtype=float)
    if skew.size < 3 or skew.shape != difference.shape:
        raise MeasureError("need three or more matching points, got %d" % skew.size)
    if not np.all(np.isfinite(difference)) or np.ptp(skew) == 0:
        raise MeasureError("widths hold nan or the skew never moves")
    slope, intercept = np.polyfit(skew, difference, 1)
    if slope <= 0:
        raise MeasureError("up - dn falls with skew (slope %.3g), sign swapped" % slope)
    if span is not None:
        near = np.abs(skew + intercept / slope) <= span
        if np.count_nonzero(near) < 3:
            raise MeasureError("fewer than three points within %.3g of the balance" % span)
        slope, intercept = np.polyfit(skew[near], difference[near], 1)
    return -intercept / slope, slope


def value_at(x, y, where):
    """Y interpolated at WHERE, which must lie within the span of X."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 2 or not x[0] <= where <= x[-1]:
        raise MeasureError("%.4g lies outside the swept span" % where)
    return float(np.interp(where, x, y))


# output timing
def delays_after(starts, events):
    """Time from the latest of STARTS to each of EVENTS."""
    starts = np.asarray(starts, dtype=float)
    events = np.asarray(events, dtype=float)
    if events.size == 0:
        raise MeasureError("no events")
    index = np.searchsorted(starts, events, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an event comes before the first start")
    return events - starts[index]


# zero net charge
def zero_charge_point(skew, charge, polarity):
    """Skew at which the pump's net charge in a cycle is zero.

    A straight line is fitted to CHARGE against SKEW. Its slope must have
    the sign POLARITY (-1 where a late div edge widens the detector's up
    pulse and the pump's sink takes it). Returns the zero and the slope.
    """
    skew = np.asarray(skew, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if polarity not in (-1, 1):
        raise MeasureError("polarity must be -1 or +1, got %r" % polarity)
    if skew.size < 3 or skew.shape != charge.shape:
        raise MeasureError("need three or more matching points, got %d" % skew.size)
    if not (np.all(np.isfinite(skew)) and np.all(np.isfinite(charge))) or np.ptp(skew) == 0:
        raise MeasureError("skews or charges hold nan, or the skew never moves")
    slope, intercept = np.polyfit(skew, charge, 1)
    if slope == 0 or np.sign(slope) != polarity:
        raise MeasureError("net charge slope %.3g against polarity %+d, sign swapped"
                           % (slope, polarity))
    return -intercept / slope, slope


# balance trim
def trim_shifts(codes, delays, mid):
    """Move of the decision point at every trim code, relative to code MID.

    DELAYS are the div path's delays to the arbiter. A longer div path
    moves the decision point to earlier div edges, so the shift is the
    delay at MID less the delay at the code. The shifts must fall as the
    code rises, since each step adds load on the div side.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise MeasureError("trim codes and delays do not match")
    if np.unique(codes).size != codes.size:
        raise MeasureError("a trim code appears twice")
    if mid not in codes:
        raise MeasureError("trim code %d was not measured" % mid)
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    shifts = delays[codes == mid][0] - delays
    if np.any(np.diff(shifts) >= 0):
        bad = codes[1:][np.diff(shifts) >= 0][0]
        raise MeasureError("trim is not monotonic at code %d" % bad)
    return codes, shifts


def trim_reach(shifts, gap):
    """Reach left beyond GAP in the nearer direction; negative once the
    trim cannot cancel it."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size < 2 or not np.all(np.isfinite(shifts)) or not np.isfinite(gap):
        raise MeasureError("trim table or gap unusable")
    return float(min(shifts.max() + gap, -gap - shifts.min()))


def null_code(codes, shifts, gap):
    """Trim code whose shift best cancels GAP, and the gap left at it.

    The codes between those measured are interpolated. A gap beyond the
    trim's reach gives the end code and what is left there.
    """
    codes = np.asarray(codes, dtype=int)
    shifts = np.asarray(shifts, dtype=float)
    if codes.size < 2 or codes.shape != shifts.shape or not np.isfinite(gap):
        raise MeasureError("trim table or gap unusable")
    every = np.arange(codes[0], codes[-1] + 1)
    left = gap + np.interp(every, codes, shifts)
    best = int(np.argmin(np.abs(left)))
    return int(every[best]), float(left[best])


def worst_difference(first, second):
    """Largest magnitude of FIRST - SECOND, point by point."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or first.shape != second.shape:
        raise MeasureError("the two lists do not match")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a list holds nan")
    return float(np.max(np.abs(first - second)))
