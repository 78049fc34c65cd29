#!/usr/bin/env python3
# =============================================================================
# loop_calc.py  hand calculation of loop bandwidth and peaking
# =============================================================================
"""Linear phase-domain loop of the pump, the third-order filter with the
varactor feed on vtune, and the oscillator, evaluated on a frequency grid."""

import argparse

import numpy as np

FILTER = {"r1": 24e3, "c1": 96e-12, "c2": 1.9e-12, "r3": 13.4e3, "c3": 1.2e-12}

# vcocore varactor feed, estimate: 40k rppd into two MOS varactors
VARACTOR = {"rv": 40e3, "cv": 0.4e-12}


# -----------------------------------------------------------------------------
# transfer functions
# -----------------------------------------------------------------------------

def transimpedance(freq, r1, c1, c2, r3, c3, rv=None, cv=None):
    """vtune per ampere of pump current."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z3 = 1 / (s * c3)
    if rv is not None:
        z3 = 1 / (s * c3 + 1 / (rv + 1 / (s * cv)))
    branch = r3 + z3
    zin = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / branch)
    return zin * z3 / branch


def open_loop(freq, icp, kvco, n, **network):
    """Phase-domain loop gain, kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * kvco * transimpedance(freq, **network) / (s * n)


def response(icp, kvco, n, network, fmin=1e3, fmax=1e9, points=60001):
    """Bandwidth (-3 dB), peaking, crossover and phase margin."""
    for key in ("r1", "c1", "c2", "r3", "c3"):
        if key not in network:
            raise ValueError("filter value %s missing" % key)
    values = [icp, kvco, n] + list(network.values())
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise ValueError("every loop and filter value must be positive")

    freq = np.logspace(np.log10(fmin), np.log10(fmax), points)
    gain = open_loop(freq, icp, kvco, n, **network)
    closed = np.abs(gain / (1 + gain))

    below = np.nonzero(closed < closed[0] / np.sqrt(2))[0]
    cross = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or cross.size == 0:
        raise ValueError("no crossover between %g and %g Hz" % (fmin, fmax))

    return {
        "bandwidth": freq[below[0]],
        "peaking_db": 20 * np.log10(closed.max() / closed[0]),
        "crossover": freq[cross[0]],
        "phase_margin": 180 + np.degrees(np.angle(gain[cross[0]])),
    }


def worst(results, key):
    """Largest value of key over a list of responses."""
    if not results:
        raise ValueError("no responses")
    return max(result[key] for result in results)


# -----------------------------------------------------------------------------
# table
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, default=46e-6)
    parser.add_argument("--kvco", type=float, nargs="+", default=[100e6, 115e6, 130e6])
    parser.add_argument("--n", type=float, nargs="+", default=[28.0, 28.7, 29.4])
    parser.add_argument("--no-varactor", action="store_true")
    args = parser.parse_args()

    network = dict(FILTER)
    if not args.no_varactor:
        network.update(VARACTOR)

    print("# %8s %6s %10s %8s %10s %6s" % ("Kvco", "N", "BW MHz", "pk dB", "fc MHz", "PM"))
    for kvco in args.kvco:
        for n in args.n:
            r = response(args.icp, kvco, n, network)
            print("# %8.0f %6.1f %10.3f %8.2f %10.3f %6.1f" % (
                kvco / 1e6, n, r["bandwidth"] / 1e6, r["peaking_db"],
                r["crossover"] / 1e6, r["phase_margin"]))


if __name__ == "__main__":
    main()
