#!/usr/bin/env python3
# =============================================================================
# sampler.py  sampler and far arbiter against zero net pump charge
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assay import measure, sampler, spice             # noqa: E402
from assay.measure import MeasureError, edges, worst  # noqa: E402

# -----------------------------------------------------------------------------
# stimulus
# -----------------------------------------------------------------------------
PERIOD       = 8e-9      # 125 MHz reference
REF_HIGH     = 4e-9
EDGE         = 100e-12   # reference source edges
CLOCK_EDGE   = 50e-12    # prescaler output edges into the counters
DIVISION     = 7         # program count with the swallow count at zero
FIRST        = 11.1e-9   # place cycle, one period after the second start pulse
ENABLE       = 0.1e-9    # pump_enable rises
RELEASE      = (0.8e-9, 1.0e-9)   # first start pulse, start and width
WARM         = (3.1e-9, 4.0e-9)   # second start pulse, shaped as a cycle to settle the ref path
LEAD         = 2         # ref pulses ahead of cycle 0

# The counters need three clock edges to reach their held state (div
# high), so the clock starts four edges ahead of run. Its fifth edge falls
# 1.89 ns after the second start pulse, where run has risen 0.87 ns (fast),
# 1.22 ns (tt) and 1.78 ns (slow) after it (the bench's start on the
# schematic, working copy of 3f32c63), so the count starts on the same
# edge at every corner.
CLOCK_START  = 0.394e-9
READ_AFTER   = 3.5e-9    # early read just before ref falls
CHARGE_FROM  = -1.5e-9   # cycle window for the net charge, from the ref edge
TMAX         = 100e-12
CYCLES       = 48        # transient length in cycles; the bench stops it earlier

# The search reads each cycle this long after its source edge, before the
# next cycle's trim code is switched in, so the code can follow the read.
STOP_AFTER   = 3e-9
PLACE_STOP   = 5.5e-9    # div edges within half a period of the place cycle's ref
PAIR_WINDOW  = 1e-9      # detector pulses rise this soon after their input edges
FINISH       = 5.5e-9    # last cycle's read with up to 2 ns from source to ref
LATE         = 1e-12     # a stop may fall this much short of its time

TRIM_CODES   = (32, 0, 16, 24, 40, 48, 63)
TRIM_MID     = 32
TRIM_SWITCH  = 4e-9      # trim code changes this long after its cycle's ref edge

SPAN         = 64e-12    # reach of the decision search at mid code
CHARGE       = (-64e-12, 64e-12)   # skews for the net-charge line, with the probe's zero
RESOLVE      = 0.7e-12   # 64 ps halved 7 times, with room for skews off their targets
CHECK_HALF   = 0.5e-12   # first bracket around the predicted point at the nulling code
CHECK_RESOLVE = 1.2e-12  # the old 1 ps grid's brackets came out 1.08 ps wide
CHECK_REACH  = 16e-12
FAR_RESOLVE  = 1e-12     # the far threshold needs no finer grid than its limits
FAR_REACH    = 128e-12

# The arbiter's imbalance (gdiv - gref) is read this long after the mean of
# its two input crossings, and a pair of cycles is interpolated at the
# latest of these times at which both still lie within IMBALANCE_LINEAR.
IMBALANCE_AFTER  = np.arange(0.0, 81e-12, 5e-12)
IMBALANCE_LINEAR = 0.25
IMBALANCE_STEP   = 0.4   # cycles are placed this fraction of the resolution off the estimate
SEARCH_CYCLES    = 16

DTC_CODE     = 256
ICP_CODE     = 32        # nominal pump current, 46.4 uA
VTUNE        = 0.57
POLARITY     = -1        # the detector's up drives the pump's sink

# fF nodes hold less charge than the default chgtol, so edges would pass
# unchecked by the truncation-error control and move by picoseconds.
CHGTOL       = 1e-18

# -----------------------------------------------------------------------------
# loads (estimates from the synthesizer netlist)
# -----------------------------------------------------------------------------
WIRE_REF     = "8f"
WIRE_DIV     = "8f"
WIRE_PULSE   = "3f"
WIRE_EARLY   = "2f"
WIRE_FAR     = "2f"


def ref_points(rises, vdd, warm=False):
    points = [0.0, 0.0]
    if warm:
        for start, width in (RELEASE, WARM):
            points += [start, 0.0, start + EDGE, vdd, start + width, vdd,
                       start + width + EDGE, 0.0]
    for rise in rises:
        points += [rise, 0.0, rise + EDGE, vdd, rise + REF_HIGH, vdd,
                   rise + REF_HIGH + EDGE, 0.0]
    return points


def trim_points(rises, codes, bit, vdd):
    """One trim bit's source, switched TRIM_SWITCH after the ref edge
    ahead of each cycle whose code differs from the one before."""
    level = vdd * ((codes[0] >> bit) & 1)
    points = [0.0, level]
    for rise, after in zip(rises, codes[1:]):
        value = vdd * ((after >> bit) & 1)
        if value != level:
            points += [rise + TRIM_SWITCH, level, rise + TRIM_SWITCH + EDGE, value]
            level = value
    return points


def numbers(points):
    return " ".join("%.9e" % x for x in points)


def pwl(points):
    return "PWL(" + " ".join("%.9e %g" % pair for pair in zip(points[::2], points[1::2])) + ")"


def static(value, width):
    """Ports of a static register on the one and zero buffers, bit 0 first."""
    return " ".join("one" if (value >> k) & 1 else "zero" for k in range(width))


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def deck(corner, rises, codes):
    """Deck for the cycles planned so far, which start at RISES with the
    trim CODES; the session adds later cycles by altering the sources."""
    vdd = corner["vdd"]
    clock = PERIOD / DIVISION
    trim_lines = []
    for bit in range(6):
        trim_lines += ["Vt%d tsrc%d 0 %s" % (bit, bit, pwl(trim_points(rises, codes, bit, vdd))),
                       "Xbt%d trim%d tsrc%d vdd 0 sg13g2_buf_2" % (bit, bit, bit)]

    # The pump and the far arbiter come last, so that a mismatch sample
    # draws the same values for every other device as the decks without
    # them.
    return "\n".join([
        "* sampler against zero net pump charge",
        spice.includes(corner) + ".include %s" % KIT_CELLS,
        "",
        "Vdd  vdd  0  {vdd}",
        "",
        "* static logic levels through kit buffers",
        "Vhi  hi   0  {vdd}",
        "Vlo  lo   0  0",
        "Xone  one  hi  vdd  0  sg13g2_buf_2",
        "Xzero  zero  lo  vdd  0  sg13g2_buf_2",
        "",
        "* reference: 50 ohm source, refbuf, logic clock root, dtc at mid code",
        "Vref  refsrc  0  %s" % pwl(ref_points(rises, vdd, warm=True)),
        "Rref  refsrc  refin  50",
        "Xrefbuf  refin  clk_ref  vdd  0  refbuf",
        "Xclock  clk_logic  clk_ref  vdd  0  sg13g2_buf_2",
        "Xdtc  clk_ref  ref  %s  vdd  0  dtc" % static(DTC_CODE, 9),
        "Cw_ref  ref  0  %s" % WIRE_REF,
        "",
        "* divider: counters at a swallow count of zero, from a prescaler-rate clock",
        "Vclk  clksrc  0  pulse(0 {vdd} %.6e %g %g %.6e %.6e)"
        % (CLOCK_START, CLOCK_EDGE, CLOCK_EDGE, clock / 2 - CLOCK_EDGE, clock),
        "Xclkbuf  prescaled  clksrc  vdd  0  sg13g2_buf_2",
        "Xcnt  prescaled  zero  zero  mc  div  run  vdd  0  counters",
        "Xmc  mcl  mc  vdd  0  sg13g2_inv_1",
        "Cw_div  div  0  %s" % WIRE_DIV,
        "",
        "* detector, released by pump_enable and the two start pulses",
        "Ven  ensrc  0  PWL(0 0 %.6e 0 %.6e {vdd})" % (ENABLE, ENABLE + EDGE),
        "Xben  enable  ensrc  vdd  0  sg13g2_buf_2",
        "Xpfd  ref  div  up  upb  dn  dnb  enable  run  hold  vdd  0  pfd",
        "Cw_run  run  0  10f",
        "Cw_hold  hold  0  10f",
        "Cw_up  up  0  %s" % WIRE_PULSE,
        "Cw_upb  upb  0  %s" % WIRE_PULSE,
        "Cw_dn  dn  0  %s" % WIRE_PULSE,
        "Cw_dnb  dnb  0  %s" % WIRE_PULSE,
        "",
        "* sampler with its trim code, and the logic input it drives",
        "Xsam  ref  div  early  trim0 trim1 trim2 trim3 trim4 trim5  vdd  0  sampler",
        ] + trim_lines + [
        "Xlogic  earlyl  early  vdd  0  sg13g2_inv_1",
        "Cw_early  early  0  %s" % WIRE_EARLY,
        "",
        "* detector into the pump, output held at vtune",
        "Vvref  vrefsrc  0  0.4",
        "Rvref  vrefsrc  vref  1k",
        "Xcp  dn  dnb  up  upb  pump  ibias_cp  vref  %s  vdd  0  cp" % static(ICP_CODE, 6),
        "Vpump  pump  0  %g" % VTUNE,
        "Iref  vdd  iref  20u",
        "Xbias  iref  ibias_cp  icml1  icml2  vdd  0  bias",
        "XMl1  icml1  icml1  0  0  sg13_lv_nmos  w=1.5u  l=0.5u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u",
        "XMl2  icml2  icml2  0  0  sg13_lv_nmos  w=1.5u  l=0.5u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u",
        "",
        "* far arbiter on the same inputs and trim bits, and the logic input it drives",
        "Xfar  ref  div  far  trim0 trim1 trim2 trim3 trim4 trim5  vdd  0  farbiter",
        "Xfarlogic  farl  far  vdd  0  sg13g2_inv_1",
        "Cw_far  far  0  %s" % WIRE_FAR,
        "",
        ".options method=trap chgtol=%g" % CHGTOL,
        ".tran 1p %.6e 0 %g" % (FIRST + PERIOD * CYCLES, TMAX),
        ".end", ""])


# -----------------------------------------------------------------------------
# steered run
# -----------------------------------------------------------------------------
CPU = []
COLUMNS = ("v(ref)", "v(div)", "v(early)", "v(xsam.diva)", "v(up)", "v(dn)", "i(vpump)",
           "v(xsam.refa)", "v(xsam.gref)", "v(xsam.gdiv)", "v(run)",
           "v(far)", "v(xfar.refa)", "v(xfar.diva)", "v(xfar.gref)", "v(xfar.gdiv)")

# trace columns of each arbiter's refa, diva, gref and gdiv
SAMPLER_NODES = (8, 4, 9, 10)
FAR_NODES     = (13, 14, 15, 16)


class Run:
    """One transient whose cycles are planned while it runs.

    Two ref pulses start the run. The first and pump_enable set the
    release flip-flops, and the second raises run, which releases the
    detector and the counters just after its edge. The counters then
    count a whole cycle, so their first div edge falls within a few
    hundred ps of the next ref edge, that of cycle 0, which places div
    against ref. Every later cycle asks for a skew of div against ref and
    a trim code; cycle 1 keeps cycle 0's code, because its code switches
    before the place is read.
    """

    def __init__(self, corner, name):
        self.corner = corner
        self.name = name
        self.half = corner["vdd"] / 2
        self.rises = [FIRST]
        self.codes = [TRIM_MID]
        self.read_bits = []
        self.now = 0.0
        self.data = corner["dir"] / (name + ".dat")
        self.session = spice.Session(deck(corner, self.rises, self.codes),
                                     corner["dir"], name, cpu=CPU)
        try:
            self.session.command("stop when time = %.9e" % (FIRST + PLACE_STOP), "run")
            columns = self.trace()
            released(columns, self.half)
            self.place_skew = self.skews(LEAD + 1, columns)[0]
            paired(columns, self.half, self.place_skew)
            self.inherent = lead(self.place_skew)
        except MeasureError:
            self.kill()
            raise

    @property
    def count(self):
        """Ref edges in the trace once every planned cycle has run."""
        return len(self.rises) + LEAD

    @property
    def measured(self):
        """Trim codes of the cycles after the place cycle."""
        return self.codes[1:]

    # waveforms so far
    def trace(self):
        self.session.command("wrdata %s %s" % (self.data.name, " ".join(COLUMNS)))
        columns = spice.wrdata(self.data, len(COLUMNS))
        self.now = columns[0][-1]
        return columns

    def skews(self, count, columns=None):
        """Skews of cycle 0 on; the start pulses have no div edge."""
        t, ref, div = (columns or self.trace())[:3]
        ref_edges = edges(t, ref, self.half, least=count)[LEAD:count]
        div_edges = edges(t, div, self.half, least=1)
        return sampler.skews(ref_edges, div_edges, PERIOD / 2)

    # planning
    def plan(self, targets, codes):
        """Add cycles at skews TARGETS and trim CODES, and run on to the
        search's read of the last of them. Returns the skews and bits of
        the cycles after the place cycle; the last bit is read at the stop."""
        shift = self.inherent
        for target, code in zip(targets, codes):
            self.rises.append(FIRST + PERIOD * len(self.rises) + shift - target)
            self.codes.append(int(code))
        self.steer(self.rises[-1] + STOP_AFTER)

        columns = self.trace()
        if self.now < self.rises[-1] + STOP_AFTER - LATE:
            raise MeasureError("%s: ended at %.6g s, before the read at %.6g s"
                               % (self.name, self.now, self.rises[-1] + STOP_AFTER))
        t, ref, early = columns[0], columns[1], columns[3]
        count = self.count
        ref_edges = edges(t, ref, self.half, least=count)[LEAD + 1:count]
        skew = self.skews(count, columns)[1:]
        bit = sampler.levels(t, early, self.half, np.minimum(ref_edges + READ_AFTER, t[-1]))
        self.read_bits.append(bit)

        # The place cycle's ref path still remembers the start pulses, so
        # later cycles are placed from the last one.
        self.inherent += skew[-1] - targets[-1]
        return skew, bit

    def steer(self, stop):
        """Hand ngspice the sources from the present cycle on, and resume."""
        now = self.now
        first = max(k for k, rise in enumerate(self.rises) if rise <= now)
        rises = self.rises[first:]
        codes = self.codes[first:] + self.codes[-1:]
        for rise, before, after in zip(rises, codes[:-1], codes[1:]):
            if before != after and rise + TRIM_SWITCH <= now:
                raise MeasureError("%s: trim code %d asked for after its switch time"
                                   % (self.name, after))
        vdd = self.corner["vdd"]
        lines = ["delete all", "alter @vref[pwl] = [ %s ]" % numbers(ref_points(rises, vdd))]
        lines += ["alter @vt%d[pwl] = [ %s ]" % (bit, numbers(trim_points(rises, codes, bit, vdd)))
                  for bit in range(6)]
        lines += ["stop when time = %.9e" % stop, "resume"]
        self.session.command(*lines)

    def finish(self):
        """Run on to the last cycle's own read and close the session."""
        self.session.command("delete all", "stop when time = %.9e" % (self.rises[-1] + FINISH),
                             "resume")
        columns = self.trace()

        # time points and iterations into the log
        self.session.command("rusage all")
        self.session.close()
        if self.now < self.rises[-1] + FINISH - LATE:
            raise MeasureError("%s: ended at %.6g s, before the last read" % (self.name, self.now))
        released(columns, self.half)
        return columns

    def kill(self):
        if self.session.proc.poll() is None:
            self.session.proc.kill()
            self.session.proc.wait()


def lead(place_skew):
    """Shift of the ref edges after the place cycle that pairs each with
    the next div edge. Cycle 1's source is set at the place stop, so
    that div edge must leave room for it."""
    if not abs(place_skew) < PERIOD / 2:
        raise MeasureError("place cycle skew %.6g s beyond half a period" % place_skew)
    if PERIOD + place_skew < PLACE_STOP + EDGE:
        raise MeasureError("place cycle skew %.6g s leaves cycle 1 no room after the place stop"
                           % place_skew)
    return place_skew


# -----------------------------------------------------------------------------
# cycle measures
# -----------------------------------------------------------------------------
def released(columns, half):
    """Raise unless run is high from the place cycle's ref edge on."""
    t, ref, run = (np.asarray(columns[k], dtype=float) for k in (0, 1, 11))
    if run.shape != t.shape:
        raise MeasureError("run trace does not match its time axis")
    place = edges(t, ref, half, least=LEAD + 1)[LEAD]
    if not np.all(run[t >= place] > half):
        raise MeasureError("run is not high from the place cycle's ref edge on")


def paired(columns, half, place_skew):
    """Raise unless the detector took the place cycle's ref and div edges
    as one pair and holds neither up nor dn at the place stop."""
    t, ref, up, dn = (np.asarray(columns[k], dtype=float) for k in (0, 1, 5, 6))
    if not (up.shape == t.shape and dn.shape == t.shape):
        raise MeasureError("up or dn trace does not match its time axis")
    place = edges(t, ref, half, least=LEAD + 1)[LEAD]
    try:
        sampler.pulses(t, up, half, [place], PAIR_WINDOW)
        sampler.pulses(t, dn, half, [place + place_skew], PAIR_WINDOW)
    except MeasureError as error:
        raise MeasureError("place cycle not paired by the detector: %s" % error) from None
    if not (up[-1] < half and dn[-1] < half):
        raise MeasureError("the detector still holds up or dn at the place stop")


def cycles(columns, count, half):
    """Skew, bit, div path delay, net charge and pulse widths of the cycles
    after the place cycle, up to ref edge COUNT - 1. A cycle whose charge
    window is not yet over gets nan."""
    t, ref, div, early, diva, up, dn, current = columns[:8]
    ref_edges = edges(t, ref, half, least=count)[LEAD + 1:count]
    div_edges = edges(t, div, half, least=count - LEAD)
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 2)

    bit = sampler.levels(t, early, half, np.minimum(ref_edges + READ_AFTER, t[-1]))
    delay = div_path(t, diva, half, ref_edges, skew, div_edges)
    _, up_width = sampler.pulses(t, up, half, ref_edges, 1e-9)
    _, dn_width = sampler.pulses(t, dn, half, ref_edges + skew, 1e-9)

    starts = ref_edges + CHARGE_FROM
    ends = np.append(starts[1:], ref_edges[-1] + CHARGE_FROM + PERIOD)
    charge = np.full(ref_edges.size, np.nan)
    done = ends <= t[-1]
    if np.any(done):
        charge[done] = [measure.charge(t, current, [a, b])[0]
                        for a, b in zip(starts[done], ends[done])]
    return {"skew": skew, "bit": bit, "delay": delay, "charge": charge,
            "up": up_width, "dn": dn_width}


def div_path(t, diva, half, ref_edges, skew, div_edges):
    """Delay from each cycle's div edge to the arbiter's div input."""
    arbiter = edges(t, diva, half, least=ref_edges.size)
    starts = div_edges[np.searchsorted(div_edges, ref_edges + skew - 1e-12)]
    later = np.searchsorted(arbiter, starts)
    if np.any(later >= arbiter.size):
        raise MeasureError("a div edge never reaches the arbiter")
    return sampler.delays_after(starts, arbiter[later])


def arbiter(columns, count, half, nodes=SAMPLER_NODES):
    """Input skew at the arbiter (diva less refa) and the latch's imbalance
    rows of the cycles after the place cycle, up to ref edge COUNT - 1.
    NODES picks the sampler's arbiter or the far one."""
    t, ref, div = columns[:3]
    refa, diva, gref, gdiv = (columns[k] for k in nodes)
    ref_edges = edges(t, ref, half, least=count)[LEAD + 1:count]
    div_edges = edges(t, div, half, least=count - LEAD)
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 2)
    starts = div_edges[np.searchsorted(div_edges, ref_edges + skew - 1e-12)]
    ref_inputs = edges(t, refa, half, least=ref_edges.size)
    div_inputs = edges(t, diva, half, least=ref_edges.size)
    later_ref = np.searchsorted(ref_inputs, ref_edges)
    later_div = np.searchsorted(div_inputs, starts)
    if np.any(later_ref >= ref_inputs.size) or np.any(later_div >= div_inputs.size):
        raise MeasureError("an edge never reaches the arbiter")
    ref_in, div_in = ref_inputs[later_ref], div_inputs[later_div]
    rows = sampler.imbalance(t, gref, gdiv, 0.5 * (ref_in + div_in), IMBALANCE_AFTER)
    return div_in - ref_in, rows


def sampler_side(columns, count, half):
    """Skew and early bit of each cycle, with the sampler's arbiter rows."""
    read = cycles(columns, count, half)
    arrival, rows = arbiter(columns, count, half)
    return read["skew"], read["bit"], arrival, rows


def far_side(columns, count, half):
    """Skew of each cycle and the far flag inverted, so that 1 marks div
    ahead of the far threshold as early marks it ahead of the sampler's,
    with the far arbiter's rows."""
    t, ref, div, far = (columns[k] for k in (0, 1, 2, 12))
    ref_edges = edges(t, ref, half, least=count)[LEAD + 1:count]
    div_edges = edges(t, div, half, least=count - LEAD)
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 2)
    bit = 1 - sampler.levels(t, far, half, np.minimum(ref_edges + READ_AFTER, t[-1]))
    arrival, rows = arbiter(columns, count, half, FAR_NODES)
    return skew, bit, arrival, rows


def far_delays(columns, count, half):
    """Delay from each cycle's div edge to the far arbiter's div input."""
    t, ref, div = columns[:3]
    ref_edges = edges(t, ref, half, least=count)[LEAD + 1:count]
    div_edges = edges(t, div, half, least=count - LEAD)
    skew = sampler.skews(ref_edges, div_edges, PERIOD / 2)
    return div_path(t, columns[FAR_NODES[1]], half, ref_edges, skew, div_edges)


# -----------------------------------------------------------------------------
# searches
# -----------------------------------------------------------------------------
def estimate(arrival, bit, rows, code, codes):
    """Arrival skew at which the arbiter balances, from the nearest pair of
    cycles either side of it; cycles at every code count, since trim acts
    before the arbiter. Falls back to the pair at CODE."""
    for chosen in (np.ones(arrival.size, dtype=bool), codes == code):
        ones = np.nonzero(chosen & (bit == 1))[0]
        zeros = np.nonzero(chosen & (bit == 0))[0]
        if ones.size == 0 or zeros.size == 0:
            continue
        low = ones[np.argmax(arrival[ones])]
        high = zeros[np.argmin(arrival[zeros])]
        if arrival[low] >= arrival[high]:
            continue
        # At the mean input crossing itself the reads of a distant pair are
        # far from a straight line, so the pair must stay within the limit
        # 5 ps later.
        point = sampler.crossing((arrival[low], rows[low]), (arrival[high], rows[high]),
                                 IMBALANCE_LINEAR, earliest=1)
        if point is not None:
            return point

        # A cycle whose latch is still balanced at the last read has not
        # taken the sign of its bit yet and lies within a fraction of a ps.
        if not (np.any(rows[low] > 0) or np.any(rows[high] < 0)):
            continue
        return arrival[low] if abs(rows[low][-1]) < abs(rows[high][-1]) else arrival[high]
    return None


def locate(run, code, resolution, centre, reach, side=None):
    """Cycles at CODE until its decision point is bracketed within
    RESOLUTION. Each cycle is placed a little off the point estimated from
    the arbiter's imbalance, on the side of the wider part of the bracket,
    so the bracket closes in two or three cycles where halving it took
    seven. Returns the point, interpolated between the bracket's ends, and
    the bracket's region as decision_point gives it. SIDE reads the
    arbiter searched, the sampler's by default."""
    step = IMBALANCE_STEP * resolution
    placed = []
    for _ in range(SEARCH_CYCLES):
        every_skew, every_bit, arrival, rows = (side or sampler_side)(run.trace(), run.count,
                                                                       run.half)
        read = {"skew": every_skew, "bit": every_bit}
        codes = np.array(run.measured)
        at = codes == code
        skew, bit = read["skew"][at], read["bit"][at]
        if not (np.any(bit == 1) and np.any(bit == 0)):
            target = sampler.next_skew(skew, bit, resolution, centre, reach)

            # a point estimated beyond the cycles at CODE is stepped past
            guess = estimate(arrival, read["bit"], rows, code, codes)
            if guess is not None:
                near = np.nonzero(at)[0][np.argmin(np.abs(arrival[at] - guess))]
                guess -= arrival[near] - read["skew"][near]
                step = IMBALANCE_STEP * resolution
                if bit[0] == 1 and skew.max() < guess < target:
                    target = min(guess + step, max(guess + 0.5 * step, skew.max() + 0.95 * resolution))
                elif bit[0] == 0 and target < guess < skew.min():
                    target = max(guess - step, min(guess - 0.5 * step, skew.min() - 0.95 * resolution))
            run.plan([target], [code])
            continue
        point, region = sampler.decision_point(skew, bit)
        ones = np.nonzero(at & (read["bit"] == 1))[0]
        zeros = np.nonzero(at & (read["bit"] == 0))[0]
        early = ones[np.argmax(read["skew"][ones])]
        late = zeros[np.argmin(read["skew"][zeros])]
        low, high = read["skew"][early], read["skew"][late]
        if region >= -resolution:
            inside = None
            if region < 0:
                inside = sampler.crossing((read["skew"][early], rows[early]),
                                          (read["skew"][late], rows[late]), IMBALANCE_LINEAR)
            return (point if inside is None else inside), region
        # Skew maps to arrival skew through the cycle at CODE nearest the
        # estimate, because a div edge that comes long after ref reaches
        # the arbiter about 1 ps later.
        guess = estimate(arrival, read["bit"], rows, code, codes)
        if guess is not None:
            near = np.nonzero(at)[0][np.argmin(np.abs(arrival[at] - guess))]
            guess -= arrival[near] - read["skew"][near]
        guess = point if guess is None else min(max(guess, low), high)

        # the step doubles while the cycles land on one side of the point
        if placed:
            placed[-1] = read["bit"][-1]
            if len(placed) > 1 and placed[-1] == placed[-2]:
                step *= 2
        if guess - low > high - guess:
            target = max(guess - step, 0.5 * (low + guess))
        else:
            target = min(guess + step, 0.5 * (guess + high))
        run.plan([target], [code])
        placed.append(None)
    raise MeasureError("decision point at code %d not bracketed within %.3g s in %d cycles"
                       % (code, resolution, SEARCH_CYCLES))


def main():
    corner = spice.corner()
    run = Run(corner, "search")
    try:
        figures(run)
    finally:
        run.kill()


def figures(run):
    half = run.half

    # probe the trim codes at aligned edges, then the net charge's line
    # The place cycle's div edge falls anywhere within half a period of its
    # ref edge, and the pump leaves part of that pulse's charge in the next
    # cycles, so the line starts with the third probe cycle.
    probe = np.arange(len(TRIM_CODES))
    lined = np.arange(2, len(TRIM_CODES) + len(CHARGE))
    run.plan([0.0], TRIM_CODES[:1])
    run.plan([0.0] * (len(TRIM_CODES) - 1) + list(CHARGE),
             list(TRIM_CODES[1:]) + [TRIM_MID] * len(CHARGE))

    # decision point at mid code
    offset, region = locate(run, TRIM_MID, RESOLVE, 0.0, SPAN)
    mid = [k for k, code in enumerate(run.measured) if code == TRIM_MID]

    # far arbiter's threshold at mid code, from every cycle so far
    far, far_region = locate(run, TRIM_MID, FAR_RESOLVE, offset, FAR_REACH, far_side)
    print("# far threshold %.2f ps, region %.2f ps, %.2f ps after the decision point"
          % (far * 1e12, far_region * 1e12, (far - offset) * 1e12))
    so_far = cycles(run.trace(), run.count, half)

    if np.max(np.abs(so_far["skew"][probe])) > 2e-12:
        raise MeasureError("div moves %.3g s from ref over the probe" % worst(so_far["skew"][probe]))
    codes, shifts = sampler.trim_shifts(TRIM_CODES, so_far["delay"][probe], TRIM_MID)
    print("# trim shifts (ps) at codes %s: %s" % (
        " ".join(str(c) for c in codes), " ".join("%.2f" % (x * 1e12) for x in shifts)))
    far_delay = far_delays(run.trace(), run.count, half)[probe]
    _, far_shifts = sampler.trim_shifts(TRIM_CODES, far_delay, TRIM_MID)
    tracking = sampler.worst_difference(far_shifts, shifts)

    zero, slope = sampler.zero_charge_point(so_far["skew"][lined], so_far["charge"][lined], POLARITY)
    fitted = slope * (so_far["skew"][lined] - zero)
    print("# net charge slope %.2f uA, largest residue %.4f fC"
          % (-slope * 1e6, np.max(np.abs(so_far["charge"][lined] - fitted)) * 1e15))
    ahead = so_far["charge"][:2] - slope * (so_far["skew"][:2] - zero)
    print("# place cycle %.1f ps, first two probe cycles %.4f and %.4f fC off the line"
          % (run.place_skew * 1e12, ahead[0] * 1e15, ahead[1] * 1e15))
    gap = offset - zero
    print("# decision point %.2f ps, region %.2f ps (negative: clean step) over %d cycles"
          % (offset * 1e12, region * 1e12, len(mid)))

    code, left = sampler.null_code(codes, shifts, gap)
    margin = sampler.trim_reach(shifts, gap)
    reset = sampler.value_at(so_far["skew"][lined], so_far["up"][lined], 0.0)

    # decision point at the nulling code
    if margin < 0:
        print("# gap beyond the trim's reach: no cycles at the nulling code")
    else:
        print("# nulling code %d, predicted gap left %.2f ps" % (code, left * 1e12))
        predicted = zero + left
        run.plan([predicted - CHECK_HALF, predicted + CHECK_HALF], [code, code])
        point, trimmed_region = locate(run, code, CHECK_RESOLVE, predicted, CHECK_REACH)

    # every cycle again from the whole trace, as the search read it
    final = cycles(run.finish(), run.count, half)
    for read in run.read_bits:
        if np.any(read != final["bit"][:read.size]):
            raise MeasureError("a bit changed after the search read it")
    for name in ("skew", "charge", "delay"):
        early = so_far[name]
        read = np.isfinite(early)
        if not np.allclose(final[name][:early.size][read], early[read], rtol=1e-9, atol=0):
            raise MeasureError("%s of an early cycle changed as the run went on" % name)

    spice.figure("offset_ps", offset * 1e12)
    spice.figure("zero_charge_ps", zero * 1e12)
    spice.figure("offset_gap_ps", gap * 1e12)
    spice.figure("charge_at_zero_skew_fc", -slope * zero * 1e15)
    spice.figure("pfd_reset_ps", reset * 1e12)
    spice.figure("trim_code", code)
    spice.figure("trim_early_ps", shifts.max() * 1e12)
    spice.figure("trim_late_ps", shifts.min() * 1e12)
    spice.figure("trim_step_ps", (shifts[0] - shifts[-1]) / (codes[-1] - codes[0]) * 1e12)
    spice.figure("trim_margin_ps", margin * 1e12)
    spice.figure("far_offset_ps", (far - offset) * 1e12)
    spice.figure("far_trim_error_ps", tracking * 1e12)
    if margin >= 0:
        spice.figure("trimmed_gap_ps", (point - zero) * 1e12)
        spice.figure("trimmed_region_ps", trimmed_region * 1e12)
    spice.figure("cpu_s", sum(CPU))
    print("# %d cycles after the place cycle" % len(run.measured))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("# sampler bench failed: %s" % error)
        sys.exit(1)
