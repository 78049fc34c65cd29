# =============================================================================
# pump.py  nominal current law of the charge pump's icp DAC
# =============================================================================

import numpy as np

UNIT = 1.25e-6          # pump current of one DAC unit at the low range
BASE = 21               # units always on
RANGE = 32 / 18         # icp4 leaves 18 of the 32 reference units
CODES = 32


def current(code):
    """Nominal pump current at an icp code, Icp = UNIT (BASE + icp[3:0]), x RANGE with icp4."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError("icp code %d outside 0 to %d" % (code, CODES - 1))
    scale = RANGE if code & 16 else 1.0
    return UNIT * (BASE + (code & 15)) * scale


def code_for(target):
    """icp code whose nominal current lies nearest TARGET, clamped to the ends."""
    if not np.isfinite(target) or target <= 0:
        raise ValueError("pump current %r is not a positive number" % target)
    currents = np.array([current(code) for code in range(CODES)])
    return int(np.argmin(np.abs(np.log(currents / target))))
