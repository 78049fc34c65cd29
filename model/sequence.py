# =============================================================================
# sequence.py  start-up from reset: band search, Kvco count, acquisition
# =============================================================================

import numpy as np

from model import logic
from model.loop import Loop


def lock_from_reset(blocks, ratio, k, preset_ohm, stop=40e-6, tolerance=1e-6, average=250,
                    start=0.0, seed=1, trim_step=1e-12, reference_noise=0.0,
                    thresholds=(0.38, 0.77), restart=True):
    """Time from reset to the oscillator within TOLERANCE of the channel.

    The sequence is the logic's: regulators started with vtune preset to
    vmid, band search by frequency count (the fine steps wait for the
    preset to settle), the Kvco counts at the low and high preset levels,
    then vtune preset back to vmid while the icp code is worked out. The
    pump is held off until acquisition, which starts with the modulator.
    The balance trim adapts from ACQUIRE_SETTLE cycles into acquisition and
    keeps its code through a restart, and the LMS adapts from lock on.
    vtune beyond the window comparator's THRESHOLDS or the acquisition
    time-out starts again from the preset, and so does a run of LOCK_RUN
    signs once lock has been taken. With RESTART false these are ignored,
    which shows the loop's own acquisition. The frequency is the mean over
    AVERAGE reference cycles centred on each instant, and the run ends at
    STOP. START is vtune at reset.
    """
    levels = blocks.levels
    period = 1 / blocks.fref
    limit = int(round(stop / period))
    loop = Loop(blocks, ratio, k["BAND_START"], k["ICP_CODE_RESET"], k=k, vtune=start,
                seed=seed, trim_step=trim_step, reference_noise=reference_noise, adapt=False)
    rng = np.random.default_rng(seed)
    spent = 0
    freq = []
    events = []

    def hold(level, count):
        nonlocal spent
        if not count:
            return 0.0
        spent += count
        counted = loop.preset(levels[level], count, preset_ohm)
        freq.extend([counted / count / period] * count)
        return counted

    def counted(level, window):
        cycles_counted = hold(level, window)
        hold(level, k["COUNT_READ_DELAY"] + 2)
        return int(np.floor(cycles_counted / k["COUNT_PRESCALER"] + rng.random()))

    attempt = None
    while spent < limit:
        attempt = {"start_s": spent * period, "ended": "stop"}
        preset_from = spent

        # regulators, with vtune preset to vmid from the start
        hold("mid", 1 + k["REGULATOR_START"])

        # band search; each count starts at a random phase of the prescaled clock
        def counter(band, window):
            loop.band = band
            hold("mid", k["BAND_SETTLE"])
            if window == k["BAND_FINE_WINDOW"]:
                hold("mid", max(0, k["PRESET_SETTLE"] - (spent - preset_from - 1)))
            return counted("mid", window)

        band, steps = logic.band_search(counter, ratio, k)
        loop.band = band

        # Kvco count at the two preset levels
        counts = []
        for level in ("low", "high"):
            hold(level, k["KVCO_SETTLE"])
            counts.append(counted(level, k["KVCO_WINDOW"]))
        icp, kvco_count = logic.icp_code(counts[0], counts[1], ratio, k)
        hold("mid", k["KVCO_SETTLE"])
        loop.icp = icp
        attempt.update(band=band, steps=steps, counts=counts, icp=icp, kvco_count=kvco_count,
                       released_s=spent * period, locked_s=None)
        if spent >= limit:
            break
        attempt["ended"] = None

        # acquisition, then calibration and lock
        loop.adapt = loop.trim_adapt = False
        loop.trim.restart()
        detector = logic.LockDetector(k)
        acquired = 0
        while spent < limit:
            result = loop.step()
            spent += 1
            acquired += 1
            freq.append(result["freq"])
            vtune = result["vtune"]
            if acquired <= k["ACQUIRE_SETTLE"]:
                continue
            loop.trim_adapt = True
            railed = not thresholds[0] <= vtune <= thresholds[1]
            locked = detector.update(result["early"], railed)
            # a run of one sign is normal while the loop pulls in
            slipped = detector.slipped and attempt["locked_s"] is not None
            if restart and (slipped or railed):
                attempt["ended"] = "slip" if slipped else "vtune at %.3f V" % vtune
                break
            if attempt["locked_s"] is None:
                if locked:
                    attempt["locked_s"] = spent * period
                    loop.adapt = True
                elif restart and acquired >= k["ACQUIRE_SETTLE"] + k["ACQUIRE_TIMEOUT"]:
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
            "released_s": attempt.get("released_s"), "locked_s": attempt.get("locked_s"),
            "freq": freq, "loop": loop, "cal_fail": loop.lms.failed or loop.trim.failed}
