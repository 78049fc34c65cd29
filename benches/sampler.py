#!/usr/bin/env python3
# =============================================================================
# sampler.py  skew sweep of the sampler and PFD
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import sampler, spice                      # noqa: E402
from assay.measure import MeasureError, edges, worst  # noqa: E402

# -----------------------------------------------------------------------------
# stimulus
# -----------------------------------------------------------------------------
PERIOD       = 8e-9      # 125 MHz reference
REF_HIGH     = 4e-9
DIV_HIGH     = 1e-9      # counter output high time until the divider is drawn
EDGE         = 100e-12   # source edges
FIRST        = 2e-9
WARMUP       = 1         # cycles dropped before reading
COARSE       = 20e-12    # +/- span in 1 ps steps
FINE         = 0.6e-12   # +/- span in 0.1 ps steps around the coarse result
READ_AFTER   = 3.5e-9    # early read just before ref falls
BALANCE_SPAN = 5e-12     # up - dn fitted within this of its zero
TMAX         = 50e-12

# fF nodes hold less charge than the default chgtol, so edges would pass
# unchecked by the truncation-error control and move by picoseconds.
CHGTOL       = 1e-18

# -----------------------------------------------------------------------------
# loads (estimates until the pump and logic are drawn)
# -----------------------------------------------------------------------------
SWITCH_LOAD  = "10f"     # each pump steering switch gate
WIRE         = "2f"


def interleaved(values):
    """Alternate the sweep from both ends so early toggles every cycle."""
    values = list(values)
    order = []
    while values:
        order.append(values.pop(0))
        if values:
            order.append(values.pop())
    return np.array(order)


def pwl(rises, high, vdd):
    points = ["0 0"]
    for rise in rises:
        points += ["%.6e 0" % rise, "%.6e %g" % (rise + EDGE, vdd),
                   "%.6e %g" % (rise + high, vdd), "%.6e 0" % (rise + high + EDGE)]
    return "PWL(" + " ".join(points) + ")"


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def deck(corner, skews, data):
    vdd = corner["vdd"]
    cycles = WARMUP + len(skews)
    ref_rises = FIRST + PERIOD * np.arange(cycles)
    div_rises = ref_rises + np.concatenate((np.zeros(WARMUP), skews))
    stop = ref_rises[-1] + PERIOD
    return f"""* sampler and pfd skew sweep
{spice.includes(corner)}.include {KIT_CELLS}

Vdd  vdd  0  {{vdd}}

* reference: 50 ohm source, refbuf, kit inverter stage as the dtc output
Vref  refsrc  0  {pwl(ref_rises, REF_HIGH, vdd)}
Rref  refsrc  refin  50
Xrefbuf  refin  refb  vdd  0  refbuf
Xdtc1  refc  refb  vdd  0  sg13g2_inv_2
Xdtc2  ref   refc  vdd  0  sg13g2_inv_2
Cw_ref  ref  0  {WIRE}

* divider: kit buffer and inverter stage as the counter output
Vdiv  divsrc  0  {pwl(div_rises, DIV_HIGH, vdd)}
Xdivbuf  divb  divsrc  vdd  0  sg13g2_buf_2
Xcnt1  divc  divb  vdd  0  sg13g2_inv_2
Xcnt2  div   divc  vdd  0  sg13g2_inv_2
Cw_div  div  0  {WIRE}

* devices under test
Xpfd  ref  div  up  upb  dn  dnb  vdd  0  pfd
Xsam  ref  div  early  vdd  0  sampler

* loads
Cup   up   0  {SWITCH_LOAD}
Cupb  upb  0  {SWITCH_LOAD}
Cdn   dn   0  {SWITCH_LOAD}
Cdnb  dnb  0  {SWITCH_LOAD}
Xlogic  earlyl  early  vdd  0  sg13g2_inv_1
Cw_early  early  0  {WIRE}

.options method=trap chgtol={CHGTOL:g}
.tran 1p {stop:.6e} 0 {TMAX:g}
.control
run
rusage time
wrdata {data} v(ref) v(div) v(up) v(upb) v(dn) v(dnb) v(early)
.endc
.end
"""


# -----------------------------------------------------------------------------
# one sweep
# -----------------------------------------------------------------------------
def sweep(corner, skews, name):
    data = corner["dir"] / (name + ".dat")
    spice.run(deck(corner, skews, data.name), corner["dir"], name)
    t, ref, div, up, upb, dn, dnb, early = spice.wrdata(data, 7)
    half = corner["vdd"] / 2

    ref_edges = edges(t, ref, half, least=WARMUP + len(skews))[WARMUP:]
    div_edges = edges(t, div, half, least=WARMUP + len(skews))
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 4)

    up_rise, up_width = sampler.pulses(t, up, half, ref_edges, 1e-9)
    dn_rise, dn_width = sampler.pulses(t, dn, half, ref_edges + skew, 1e-9)
    bit = sampler.levels(t, early, half, ref_edges + READ_AFTER)

    # true and complement crossings
    pairs = ((up, upb, True), (up, upb, False), (dn, dnb, True), (dn, dnb, False))
    skews_tc = []
    for true, comp, rising in pairs:
        true_edges = edges(t, true, half, rising=rising, after=ref_edges[0] - 1e-9)
        comp_edges = edges(t, comp, half, rising=not rising, after=ref_edges[0] - 1e-9)
        skews_tc.append(np.mean(sampler.skews(true_edges, comp_edges, 100e-12)))
    print("# %s complement minus true, up rise/fall, dn rise/fall: %s ps"
          % (name, " ".join("%.2f" % (x * 1e12) for x in skews_tc)))

    early_edges = np.sort(np.concatenate((
        edges(t, early, half, rising=True, least=0, after=ref_edges[0]),
        edges(t, early, half, rising=False, least=0, after=ref_edges[0]))))
    early_delay = (sampler.delays_after(ref_edges, early_edges)
                   if early_edges.size else np.zeros(0))

    return {"skew": skew, "bit": bit, "up": up_width, "dn": dn_width,
            "ref_up": up_rise - ref_edges, "div_dn": dn_rise - ref_edges - skew,
            "true_comp": worst(skews_tc), "early_delay": early_delay}


def main():
    corner = spice.corner()

    # coarse
    targets = np.arange(-COARSE, COARSE + 0.5e-12, 1e-12)
    probe = sweep(corner, np.zeros(1), "probe")
    inherent = probe["skew"][0]
    coarse = sweep(corner, interleaved(targets - inherent), "coarse")
    point, region = sampler.decision_point(coarse["skew"], coarse["bit"])
    print("# coarse decision point %.2f ps, region %.2f ps" % (point * 1e12, region * 1e12))

    # fine
    targets = point + np.arange(-FINE, FINE + 0.05e-12, 0.1e-12)
    fine = sweep(corner, interleaved(targets - inherent), "fine")
    skew = np.concatenate((coarse["skew"], fine["skew"]))
    bit = np.concatenate((coarse["bit"], fine["bit"]))
    offset, region = sampler.decision_point(skew, bit)
    print("# decision region %.3f ps (negative: clean step)" % (region * 1e12))

    # pfd
    balance, slope = sampler.balance_point(coarse["skew"], coarse["up"], coarse["dn"],
                                           span=BALANCE_SPAN)
    print("# up - dn slope %.3f ps/ps" % slope)
    reset = 0.5 * (sampler.value_at(coarse["skew"], coarse["up"], 0.0)
                   + sampler.value_at(coarse["skew"], coarse["dn"], 0.0))
    delays = np.concatenate((coarse["early_delay"], fine["early_delay"]))
    if delays.size == 0:
        raise MeasureError("early never changed over the sweep")

    spice.figure("offset_ps", offset * 1e12)
    spice.figure("pfd_reset_ps", reset * 1e12)
    spice.figure("pfd_offset_ps", balance * 1e12)
    spice.figure("offset_gap_ps", (offset - balance) * 1e12)
    spice.figure("ref_up_ps", np.mean(coarse["ref_up"]) * 1e12)
    spice.figure("div_dn_ps", np.mean(coarse["div_dn"]) * 1e12)
    spice.figure("true_comp_ps", coarse["true_comp"] * 1e12)
    spice.figure("early_min_ps", np.min(delays) * 1e12)
    spice.figure("early_max_ps", np.max(delays) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("# sampler bench failed: %s" % error)
        sys.exit(1)
