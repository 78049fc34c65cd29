# =============================================================================
# blocks.py  measured blocks that the model is built from
# =============================================================================

import bisect
from dataclasses import dataclass, field

import numpy as np
import scipy.interpolate
import scipy.optimize

from model.filter import LoopFilter

BITS = 9
CODES = 2 ** BITS


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("%s: no finite values" % name)
    return values


# =============================================================================
# DTC
# =============================================================================

class Dtc:
    """Reference-path delay against code, from a few measured codes.

    The delay is a cubic in the switched load, and the load is the sum of
    the bits' own weights, so single-bit codes give the weights (and with
    them the steps at the carries) and the spread codes the curvature.
    """

    def __init__(self, codes, delays):
        codes = np.asarray(codes, dtype=int)
        delays = _finite("DTC delays", delays)
        if codes.shape != delays.shape or codes.size < 4:
            raise ValueError("need four or more (code, delay) pairs")
        if codes.min() < 0 or codes.max() >= CODES or np.unique(codes).size != codes.size:
            raise ValueError("DTC codes must be distinct and within 0..%d" % (CODES - 1))
        self.codes, self.delays = codes, delays
        bits = (codes[:, None] >> np.arange(BITS)) & 1
        single = [bit for bit in range(1, BITS) if (1 << bit) in codes]
        # one code more than the unknowns, so the fit's residual means something
        order = min(3, codes.size - 2 - len(single))
        if order < 1:
            raise ValueError("too few DTC codes for the bits' weights and a slope")
        span = delays.max() - delays.min()
        if span <= 0:
            raise ValueError("DTC delay does not change with code")

        def model(params, bits):
            weights = 2.0 ** np.arange(BITS)
            weights[single] *= 1 + params[order + 1:]
            load = bits @ weights / (CODES - 1)
            return np.polynomial.polynomial.polyval(load, params[:order + 1])

        def residual(params):
            return (model(params, bits) - delays) / span

        start = np.zeros(order + 1 + len(single))
        start[0], start[1] = delays.min(), span
        fit = scipy.optimize.least_squares(residual, start, xtol=1e-14, ftol=1e-14)
        if not fit.success:
            raise ValueError("DTC fit failed: %s" % fit.message)
        all_bits = (np.arange(CODES)[:, None] >> np.arange(BITS)) & 1
        self.table = model(fit.x, all_bits)
        self.residual = float(np.max(np.abs(residual(fit.x)))) * span
        self.step = float((self.table[-1] - self.table[0]) / (CODES - 1))

    def delay(self, code):
        code = np.clip(np.asarray(code, dtype=int), 0, CODES - 1)
        return self.table[code]

    def bow(self):
        """Largest distance of the table from its own quadratic fit."""
        codes = np.arange(CODES)
        fit = np.polyval(np.polyfit(codes, self.table, 2), codes)
        return float(np.max(np.abs(self.table - fit)))

    def inl(self):
        codes = np.arange(CODES)
        fit = np.polyval(np.polyfit(codes, self.table, 1), codes)
        return float(np.max(np.abs(self.table - fit)))


# =============================================================================
# pump, detector and sampler
# =============================================================================

class Pump:
    """Source and sink currents over vtune at one icp code, and icp scaling.

    SOURCE flows into the filter while the detector's dn request is high
    and SINK out of it while up is high (the synthesizer swaps them,
    because Kvco is negative). CODES and UNIT give the current against
    icp code, to which both scale.
    """

    def __init__(self, vtune, source, sink, code, codes, currents):
        self.vtune = _finite("pump vtune", vtune)
        self.source = _finite("source current", source)
        self.sink = _finite("sink current", sink)
        if not (self.vtune.shape == self.source.shape == self.sink.shape) or self.vtune.size < 2:
            raise ValueError("pump currents do not match their vtune points")
        if np.any(np.diff(self.vtune) <= 0):
            raise ValueError("pump vtune points must rise")
        if np.any(self.source < -1e-6) or np.any(self.sink < -1e-6):
            raise ValueError("pump currents must not reverse")
        self.codes = np.asarray(codes, dtype=int)
        self.currents = _finite("icp currents", currents)
        if self.codes.shape != self.currents.shape or np.any(self.currents <= 0):
            raise ValueError("icp table garbled")
        if code not in self.codes:
            raise ValueError("icp code %d of the window sweep is not in the icp table" % code)
        self.code = int(code)

    def scale(self, code):
        if code not in self.codes:
            raise ValueError("icp code %r outside the measured table" % code)
        return self.currents[self.codes == code][0] / self.currents[self.codes == self.code][0]

    def at(self, vtune, code):
        """(source, sink) at VTUNE and icp CODE."""
        k = self.scale(code)
        return (k * float(np.interp(vtune, self.vtune, self.source)),
                k * float(np.interp(vtune, self.vtune, self.sink)))

    def mismatch(self, window=(0.35, 0.80)):
        inside = (self.vtune >= window[0] - 1e-9) & (self.vtune <= window[1] + 1e-9)
        if not np.any(inside):
            raise ValueError("no pump points inside the window")
        source, sink = self.source[inside], self.sink[inside]
        return float(np.max(np.abs(source - sink) / (0.5 * (source + sink))))


@dataclass
class Sampler:
    """Sampler decision point and PFD balance point (div less ref), reset
    width, and the skew of zero net pump charge where it was measured."""
    offset: float
    balance: float
    reset: float
    zero_charge: float = None

    def __post_init__(self):
        for name in ("offset", "balance", "reset"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError("sampler %s is not finite" % name)
        if self.zero_charge is not None and not np.isfinite(self.zero_charge):
            raise ValueError("sampler zero_charge is not finite")
        if not 0 < self.reset < 4e-9:
            raise ValueError("PFD reset %.3g s outside 0 to 4 ns" % self.reset)


# =============================================================================
# oscillator
# =============================================================================

class Tank:
    """Frequency against vtune, band by band.

    Each curve is carried REACH volts past its measured points and held
    flat beyond, as a varactor that has run out of range. A band measured at three or more vtune points gets its own curve. A
    band measured at fewer borrows the varactor's share of 1/f^2 from the
    nearest band that has a curve, since the bank and the varactor add
    their capacitances.
    """

    def __init__(self, points, measure=None, level=None):
        self.measure, self.level = measure, level
        self.points = {}
        for (band, vtune), freq in points.items():
            if not 0 <= int(band) <= 15 or not np.isfinite(freq) or freq <= 0:
                raise ValueError("tank point band %r at %r: %r Hz" % (band, vtune, freq))
            self.points.setdefault(int(band), {})[round(float(vtune), 6)] = float(freq)
        self.curves = {}
        for band, table in self.points.items():
            if len(table) >= 3:
                v = np.array(sorted(table))
                f = np.array([table[x] for x in v])
                if np.any(np.diff(f) * np.sign(f[-1] - f[0]) <= 0):
                    raise ValueError("band %d tuning curve is not monotonic" % band)
                self.curves[band] = scipy.interpolate.PchipInterpolator(v, 1 / f ** 2)
        if not self.curves:
            raise ValueError("no band has a tuning curve")

        # bounds and slopes kept, as the loop asks for them every cycle
        measured = [table for table in self.points.values() if len(table) >= 3]
        self._low = min(min(table) for table in measured) - self.REACH
        self._high = max(max(table) for table in measured) + self.REACH
        self._slopes = {band: curve.derivative() for band, curve in self.curves.items()}
        self._tables = {band: (_table(self.curves[band]), _table(self._slopes[band]))
                        for band in self.curves}

    # how far past its measured points a curve is carried on
    REACH = 0.15

    def _clip(self, vtune):
        return np.clip(np.asarray(vtune, dtype=float), self._low, self._high)

    def _borrowed(self, band):
        """A band without a curve: its one point and the nearest band with one."""
        if band not in self.points:
            if self.measure is None:
                raise KeyError("band %d not measured" % band)
            self.points[band] = {round(self.level, 6): float(self.measure(band, self.level))}
        own = next(iter(self.points[band].items()))
        return own, min(self.curves, key=lambda other: (abs(other - band), other))

    def _inverse_square(self, band, vtune):
        if np.ndim(vtune) == 0:
            return self._inverse_square_at(band, float(vtune))
        vtune = self._clip(vtune)
        if band in self.curves:
            return self.curves[band](vtune)
        own, nearest = self._borrowed(band)
        shape = self.curves[nearest]
        return 1 / own[1] ** 2 + shape(vtune) - shape(own[0])

    def _inverse_square_at(self, band, vtune):
        vtune = min(max(vtune, self._low), self._high)
        if band in self._tables:
            return _evaluate(self._tables[band][0], vtune)
        own, nearest = self._borrowed(band)
        shape = self._tables[nearest][0]
        return 1 / own[1] ** 2 + _evaluate(shape, vtune) - _evaluate(shape, own[0])

    def frequency(self, band, vtune):
        return 1 / np.sqrt(self._inverse_square(band, vtune))

    def kvco(self, band, vtune):
        """Local slope in Hz/V."""
        if np.ndim(vtune) == 0:
            vtune = float(vtune)
            clipped = min(max(vtune, self._low), self._high)
            if clipped != vtune:
                return 0.0
            nearest = band if band in self.curves else \
                min(self.curves, key=lambda other: (abs(other - band), other))
            slope = _evaluate(self._tables[nearest][1], clipped)
            return -0.5 * self.frequency(band, clipped) ** 3 * slope
        outside = np.asarray(vtune, dtype=float) != self._clip(vtune)
        vtune = self._clip(vtune)
        nearest = band if band in self.curves else \
            min(self.curves, key=lambda other: (abs(other - band), other))
        slope = self._slopes[nearest](vtune)
        return np.where(outside, 0.0, -0.5 * self.frequency(band, vtune) ** 3 * slope)

    def has(self, band, vtune=None):
        if band not in self.points:
            return False
        return vtune is None or round(float(vtune), 6) in self.points[band]


def _table(curve):
    """Breakpoints and per-interval coefficients of a piecewise polynomial."""
    return list(curve.x), curve.c.T.tolist()


def _evaluate(table, x):
    """A piecewise polynomial at one point, in plain floats.

    The loop asks for a point at a time, where scipy's call costs far more
    than the sum. The interval search and the sum of powers follow scipy's
    own PPoly evaluation, ends extrapolated, so the values agree to the bit.
    """
    breaks, coefficients = table
    last = len(breaks) - 2
    interval = min(max(bisect.bisect_right(breaks, x) - 1, 0), last)
    offset = x - breaks[interval]
    row = coefficients[interval]
    order = len(row)
    total, power = 0.0, 1.0
    for k in range(order):
        total = total + row[order - 1 - k] * power
        if k < order - 1:
            power *= offset
    return total


# =============================================================================
# all blocks at one corner
# =============================================================================

@dataclass
class Blocks:
    dtc: Dtc
    pump: Pump
    sampler: Sampler
    filter: LoopFilter
    tank: Tank
    fref: float = 125e6
    levels: dict = field(default_factory=lambda: {"low": 0.4, "mid": 0.575, "high": 0.75})
    window: tuple = (0.35, 0.80)
    base: int = 28
