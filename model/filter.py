# =============================================================================
# filter.py  loop filter state equations and their exact discretisation
# =============================================================================

import math

import numpy as np
import scipy.linalg

def _p1(z):
    if abs(z) < 1e-3:
        return 1 + z / 2 + z * z / 6
    return math.expm1(z) / z


def _p2(z):
    if abs(z) < 1e-3:
        return 0.5 + z / 6 + z * z / 24 + z ** 3 / 120
    return (math.expm1(z) - z) / (z * z)


# state order: pump node, C1 node, vtune, varactor common node
NODES = ("in", "n1", "vtune", "nvar")
KEYS = ("r1", "c1", "c2", "r3", "c3", "rv", "cv")


def _phi(z):
    """(exp(z) - 1) / z and (exp(z) - 1 - z) / z^2, with series near zero."""
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    m1 = np.expm1(safe)
    p1 = np.where(small, 1 + z / 2 + z * z / 6, m1 / safe)
    p2 = np.where(small, 0.5 + z / 6 + z * z / 24 + z ** 3 / 120, (m1 - safe) / (safe * safe))
    return p1, p2


class LoopFilter:
    """Pump current into node in; the oscillator sees the varactor node.

    C2 sits on the pump node, R1 and C1 form the zero, R3 and C3 the third
    pole, and the oscillator's varactor feed (RV into CV) loads vtune.
    """

    def __init__(self, r1, c1, c2, r3, c3, rv, cv):
        values = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, rv=rv, cv=cv)
        for key, value in values.items():
            if not (np.isfinite(value) and value > 0):
                raise ValueError("filter value %s = %r must be positive" % (key, value))
        self.values = values
        g1, g3, gv = 1 / r1, 1 / r3, 1 / rv
        self.A = np.array([
            [-(g1 + g3) / c2, g1 / c2, g3 / c2, 0.0],
            [g1 / c1, -g1 / c1, 0.0, 0.0],
            [g3 / c3, 0.0, -(g3 + gv) / c3, gv / c3],
            [0.0, 0.0, gv / cv, -gv / cv],
        ])
        self.B = np.array([1 / c2, 0.0, 0.0, 0.0])
        self.C = np.array([0.0, 0.0, 0.0, 1.0])
        self.size = 4
        self._decompose()

    def _decompose(self):
        # modes: a passive RC network with one floating charge mode at zero
        poles, modes = np.linalg.eig(self.A)
        if np.max(np.abs(poles.imag)) > 1e-9 * np.max(np.abs(poles)):
            raise ValueError("filter modes are not real: %s" % poles)
        self.poles, self.modes = poles.real, modes.real
        self.inverse = np.linalg.inv(self.modes)
        self._b = self.inverse @ self.B
        self._c = self.C @ self.modes
        self._pole_list = [float(v) for v in self.poles]
        self._b_list = [float(v) for v in self._b]
        self._c_list = [float(v) for v in self._c]

    def with_preset(self, resistance):
        """The same network with C1's node held through RESISTANCE.

        Its state is the distance from the preset level, which it decays to.
        """
        held = LoopFilter(**self.values)
        held.A = held.A.copy()
        held.A[1, 1] -= 1 / (resistance * self.values["c1"])
        held._decompose()
        return held

    @classmethod
    def from_values(cls, values):
        missing = [key for key in KEYS if key not in values]
        if missing:
            raise ValueError("filter value %s missing" % ", ".join(missing))
        return cls(**{key: values[key] for key in KEYS})

    # exact segments
    def transition(self, h):
        """exp(A h)."""
        return self.modes @ (np.exp(self.poles * h)[:, None] * self.inverse)

    def segment(self, h):
        """Matrices of one interval H with a constant input current u.

        x(h) = phi x0 + gamma u, and the integral of the varactor node over
        the interval is psi_x . x0 + psi_u u.
        """
        z = self.poles * h
        p1, p2 = _phi(z)
        phi = self.modes @ (np.exp(z)[:, None] * self.inverse)
        gamma = self.modes @ (h * p1 * self._b)
        psi_x = (self._c * h * p1) @ self.inverse
        psi_u = float(np.sum(self._c * h * h * p2 * self._b))
        return phi, gamma, psi_x, psi_u

    def segment_expm(self, h):
        """The same matrices from one exponential of the augmented system."""
        n = self.size
        m = np.zeros((n + 2, n + 2))
        m[:n, :n] = self.A
        m[:n, n + 1] = self.B
        m[n, :n] = self.C
        big = scipy.linalg.expm(m * h)
        return big[:n, :n], big[:n, n + 1], big[n, :n], float(big[n, n + 1])

    # continuous transfer
    def transimpedance(self, freq):
        """Varactor-node voltage per ampere of pump current."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        eye = np.eye(self.size)
        return np.array([self.C @ np.linalg.solve(k * eye - self.A, self.B) for k in s])

    # modal state, in which every transition is diagonal
    def to_modes(self, x):
        return [float(v) for v in self.inverse @ np.asarray(x, dtype=float)]

    def from_modes(self, xi):
        return self.modes @ np.asarray(xi, dtype=float)

    def output(self, xi):
        return sum(c * x for c, x in zip(self._c_list, xi))

    def propagate(self, xi, period, starts, widths, currents):
        """Modal state after PERIOD and the integral of the varactor node.

        Constant CURRENTS flow for WIDTHS from STARTS inside the period.
        Plain floats are used, since numpy's call overhead on four modes
        costs ten times the arithmetic.
        """
        xi_end, area = [], 0.0
        for pole, b, c, x in zip(self._pole_list, self._b_list, self._c_list, xi):
            z = pole * period
            end = math.exp(z) * x
            inside = period * _p1(z) * x
            for start, width, current in zip(starts, widths, currents):
                rest = period - start - width
                zw, zr = pole * width, pole * rest
                kick = width * _p1(zw) * b * current
                end += math.exp(zr) * kick
                inside += width * width * _p2(zw) * b * current + rest * _p1(zr) * kick
            xi_end.append(end)
            area += c * inside
        return xi_end, area
