# =============================================================================
# isf.py  impulse sensitivity, device noise and phase noise
# =============================================================================
"""Phase noise of an oscillator from its impulse sensitivity and device noise.

The phase response to a charge q injected into a node at phase x of the
cycle is h(x) q, with h = Gamma / q_max in rad/C. For a noise current of
single-sided density S(x) at that node (Hajimiri and Lee):

    L_white(f)   = <h^2 S_white> / (2 (2 pi f)^2)
    L_flicker(f) = <h sqrt(S_flicker(f))>^2 / (2 (2 pi f)^2)

where <> is the mean over one cycle, so Gamma_rms^2 sets the white part and
Gamma_dc^2 the flicker part. A slow node that shifts the frequency by K Hz/V
adds L(f) = K^2 S_v(f) / (2 f^2).
"""

from pathlib import Path

import numpy as np


class IsfError(ValueError):
    pass


# =============================================================================
# zero crossings and kick shifts
# =============================================================================

def crossings(t, v):
    """Interpolated zero crossings of V: times and a rising flag for each."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise IsfError("trace of %s samples against %s times" % (v.shape, t.shape))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise IsfError("trace holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise IsfError("time does not increase")
    sign = v >= 0
    hits = np.nonzero(sign[:-1] != sign[1:])[0]
    v0, v1 = v[hits], v[hits + 1]
    times = t[hits] - v0 / (v1 - v0) * (t[hits + 1] - t[hits])
    return times, ~sign[hits]


def kick_shifts(t, v, t_plain, v_plain, kicks, settle=2.0, guard=0.05):
    """Phase shift of V caused by each kick, against the same run unkicked.

    Both runs are identical up to the first kick, so their zero crossings
    pair up by count. The time offset between them is averaged over each
    interval between kicks, leaving out SETTLE periods after a kick and
    GUARD periods before one (a kick at a crossing moves it), and a kick's
    shift is the change of that offset. Returns shifts in rad (an
    advance is positive), the kick phases in cycles from the rising
    crossing before each kick, the period and the worst spread of the
    offset inside an interval, in s.
    """
    times, rising = crossings(t, v)
    plain, plain_rising = crossings(t_plain, v_plain)
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    if kicks.size == 0:
        raise IsfError("no kicks")
    if np.any(np.diff(kicks) <= 0):
        raise IsfError("kick times must rise")
    count = min(times.size, plain.size)
    times, rising, plain = times[:count], rising[:count], plain[:count]
    if np.any(rising != plain_rising[:count]):
        raise IsfError("kicked and plain runs do not cross zero in the same order")
    if count < 8 or kicks[0] <= times[2] or kicks[-1] >= times[-4]:
        raise IsfError("kicks at %.3g to %.3g s not inside the %d crossings of the runs"
                       % (kicks[0], kicks[-1], count))
    # Full periods between rising crossings, because the two half periods of
    # a tank node are unequal and a median of half periods picks one of them.
    before = plain[plain_rising[:count] & (plain < kicks[0])]
    if before.size < 3:
        raise IsfError("fewer than three rising crossings before the first kick")
    period = np.median(np.diff(before))
    offset = times - plain
    if np.max(np.abs(offset)) > period / 4:
        raise IsfError("kicked run is %.3g s off the plain run, too far to pair crossings"
                       % np.max(np.abs(offset)))

    # settled offset before and after every kick
    bounds = np.concatenate([[-np.inf], kicks, [np.inf]])
    levels, spread = [], 0.0
    for k in range(kicks.size + 1):
        inside = (times > bounds[k] + settle * period) & (times < bounds[k + 1] - guard * period)
        if np.count_nonzero(inside) < 2:
            raise IsfError("fewer than two settled crossings after the kick at %g s" % bounds[k])
        levels.append(np.mean(offset[inside]))
        spread = max(spread, float(np.ptp(offset[inside])))
    steps = np.diff(levels)

    # phase of each kick from the kicked run's rising crossing before it
    phases = np.empty(kicks.size)
    for k, when in enumerate(kicks):
        last = np.nonzero(rising & (times < when))[0][-1]
        phases[k] = ((when - times[last]) / period) % 1.0
    return -2 * np.pi * steps / period, phases, period, spread


# =============================================================================
# sensitivity over the cycle
# =============================================================================

def periodic(x, y, grid):
    """Y sampled at phases X (cycles) interpolated onto GRID, periodically."""
    x = np.asarray(x, dtype=float) % 1.0
    y = np.asarray(y, dtype=float)
    if x.size < 4 or x.shape != y.shape:
        raise IsfError("need four samples or more over the cycle, got %d" % x.size)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.max(np.diff(np.concatenate([x, [x[0] + 1]]))) > 0.25:
        raise IsfError("samples leave a quarter of the cycle uncovered")
    return np.interp(np.asarray(grid) % 1.0, x, y, period=1.0)


def grid(points):
    """Uniform phases over one cycle, in cycles."""
    return np.arange(points) / points


def rms(h):
    return float(np.sqrt(np.mean(np.square(h))))


def dc(h):
    return float(np.mean(h))


# =============================================================================
# phase noise
# =============================================================================

def white_rate(h, cov):
    """<h^T S h> over the cycle.

    H is (nodes, points) in rad/C and COV the noise current covariance
    (nodes, nodes, points) in A^2/Hz, single-sided. The result in
    rad^2/s^2/Hz is the density of the phase's rate.
    """
    h = np.atleast_2d(h)
    cov = np.asarray(cov, dtype=float).reshape(h.shape[0], h.shape[0], h.shape[1])
    return float(np.mean(np.einsum("ip,ijp,jp->p", h, cov, h)))


def flicker_rate(h, amplitude):
    """<h . a>^2 for a flicker generator of signed amplitude A(nodes, points)."""
    h = np.atleast_2d(h)
    amplitude = np.asarray(amplitude, dtype=float).reshape(h.shape)
    return float(np.mean(np.sum(h * amplitude, axis=0))) ** 2


def dbc(rate, offset):
    """Single-sideband phase noise in dBc/Hz of a phase rate density at OFFSET."""
    return 10 * np.log10(np.asarray(rate) / (2 * (2 * np.pi * np.asarray(offset)) ** 2))


def pushed(k_hz_per_v, s_v, offset):
    """Phase rate density of a node voltage S_V (V^2/Hz) pushing K Hz/V."""
    offset = np.asarray(offset, dtype=float)
    return (2 * np.pi * k_hz_per_v) ** 2 * np.asarray(s_v, dtype=float) + 0 * offset


def corner(offset, white, flicker):
    """Offset at which the flicker part of the phase noise meets the white part.

    WHITE and FLICKER are densities at the OFFSET grid. Outside the grid
    the ratio is carried on as 1/f from its nearest end.
    """
    offset = np.asarray(offset, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if offset.size < 2 or white.shape != offset.shape or flicker.shape != offset.shape:
        raise IsfError("offsets, white and flicker differ in length")
    if np.any(np.diff(offset) <= 0) or np.any(white <= 0) or np.any(flicker < 0):
        raise IsfError("offsets must rise and densities be positive")
    ratio = np.log(np.maximum(flicker, 1e-300) / white)
    if ratio[0] <= 0:
        return float(offset[0] * np.exp(ratio[0]))
    if ratio[-1] >= 0:
        return float(offset[-1] * np.exp(ratio[-1]))
    k = np.nonzero((ratio[:-1] > 0) & (ratio[1:] <= 0))[0][0]
    logf = np.log(offset[k:k + 2])
    return float(np.exp(logf[0] - ratio[k] * (logf[1] - logf[0]) / (ratio[k + 1] - ratio[k])))


def fit_corner(frequency, density):
    """1/f corner of a density W + K/f, fitted by least squares in log space."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape:
        raise IsfError("need three points or more of frequency and density")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise IsfError("frequency and density must be positive")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise IsfError("density does not fit W + K/f (W %g, K %g)" % (white, flicker))
    return float(flicker / white)


def least(values):
    """Smallest entry of a {name: value} map, as (name, value)."""
    if not values:
        raise IsfError("no values to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def worst(corners):
    """Largest corner of a {name: corner} map, as (name, corner)."""
    if not corners:
        raise IsfError("no corners to compare")
    name = max(corners, key=lambda key: corners[key])
    return name, corners[name]


# =============================================================================
# threshold flicker, pushing and figure of merit
# =============================================================================

def gate_referred(flicker, gm, least=0.1):
    """Gate-referred flicker density of one device over the cycle.

    FLICKER is the drain-current flicker density (points, offsets) in
    A^2/Hz at the cycle's bias points and GM the transconductance (points)
    in S. Points where gm is under LEAST of its largest are left out,
    because the device does not conduct there. Returns the density as the
    ratio of the sums over the points kept, which weights the points by
    gm^2, and the smallest and largest ratio of a single point, each an
    array over the offsets.
    """
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    gm = np.asarray(gm, dtype=float)
    if gm.ndim != 1 or flicker.shape[0] != gm.size or gm.size == 0:
        raise IsfError("flicker of %s points against gm of %s" % (flicker.shape[:1], gm.shape))
    if not (np.all(np.isfinite(flicker)) and np.all(np.isfinite(gm))) or np.any(flicker < 0):
        raise IsfError("flicker and gm must be finite and the flicker not negative")
    if np.max(gm) <= 0:
        raise IsfError("the device never conducts (largest gm %g S)" % np.max(gm))
    keep = gm >= least * np.max(gm)
    ratio = flicker[keep] / gm[keep, None] ** 2
    density = flicker[keep].sum(axis=0) / np.sum(gm[keep] ** 2)
    return density, ratio.min(axis=0), ratio.max(axis=0)


def fit_pushing(shifts, frequencies):
    """Frequency pushing of each gate from runs with known gate shifts.

    SHIFTS is (runs, gates) in V and FREQUENCIES (runs) in Hz. The fit
    f = f0 + shifts . k is made by least squares, so it needs more runs
    than gates plus one. Returns k (Hz/V, one a gate), f0 and the rms
    residual in Hz.
    """
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    frequencies = np.asarray(frequencies, dtype=float)
    runs, gates = shifts.shape
    if frequencies.shape != (runs,) or runs < gates + 2:
        raise IsfError("%d runs of %d gates against %d frequencies, need %d runs or more"
                       % (runs, gates, frequencies.size, gates + 2))
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(frequencies))):
        raise IsfError("shifts and frequencies must be finite")
    basis = np.column_stack([np.ones(runs), shifts])
    if np.linalg.matrix_rank(basis) < gates + 1:
        raise IsfError("the runs do not move every gate on its own")
    solution, *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
    residual = frequencies - basis @ solution
    return solution[1:], float(solution[0]), float(np.sqrt(np.mean(residual ** 2)))


def fom(pn_dbc, f0, power, offset=1e6):
    """Oscillator figure of merit in dB from L(OFFSET), carrier and power in W."""
    if not (np.isfinite(pn_dbc) and f0 > 0 and power > 0 and offset > 0):
        raise IsfError("figure of merit needs a finite L, a carrier and a power above zero")
    return float(-pn_dbc + 20 * np.log10(f0 / offset) - 10 * np.log10(power / 1e-3))


def share_pct(part, total):
    """PART of TOTAL in percent, both phase rates at one offset."""
    if not (np.isfinite(part) and np.isfinite(total)) or part < 0 or total <= 0 or part > total * (1 + 1e-9):
        raise IsfError("share of %g in a total of %g" % (part, total))
    return float(100 * part / total)


# =============================================================================
# ngspice noise output
# =============================================================================

FLICKER_MARKS = ("flicker", "1/f", "1overf")


def read_raw(path):
    """Names and values of an ASCII ngspice raw file of real vectors."""
    path = Path(path)
    if not path.exists():
        raise IsfError("%s: no noise data written" % path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = [float(l.split()[-1]) for l in lines[lines.index("Values:") + 1:] if l.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise IsfError("%s: not an ASCII raw file of real vectors (%s)" % (path, error))
    if len(values) != count * points or points == 0:
        raise IsfError("%s: %d values for %d vectors of %d points"
                       % (path, len(values), count, points))
    return names, np.array(values).reshape(points, count)


def device_noise(path):
    """Frequency and each device's white and flicker output density.

    The file holds one ngspice noise analysis with a summary of every
    generator (ptspersum 1). Densities are returned squared (V^2/Hz at the
    output), keyed by the device's name.
    """
    names, data = read_raw(path)
    if not names or names[0] != "frequency":
        raise IsfError("%s: first vector is %r, not frequency" % (path, names[:1]))
    devices = {}
    for k, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        body = name[len("onoise_"):]
        owner = next((d for d in devices if body.startswith(d + "_")), None)
        if owner is None:
            devices[body] = {"total": data[:, k] ** 2, "flicker": np.zeros(len(data))}
        elif any(mark in body[len(owner):] for mark in FLICKER_MARKS):
            devices[owner]["flicker"] = devices[owner]["flicker"] + data[:, k] ** 2
    if not devices:
        raise IsfError("%s: no device summary (ptspersum not set?)" % path)
    return data[:, 0], {name: (d["total"] - d["flicker"], d["flicker"])
                        for name, d in devices.items()}
