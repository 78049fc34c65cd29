# =============================================================================
# sequence.py  start-up from reset: band search, Kvco count, acquisition
# =============================================================================

import numpy as np

from model import logic
from model.loop import Loop

STEPS = ("start", "search", "count", "preset", "acquire")


def preset_levels(blocks, k):
    """vtune of every preset code.

    Without a measured level a code the levels are taken as linear between
    the low and high levels, which are codes 0 and the top code.
    """
    codes = 1 << k["PRESET_BITS"]
    levels = blocks.levels.get("codes")
    if levels is not None:
        if len(levels) != codes or not all(np.isfinite(levels)):
            raise ValueError("preset levels: %d codes where %d are needed" % (len(levels), codes))
        return [float(level) for level in levels]
    low, high = blocks.levels["low"], blocks.levels["high"]
    return [low + code * (high - low) / (codes - 1) for code in range(codes)]


def gear_code(icp, k):
    """The range bit set, or the top code where it is set already."""
    range_bit = 1 << (k["ICP_BITS"] - 1)
    return icp | range_bit if icp < range_bit else k["ICP_CODE_MAX"]


def lock_from_reset(blocks, ratio, k, preset_ohm, stop=40e-6, tolerance=1e-6, average=250,
                    start=0.0, seed=1, trim_step=1e-12, reference_noise=0.0,
                    thresholds=(0.38, 0.77), restart=True, kept=None, gear=0,
                    gear_filter=None):
    """Time from reset to the oscillator within TOLERANCE of the channel.

    The sequence is the logic's: regulators started with vtune preset to
    the start code, band search by frequency count (the fine steps wait
    for the preset to settle), the Kvco counts at codes 0 and 15 unless
    the band's counts are KEPT (band to counts, filled in here), the icp
    code, and vtune preset to the code of the lock point. Acquisition
    starts with the modulator from residue 0, and the counters are
    released on that cycle's reference edge with the oscillator at a
    random phase. The balance trim, the LMS and the lock detector start
    ACQUIRE_SETTLE cycles into acquisition, and the trim and the DTC's
    coefficients are kept through a restart. On a channel away from an
    integer the LMS adapts on through lock.

    A channel within CAL_NEAR of an integer is preset for its start-up
    fraction and acquires on it. After CAL_START_CYCLES of the LMS the
    gain and bow hold, the gain is rescaled once and the fraction returns
    to the channel's (SETTLE). There the far flag is ignored, the trim's
    block and the lock detector start again one cycle later, and so does
    the time-out, and lock is taken at the detector's next lock.

    vtune beyond the window comparator's THRESHOLDS or the acquisition
    time-out starts again from band search with the regulators on, and so
    does a loss of lock once lock has been taken. With RESTART false
    these are ignored, which shows the loop's own acquisition. The
    comparator scales its thresholds with vdd, so a corner's run must give
    them at its own supply. The default holds at 1.2 V.

    With GEAR cycles the pump runs at the gear code for the first GEAR
    cycles of acquisition and after the return, and the filter is
    GEAR_FILTER where one is given. The frequency is the mean over
    AVERAGE reference cycles centred on each instant, and the run ends at
    STOP. START is vtune at reset.
    """
    levels = preset_levels(blocks, k)
    top = len(levels) - 1
    period = 1 / blocks.fref
    limit = int(round(stop / period))
    loop = Loop(blocks, ratio, k["BAND_START"], k["ICP_CODE_RESET"], k=k, vtune=start,
                seed=seed, trim_step=trim_step, reference_noise=reference_noise, adapt=False)
    own_fraction = loop.modulator.frac
    near = logic.near_integer(own_fraction, k)
    start_fraction = logic.start_fraction(own_fraction, k) if near else own_fraction
    aim = loop.modulator.nint + start_fraction / (1 << k["FRACTION_BITS"])
    rescale_up = own_fraction < 1 << (k["FRACTION_BITS"] - 1)
    rng = np.random.default_rng(seed)
    kept = {} if kept is None else kept
    spent = 0
    freq = []
    events = []

    def hold(code, count):
        nonlocal spent
        if not count:
            return 0.0
        spent += count
        counted = loop.preset(levels[code], count, preset_ohm)
        freq.extend([counted / count / period] * count)
        return counted

    def counted(code, window):
        cycles_counted = hold(code, window)
        hold(code, k["COUNT_READ_DELAY"] + 2)
        return int(np.floor(cycles_counted / k["COUNT_PRESCALER"] + rng.random()))

    # regulators, with vtune preset to the start code from the start
    start_code = k["PRESET_START_CODE"]
    hold(start_code, 1 + k["REGULATOR_START"])
    preset_from = 0

    attempt = None
    while spent < limit:
        attempt = {"start_s": spent * period, "ended": "stop", "locked_s": None,
                   "calibrated_s": None, "index": len(events)}
        marks = {"start": spent} if events else {"start": 0}

        # band search; each count starts at a random phase of the prescaled clock
        marks["search"] = spent
        if events:
            preset_from = spent

        def counter(band, window):
            loop.band = band
            hold(start_code, k["BAND_SETTLE"])
            if window == k["BAND_FINE_WINDOW"]:
                hold(start_code, max(0, k["PRESET_SETTLE"] - (spent - preset_from)))
            return counted(start_code, window)

        band, steps = logic.band_search(counter, ratio, k)
        loop.band = band

        # Kvco count at codes 0 and 15, unless the band's counts are kept
        marks["count"] = spent
        if band not in kept:
            counts = []
            for code in (0, top):
                hold(code, k["KVCO_SETTLE"])
                counts.append(counted(code, k["KVCO_WINDOW"]))
            kept[band] = counts
        counts = kept[band]
        icp, kvco_count = logic.icp_code(counts[0], counts[1], aim, k)
        lock_code = logic.preset_code(counts[0], counts[1], aim, k)

        # vtune to the lock point's code
        marks["preset"] = spent
        hold(lock_code, k["PRESET_SETTLE_ACQ"])
        marks["acquire"] = spent
        loop.icp = icp
        attempt.update(band=band, steps=steps, counts=list(counts), icp=icp,
                       kvco_count=kvco_count, preset_code=lock_code,
                       released_s=spent * period, marks=marks)
        if spent >= limit:
            break
        attempt["ended"] = None

        # acquisition, on the start-up fraction for a near-integer channel
        loop.modulator.frac = start_fraction
        loop.adapt = loop.trim_adapt = False
        loop.trim.restart()
        loop.release(rng.random())
        own_filter = loop.filter
        geared = 0

        def shift(cycles):
            """The pump's gear, and the filter's, for the next CYCLES cycles."""
            nonlocal geared
            if cycles:
                loop.icp = gear_code(icp, k)
                if gear_filter is not None and loop.filter is own_filter:
                    loop.switch_filter(gear_filter)
            geared = cycles

        shift(gear)
        detector = None
        state = "acquire"
        acquired = 0
        adapted = 0
        deadline = k["ACQUIRE_TIMEOUT"]
        while spent < limit:
            if geared:
                geared -= 1
                if not geared:
                    loop.icp = icp
                    loop.switch_filter(own_filter)
            result = loop.step()
            spent += 1
            acquired += 1
            freq.append(result["freq"])
            vtune = result["vtune"]
            if loop.adapt:
                adapted += 1
            if acquired < k["ACQUIRE_SETTLE"]:
                continue

            # trim, LMS and lock detector from the next cycle on
            if detector is None:
                loop.trim_adapt = loop.adapt = True
                detector = logic.LockDetector(k, loop.trim.code)
                continue

            # Return from the start-up fraction. The trim and the detector
            # stand still for this one cycle, as the logic's detector does
            # when its enable drops.
            if state == "return":
                loop.trim_adapt = True
                loop.trim.restart()
                detector = logic.LockDetector(k, loop.trim.code)
                state = "settle"
                continue
            if state == "acquire" and near and adapted == k["CAL_START_CYCLES"]:
                loop.adapt = loop.trim_adapt = False
                loop.lms.rescale(rescale_up)
                loop.modulator.frac = own_fraction
                attempt["calibrated_s"] = spent * period
                deadline = acquired + k["ACQUIRE_TIMEOUT"]
                state = "return"
                shift(gear)
                continue

            railed = not thresholds[0] <= vtune <= thresholds[1]
            locked = detector.update(result["early"], result["far"], railed, loop.trim.code)
            if state == "locked":
                if restart and detector.lost:
                    attempt["ended"] = "far flag" if not railed else "vtune at %.3f V" % vtune
                    break
                continue
            if restart and railed:
                attempt["ended"] = "vtune at %.3f V" % vtune
                break
            if locked and (state == "settle" or not near):
                state = "locked"
                attempt["locked_s"] = spent * period
            elif restart and acquired >= deadline:
                attempt["ended"] = "time-out"
                break
        events.append(attempt)
        if attempt["ended"] is None:
            break

    freq = np.asarray(freq[:limit])
    target = ratio * blocks.fref
    mean = np.convolve(freq, np.ones(average) / average, mode="valid")
    off = np.abs(mean / target - 1) > tolerance
    if off[-1] or attempt["ended"] is not None:
        settled = np.inf
    else:
        last = np.nonzero(off)[0]
        settled = ((last[-1] + 1 if last.size else 0) + average // 2) * period
    return {"lock_s": settled, "attempts": events, "band": attempt.get("band"),
            "icp": attempt.get("icp"), "counts": attempt.get("counts"),
            "preset_code": attempt.get("preset_code"),
            "released_s": attempt.get("released_s"), "locked_s": attempt.get("locked_s"),
            "calibrated_s": attempt.get("calibrated_s"), "near": near, "aim": aim,
            "budget": budget(attempt, events, settled, period, k),
            "freq": freq, "loop": loop, "cal_fail": loop.lms.failed or loop.trim.failed,
            "stop_s": limit * period}


def budget(attempt, events, settled, period, k):
    """Seconds spent in each step of the last attempt, and in the earlier ones.

    'acquire' runs from the release to within tolerance (infinite when the
    run never got there), and 'calibrate' is the start-up calibration held
    within it.
    """
    marks = attempt.get("marks")
    if marks is None:
        return {}
    ends = [marks[name] for name in STEPS[1:]] + [None]
    spent = {name: (end - marks[name]) * period
             for name, end in zip(STEPS, ends) if end is not None}
    spent["acquire"] = settled - marks["acquire"] * period
    spent["earlier"] = attempt["start_s"] if attempt["index"] else 0.0
    spent["calibrate"] = k["CAL_START_CYCLES"] * period if attempt["calibrated_s"] else 0.0
    return spent
