#!/usr/bin/env python3
# =============================================================================
# dtc.py  reference buffer and DTC over every code
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import dtc, spice

RESOLUTION_PS = 0.05


def main():
    corner = spice.corner()
    cpu = {}
    result = dtc.characterise(corner, corner["dir"], cpu=cpu)
    np.savetxt(corner["dir"] / "delays_ps.txt", result["delays"], fmt="%.4f",
               header="delay from ref_in to ref_d in ps, one line a code from 0")

    for name in ("step_max_ps", "range_ps", "step_ps", "bow_ps", "inl_ps",
                 "delay0_ps", "power_mw"):
        spice.figure(name, result[name])

    # each code must not remember the one before it
    change_ps = result["predecessor_ps"]
    print("# same code after another predecessor: largest change %.4f ps (%.1f %% of a mean step)"
          % (change_ps, 100 * change_ps / result["step_ps"]))
    spice.figure("predecessor_ps", change_ps)

    # the figures are only as good as the time step across the edges
    error_ps = result["resolution_ps"]
    print("# largest time step across an output edge: %.3f ps" % result["edge_step_ps"])
    print("# delay change with a 1 ps step cap, codes %s: %.4f ps"
          % (" and ".join("%d to %d" % block for block in dtc.FINE_BLOCKS), error_ps))
    spice.figure("resolution_ps", error_ps)
    print("# cpu: sweep %.0f s in %d parts, reordered codes %.0f s, 1 ps step cap %.0f s"
          % (sum(cpu["sweep"]), len(cpu["sweep"]), sum(cpu["order"]), sum(cpu["fine"])))

    if error_ps > RESOLUTION_PS:
        raise spice.SimError("time step too coarse: delays move %.3f ps" % error_ps)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, dtc.DtcError) as error:
        print("# dtc bench failed: %s" % error)
        sys.exit(1)
