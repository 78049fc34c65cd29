# =============================================================================
# logic.py  the logic's algorithms, with the package's constants
# =============================================================================

import numpy as np

from model.package import read_package

NAMES = (
    "REFERENCE_MHZ", "NINT_MIN", "NINT_MAX", "FRACTION_BITS", "COUNT_PRESCALER",
    "REGULATOR_START", "PRESET_SETTLE", "PRESET_BITS", "PRESET_START_CODE",
    "PRESET_LOW_FRACTION", "PRESET_HIGH_FRACTION", "PRESET_SETTLE_ACQ", "COUNT_READ_DELAY",
    "BAND_BITS", "BAND_START", "BAND_STEPS", "BAND_COARSE_STEPS", "BAND_COARSE_WINDOW",
    "BAND_FINE_WINDOW", "BAND_SETTLE",
    "KVCO_WINDOW", "KVCO_SETTLE",
    "ICP_BITS", "ICP_CODE_MIN", "ICP_CODE_MAX", "ICP_CODE_RESET", "ICP_UNIT_UA", "ICP_BASE_UNITS",
    "ICP_RANGE_LOW", "ICP_RANGE_HIGH", "ICP_LOOP_PRODUCT_X16", "ICP_LOOP_FRACTION",
    "COUNT_BITS", "KVCO_PLACE_BITS", "KVCO_SHAPE_POINTS", "KVCO_SHAPE_FRACTION", "KVCO_SHAPE_BITS",
) + tuple("KVCO_SHAPE_%d" % index for index in range(9)) + (
    "ACQUIRE_SETTLE", "ACQUIRE_TIMEOUT", "LOCK_RUN", "LOCK_HOLD_BLOCKS", "LOCK_TRIM_SPREAD",
    "LOSS_CYCLES", "CAL_NEAR", "CAL_OFFSET", "CAL_START_CYCLES",
    "SAMPLER_LATENCY",
    "RESIDUE_BITS", "CODE_BITS", "CODE_CENTRE",
    "GAIN_FRACTION", "GAIN_RESET", "GAIN_MIN", "GAIN_MAX", "LMS_GAIN_STEP",
    "BOW_FRACTION", "BOW_RESET", "BOW_MIN", "BOW_MAX", "LMS_BOW_STEP",
    "LMS_GEAR_BLOCK", "LMS_GEAR_AGREE", "LMS_GEAR_TOP",
    "TRIM_MIN", "TRIM_MAX", "TRIM_RESET", "TRIM_BLOCK", "TRIM_THRESHOLD",
)


# The far arbiter flags div more than this early of the trimmed decision
# point, on that side only, as the logic's plant places it. The circuit has
# no far arbiter yet.
FAR_OFFSET = 35e-12

# The gain's correction on the return from the start-up fraction is the
# gain times a constant with this many fraction bits, as in the logic.
RESCALE_BITS = 16


def constants(path=None):
    """Every constant the model takes from the logic's package."""
    if path is None:
        return read_package(NAMES)
    return read_package(NAMES, path)


def channel(ratio, k):
    """Integer part and fraction word of a division ratio."""
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * (1 << k["FRACTION_BITS"])))
    if frac == 1 << k["FRACTION_BITS"]:
        nint, frac = nint + 1, 0
    if not k["NINT_MIN"] <= nint <= k["NINT_MAX"]:
        raise ValueError("ratio %.6f outside %d to %d" % (ratio, k["NINT_MIN"], k["NINT_MAX"] + 1))
    return nint, frac


def near_integer(frac, k):
    """True when a fraction word lies within CAL_NEAR of an integer."""
    return min(frac, (1 << k["FRACTION_BITS"]) - frac) < k["CAL_NEAR"]


def start_fraction(frac, k):
    """Fraction word of the start-up calibration: CAL_OFFSET further from
    the nearest integer, towards the middle."""
    if frac < 1 << (k["FRACTION_BITS"] - 1):
        return frac + k["CAL_OFFSET"]
    return frac - k["CAL_OFFSET"]


# =============================================================================
# modulator with paired DTC code
# =============================================================================

class Modulator:
    """First-order accumulator; the DTC code of each step comes from the
    residue held before it, with the floor's remainder fed forward.

    Without a fixed OFFSET the code's offset follows the gain as in the
    logic, CODE_CENTRE plus half the gain in whole codes, so the mean DTC
    delay stays put while the LMS moves the gain.
    """

    def __init__(self, ratio, gain, bow, offset, k):
        self.k = k
        self.nint, self.frac = channel(ratio, k)
        self.gain, self.bow = int(gain), int(bow)
        self.fixed_offset = None if offset is None else int(offset)
        self.bits = k["FRACTION_BITS"]
        self.shift = k["RESIDUE_BITS"] + k["GAIN_FRACTION"]
        self.residue = 0
        self.carried = 1 << (self.shift - 1)

    @property
    def offset(self):
        if self.fixed_offset is not None:
            return self.fixed_offset
        return self.k["CODE_CENTRE"] + (self.gain >> (self.k["GAIN_FRACTION"] + 1))

    def step(self):
        """(modulus, code, phase) of one reference cycle."""
        k = self.k
        rbits = k["RESIDUE_BITS"]
        phase = self.residue >> (self.bits - rbits)
        shape = (phase * ((1 << rbits) - phase)) >> (rbits - 2)
        bend = (self.bow * shape) << (self.shift - rbits - k["BOW_FRACTION"])
        rounded = self.gain * phase + bend + self.carried
        delay = rounded >> self.shift
        self.carried = rounded & ((1 << self.shift) - 1)
        code = min(max(self.offset - delay, 0), (1 << k["CODE_BITS"]) - 1)

        total = self.residue + self.frac
        self.residue = total & ((1 << self.bits) - 1)
        modulus = self.nint + (total >> self.bits)
        return modulus, code, phase / (1 << rbits)


# =============================================================================
# sign-sign LMS and balance trim
# =============================================================================

class Lms:
    """Gain and bow stepped against the sampler's sign, by the residue.

    The sign is +1 when the sampler found div late. A residual that grows
    with the residue means the gain is high, so each coefficient steps
    against the product of the sign and its own zero-mean regressor.

    Each step is the coefficient's base step times its gear factor. Every
    LMS_GEAR_BLOCK adapting cycles a coefficient whose moves came to a net
    of LMS_GEAR_AGREE or more either way doubles its factor, up to
    LMS_GEAR_TOP, and any other halves it, down to 1. The factors and the
    block start again whenever the LMS starts adapting. The decisions pass
    through the sampler's latency whether or not the LMS adapts, as the
    logic's residue history does.

    The bow is held, with its factor at 1, through the first block and
    through every block that follows one in which the gain's moves agreed.
    While the gain slews, the signs follow its error, and on a channel
    with few residues they also move the bow one way.
    """

    def __init__(self, k, gain=None, bow=None):
        self.k = k
        self.gain = k["GAIN_RESET"] if gain is None else int(gain)
        self.bow = k["BOW_RESET"] if bow is None else int(bow)
        self.adapting = False
        self.failed = False
        self.bow_peak = 0
        self.queue = []
        self.start()

    def start(self):
        """Gear factors of 1, a new gear block and the bow held."""
        self.factors = [1, 1]
        self.nets = [0, 0]
        self.cycles = 0
        self.bow_free = False

    def correction(self):
        """Gain change on the return from the start-up fraction, unsigned."""
        k = self.k
        scale = k["CAL_OFFSET"] / (1 << k["FRACTION_BITS"]) / (k["NINT_MIN"] + 0.7)
        return (self.gain * int(scale * (1 << RESCALE_BITS) + 0.5)) >> RESCALE_BITS

    def rescale(self, up):
        """Gain moved once for the return, up when the start-up fraction
        lay above the channel's."""
        correction = self.correction()
        self.gain += correction if up else -correction

    def update(self, sign, phase, adapt=True):
        k = self.k
        self.queue.append((sign, phase))
        if len(self.queue) <= k["SAMPLER_LATENCY"]:
            return
        sign, phase = self.queue.pop(0)
        if not adapt:
            self.adapting = False
            return
        if not self.adapting:
            self.adapting = True
            self.start()

        # the bow's regressor is the middle half of the residue against the outer half
        ramp = 1 if phase >= 0.5 else -1
        shape = 1 if 0.25 <= phase < 0.75 else -1
        moves = (-sign * ramp, -sign * shape if self.bow_free else 0)
        self.gain += k["LMS_GAIN_STEP"] * self.factors[0] * moves[0]
        self.bow += k["LMS_BOW_STEP"] * self.factors[1] * moves[1]
        if not k["GAIN_MIN"] < self.gain < k["GAIN_MAX"] or not k["BOW_MIN"] < self.bow < k["BOW_MAX"]:
            self.failed = True
        self.gain = min(max(self.gain, k["GAIN_MIN"]), k["GAIN_MAX"])
        self.bow = min(max(self.bow, k["BOW_MIN"]), k["BOW_MAX"])
        self.bow_peak = max(self.bow_peak, abs(self.bow))

        # gear
        self.nets = [net + move for net, move in zip(self.nets, moves)]
        self.cycles += 1
        if self.cycles < k["LMS_GEAR_BLOCK"]:
            return
        agreed = [abs(net) >= k["LMS_GEAR_AGREE"] for net in self.nets]
        self.factors = [min(2 * factor, k["LMS_GEAR_TOP"]) if agree else max(factor // 2, 1)
                        for factor, agree in zip(self.factors, agreed)]
        self.bow_free = not agreed[0]
        if not self.bow_free:
            self.factors[1] = 1
        self.nets = [0, 0]
        self.cycles = 0


class Trim:
    """Balance trim: one step a block when early and late decisions differ,
    none in a block where the far arbiter flagged."""

    def __init__(self, k, code=None):
        self.k = k
        self.code = k["TRIM_RESET"] if code is None else int(code)
        self.balance = 0
        self.count = 0
        self.far_seen = False
        self.failed = False

    def restart(self):
        """A new block; the code is kept."""
        self.balance = self.count = 0
        self.far_seen = False

    def update(self, early, far=False):
        k = self.k
        self.balance += 1 if early else -1
        self.far_seen |= bool(far)
        self.count += 1
        if self.count < k["TRIM_BLOCK"]:
            return
        if not self.far_seen:
            if self.balance > k["TRIM_THRESHOLD"]:
                self.code += 1
            elif self.balance < -k["TRIM_THRESHOLD"]:
                self.code -= 1
        if not k["TRIM_MIN"] < self.code < k["TRIM_MAX"]:
            self.failed = True
        self.code = min(max(self.code, k["TRIM_MIN"]), k["TRIM_MAX"])
        self.restart()


# =============================================================================
# band search and loop gain
# =============================================================================

def count(freq, window, k, phase=0.5):
    """Frequency counter reading of fvco / prescaler over WINDOW cycles."""
    return int(np.floor(freq * window / (k["REFERENCE_MHZ"] * 1e6) / k["COUNT_PRESCALER"] + phase))


def band_search(counter, ratio, k):
    """Binary band search by frequency count, then the nearer of the last pair.

    COUNTER(band, window) returns the frequency counter's reading with that
    band set. Returns the band and the steps as (band, window, count, target).
    """
    bits = k["BAND_BITS"]
    band = 0
    steps = []

    def measure(trial, window):
        target = ratio * window / k["COUNT_PRESCALER"]
        reading = counter(trial, window)
        steps.append((trial, window, reading, target))
        return reading, target

    # binary steps, most significant bit first
    for index in range(bits):
        trial = band | (1 << (bits - 1 - index))
        window = k["BAND_COARSE_WINDOW"] if index < k["BAND_COARSE_STEPS"] else k["BAND_FINE_WINDOW"]
        reading, target = measure(trial, window)
        # a higher band code lowers the frequency, so a fast count keeps the bit
        if reading > target:
            band = trial
    last = steps[-1]

    # Fifth step: the channel lies between the last band counted and its
    # neighbour on the side the count pointed to; that neighbour is counted
    # and the nearer of the two kept.
    if k["BAND_STEPS"] > bits:
        other = last[0] + 1 if band == last[0] else last[0] - 1
        if 0 <= other < (1 << bits):
            reading, target = measure(other, k["BAND_FINE_WINDOW"])
            error, last_error = abs(reading - target), abs(last[2] - last[3])
            # a tie keeps the first band when the second count is fast
            keep = last_error < error or (last_error == error and reading > target)
            band = last[0] if keep else other
    return band, steps


def pump_units(code, k):
    """Pump current of an icp code in fine units of ICP_UNIT_UA / ICP_RANGE_LOW."""
    top = 1 << (k["ICP_BITS"] - 1)
    scale = k["ICP_RANGE_HIGH"] if code >= top else k["ICP_RANGE_LOW"]
    return (k["ICP_BASE_UNITS"] + code % top) * scale


def pump_current(code, k):
    """Nominal pump current of an icp code in amperes."""
    return pump_units(code, k) * k["ICP_UNIT_UA"] * 1e-6 / k["ICP_RANGE_LOW"]


def shape_table(k):
    """Local Kvco over the chord's at x = 0, 1/8, .. 1, fixed point."""
    if k["KVCO_SHAPE_POINTS"] != 9 or k["KVCO_PLACE_BITS"] < 3:
        raise ValueError("the logic interpolates 9 shape points over at least 3 place bits")
    return [k["KVCO_SHAPE_%d" % index] for index in range(9)]


def lock_place(count_low, kvco_count, ratio, k):
    """Place of the lock point in the chord, 0 at the low level and
    1 << KVCO_PLACE_BITS at the high level, as the logic works it out.

    The counts are taken modulo the counter and kept with 4 fraction bits,
    and the target count is N x KVCO_WINDOW / COUNT_PRESCALER cut to them.
    """
    fraction = 4
    width = k["COUNT_BITS"] + fraction
    nint, frac = channel(ratio, k)
    shift = k["FRACTION_BITS"] - fraction - int(np.log2(k["KVCO_WINDOW"] // k["COUNT_PRESCALER"]))
    target = (((nint << k["FRACTION_BITS"]) + frac) >> shift) % (1 << width)
    place = ((count_low << fraction) - target) % (1 << width)
    chord = kvco_count << fraction
    if place >> (width - 1):
        return 0
    if place >= chord:
        return 1 << k["KVCO_PLACE_BITS"]
    return (place << k["KVCO_PLACE_BITS"]) // chord


def local_shape(place, k):
    """Shape at a place, interpolated between the table's points."""
    table = shape_table(k)
    step_bits = k["KVCO_PLACE_BITS"] - 3
    index, step = place >> step_bits, place & ((1 << step_bits) - 1)
    above = table[min(index + 1, 8)]
    return (table[index] * ((1 << step_bits) - step) + above * step) >> step_bits


def icp_code(count_low, count_high, ratio, k):
    """icp code that holds Icp x Kvco / N at the lock point from the two
    Kvco counts.

    The target current is ICP_LOOP_PRODUCT x N / (kvco_count x shape) in
    fine units, where the shape is the local Kvco over the chord's at the
    lock point's place in the chord, with N cut to 10 fraction bits and the
    quotient cut to whole units as in the logic's division, and the code
    nearest to it in current is taken. A difference of zero or less keeps
    the reset code.
    """
    kvco_count = count_low - count_high
    if kvco_count <= 0:
        return k["ICP_CODE_RESET"], kvco_count
    nint, frac = channel(ratio, k)
    ratio_q10 = (nint << 10) + (frac >> (k["FRACTION_BITS"] - 10))
    shift = k["ICP_LOOP_FRACTION"] + 10
    place = lock_place(count_low % (1 << k["COUNT_BITS"]), kvco_count, ratio, k)
    divisor = kvco_count * local_shape(place, k)
    numerator = (k["ICP_LOOP_PRODUCT_X16"] * ratio_q10) << k["KVCO_SHAPE_FRACTION"]
    target = (numerator // divisor) >> shift
    code = k["ICP_CODE_MIN"]
    for step in range(k["ICP_CODE_MIN"], k["ICP_CODE_MAX"]):
        if target >= (pump_units(step, k) + pump_units(step + 1, k)) // 2:
            code = step + 1
    return code, kvco_count


# =============================================================================
# preset
# =============================================================================

def preset_fraction(code, k):
    """Nominal preset level of a code as a fraction of vdd."""
    top = (1 << k["PRESET_BITS"]) - 1
    if not 0 <= code <= top:
        raise ValueError("preset code %r outside 0 to %d" % (code, top))
    low, high = k["PRESET_LOW_FRACTION"], k["PRESET_HIGH_FRACTION"]
    return low + code * (high - low) / top


def preset_code(count_low, count_high, ratio, k):
    """Preset code nearest to the lock point's place in the chord.

    Code 0 and the top code are the levels of the two counts, so the code
    is the place scaled to the top code and rounded. A difference of zero
    or less keeps the start code.
    """
    kvco_count = count_low - count_high
    if kvco_count <= 0:
        return k["PRESET_START_CODE"]
    top = (1 << k["PRESET_BITS"]) - 1
    place = lock_place(count_low % (1 << k["COUNT_BITS"]), kvco_count, ratio, k)
    half = 1 << (k["KVCO_PLACE_BITS"] - 1)
    return (place * top + half) >> k["KVCO_PLACE_BITS"]


class LockDetector:
    """Lock from the balance trim, loss of lock from the far arbiter.

    At the end of each trim block lock is taken when, over the last
    LOCK_HOLD_BLOCKS blocks, the trim code stayed within LOCK_TRIM_SPREAD
    codes, no run of LOCK_RUN cycles of one sign was seen and vtune stayed
    inside the window comparator. The blocks are counted from the first
    update, which must fall on the trim's first cycle. Lock is lost when
    the far arbiter's flag holds for LOSS_CYCLES cycles in a row, or when
    vtune leaves the window.
    """

    def __init__(self, k, trim):
        self.k = k
        self.codes = [int(trim)]
        self.flags = []
        self.flagged = False
        self.cycles = 0
        self.last = None
        self.run = 0
        self.far = 0
        self.lost = False

    def restart(self, trim):
        """Blocks judged again from now on; the block under way is kept."""
        self.codes = [int(trim)]
        self.flags = []

    def update(self, early, far, railed, trim):
        """Lock decision at a block's end (True or False), else None.

        TRIM is the trim code after this cycle's update.
        """
        k = self.k
        change = self.last is not None and early != self.last
        self.last = early
        self.run = 1 if change else min(self.run + 1, k["LOCK_RUN"])
        self.far = self.far + 1 if far else 0
        self.lost = railed or self.far >= k["LOSS_CYCLES"]
        self.flagged |= railed or self.run >= k["LOCK_RUN"]
        self.cycles += 1
        if self.cycles < k["TRIM_BLOCK"]:
            return None

        # one trim block ends
        self.codes = (self.codes + [int(trim)])[-(k["LOCK_HOLD_BLOCKS"] + 1):]
        self.flags = (self.flags + [self.flagged])[-k["LOCK_HOLD_BLOCKS"]:]
        self.flagged = False
        self.cycles = 0
        if len(self.flags) < k["LOCK_HOLD_BLOCKS"]:
            return False
        return max(self.codes) - min(self.codes) <= k["LOCK_TRIM_SPREAD"] and not any(self.flags)
