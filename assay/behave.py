# =============================================================================
# behave.py  phase-domain oscillator and divider for the settling run
# =============================================================================
"""Behavioural oscillator and divider fitted to the transistor benches.

The oscillator is kept as its excess phase x (in oscillator cycles) on a
1 nF capacitor charged by 1 nA per Hz of frequency error, so picoseconds
stay resolved over microseconds of simulated time. The divider edge comes
from sin(2 pi (fref (t - t0) + x / N)) through a smooth comparator.
"""

import numpy as np

# comparator gain: 10-90 % edge of about 40 ps at 125 MHz
EDGE_GAIN = 70.0


class Fit:
    """Frequency against vtune near the lock point, as a cubic in vtune - v0."""

    def __init__(self, vtune, freq, target):
        vtune = np.asarray(vtune, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vtune.size < 3 or vtune.shape != freq.shape:
            raise ValueError("need three or more (vtune, f) points, got %d" % vtune.size)
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
            raise ValueError("tuning points hold nan")
        order = np.argsort(vtune)
        vtune, freq = vtune[order], freq[order]
        if np.any(np.diff(freq) * np.sign(freq[-1] - freq[0]) <= 0):
            raise ValueError("tuning curve is not monotonic")
        if not min(freq) <= target <= max(freq):
            raise ValueError("%.6g Hz outside the fitted %.6g to %.6g Hz"
                             % (target, min(freq), max(freq)))
        self.target = float(target)
        degree = min(3, vtune.size - 1)
        coarse = np.polynomial.Polynomial.fit(vtune, freq - target, degree)
        roots = [r.real for r in coarse.roots()
                 if abs(r.imag) < 1e-9 and vtune[0] <= r.real <= vtune[-1]]
        if len(roots) != 1:
            raise ValueError("no single lock point in the fitted range")
        self.v0 = float(roots[0])
        local = np.polynomial.Polynomial.fit(vtune - self.v0, freq - target, degree)
        self.coef = local.convert().coef
        self.coef[0] = 0.0
        self.kvco = float(self.coef[1])
        self.vtune = vtune
        self.freq = freq

    def excess(self, vtune):
        """Frequency minus the target, Hz."""
        return np.polynomial.polynomial.polyval(np.asarray(vtune) - self.v0, self.coef)

    def residual(self):
        """Largest misfit at the points fitted, Hz."""
        return float(np.max(np.abs(self.excess(self.vtune) - (self.freq - self.target))))


# netlists
def oscillator(fit, name="bosc"):
    """Subcircuit NAME with ports vtune x: x is the excess phase in cycles."""
    dv = "(v(vtune)-%.9g)" % fit.v0
    horner = "%.12g" % fit.coef[-1]
    for c in fit.coef[-2:0:-1]:
        horner = "%.12g+%s*(%s)" % (c, dv, horner)
    terms = "%s*(%s)" % (dv, horner)
    return "\n".join([
        ".subckt %s vtune x" % name,
        "Bphase 0 x I = 1e-9*(%s)" % terms,
        "Cphase x 0 1n",
        ".ends %s" % name,
        "",
    ])


def divider(ratio, fref, t0, vdd, name="bdiv"):
    """Subcircuit NAME with ports x div: rising div edges at
    t0 + (m - x / RATIO) / fref."""
    return "\n".join([
        ".subckt %s x div" % name,
        "Bdiv div 0 V = %.9g*0.5*(1+tanh(%.6g*sin(6.283185307179586*(%.12g*(time-%.12g)+v(x)/%.9g))))"
        % (vdd, EDGE_GAIN, fref, t0, ratio),
        "Rdiv div 0 1e9",
        ".ends %s" % name,
        "",
    ])
