# =============================================================================
# pump.py  nominal current law of the charge pump's icp DAC
# =============================================================================

import numpy as np

UNIT = 0.844e-6         # pump current of one DAC unit at the low range, tt
BASE = 22               # units always on
RANGE_LOW = 16          # icp5 leaves 16 of the 40 reference units
RANGE_HIGH = 40
CODES = 64
FINE = 32


def current(code):
    """Nominal pump current at an icp code, UNIT (BASE + icp[4:0]), x RANGE_HIGH / RANGE_LOW with icp5."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError("icp code %d outside 0 to %d" % (code, CODES - 1))
    scale = RANGE_HIGH / RANGE_LOW if code & FINE else 1.0
    return UNIT * (BASE + code % FINE) * scale


def code_for(target):
    """icp code whose nominal current lies nearest TARGET, clamped to the ends."""
    if not np.isfinite(target) or target <= 0:
        raise ValueError("pump current %r is not a positive number" % target)
    currents = np.array([current(code) for code in range(CODES)])
    return int(np.argmin(np.abs(np.log(currents / target))))
