# =============================================================================
# response.py  closed-loop response of the cycle model, linearised in lock
# =============================================================================

import numpy as np

from model.filter import _phi


def matrices(blocks, ratio, band, vtune, icp):
    """One reference cycle of the loop, linearised at VTUNE.

    The state is the filter's modes and the oscillator's excess phase in
    cycles, and the input is a delay of the reference edge. The pump's
    share of a small error arrives as a charge at the reference edge, and
    the filter and the oscillator's integral carry it exactly to the end
    of the cycle.
    """
    period = 1 / blocks.fref
    flt = blocks.filter
    # in lock the oscillator sits on the channel, whatever band holds it
    freq = ratio * blocks.fref
    kvco = float(blocks.tank.kvco(band, vtune))
    source, sink = blocks.pump.at(vtune, icp)
    gain = 0.5 * (source + sink)
    edge = period / 2 + float(blocks.dtc.delay(blocks.dtc.codes[len(blocks.dtc.codes) // 2]))
    rest = period - edge

    poles, b, c = flt.poles, flt._b, flt._c
    p_full, _ = _phi(poles * period)
    p_rest, _ = _phi(poles * rest)
    decay = np.exp(poles * period)
    kick = np.exp(poles * rest) * b
    area_state = c * period * p_full
    area_charge = float(np.sum(c * rest * p_rest * b))

    n = poles.size
    f = np.zeros((n + 1, n + 1))
    f[:n, :n] = np.diag(decay)
    f[:n, n] = kick * gain / freq
    f[n, :n] = kvco * area_state
    f[n, n] = 1 + kvco * area_charge * gain / freq
    g = np.zeros(n + 1)
    g[:n] = kick * gain
    g[n] = kvco * area_charge * gain
    out = np.zeros(n + 1)
    out[n] = -1 / freq
    return f, g, out, {"freq": freq, "kvco": kvco, "icp": gain}


def transfer(blocks, ratio, band, vtune, icp, freq):
    """Reference-to-output phase transfer at FREQ (Hz), complex."""
    f, g, out, _ = matrices(blocks, ratio, band, vtune, icp)
    period = 1 / blocks.fref
    eye = np.eye(f.shape[0])
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float)) * period)
    return np.array([out @ np.linalg.solve(zk * eye - f, g) for zk in z])


def closed_loop(blocks, ratio, band, vtune, icp, points=2000):
    """-3 dB bandwidth and peaking of the reference-to-output transfer."""
    f, _, _, info = matrices(blocks, ratio, band, vtune, icp)
    radius = np.max(np.abs(np.linalg.eigvals(f)))
    if not radius < 1:
        raise ValueError("loop unstable at band %d, %.3f V (pole radius %.6f)" % (band, vtune, radius))
    grid = np.logspace(3, np.log10(0.5 * blocks.fref), points)
    gain = np.abs(transfer(blocks, ratio, band, vtune, icp, grid))
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below half the reference")
    first = below[0]
    # interpolate the crossing in log frequency
    x0, x1 = np.log(grid[first - 1]), np.log(grid[first])
    y0, y1 = gain[first - 1], gain[first]
    level = gain[0] / np.sqrt(2)
    bandwidth = float(np.exp(x0 + (level - y0) / (y1 - y0) * (x1 - x0)))
    return {"bandwidth": bandwidth, "peaking_db": float(20 * np.log10(gain.max() / gain[0])),
            "radius": float(radius), **info}
