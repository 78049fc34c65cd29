# =============================================================================
# sequence.py  start-up from reset: band search, Kvco count, acquisition
# =============================================================================

import numpy as np

from model import logic
from model.loop import Loop

# the loop-gain division, one quotient bit a cycle, and its set cycle
DIVIDE_CYCLES = 26


def lock_from_reset(blocks, ratio, k, preset_ohm, cycles=3000, tolerance=1e-6, average=250,
                    start=0.0, seed=1, trim_step=1e-12, reference_noise=0.0):
    """Time from reset to the oscillator within TOLERANCE of the channel.

    The sequence is the logic's: regulators started with vtune preset to
    vmid, band search by frequency count (the fine steps wait for the
    preset to settle), the Kvco counts at the low and high preset levels
    and the icp code from them, then acquisition from the high level with
    the modulator running, and the LMS and the balance trim from lock on.
    The pump is held idle while a preset is asserted. The frequency is the
    mean over AVERAGE reference cycles. START is vtune at reset.
    """
    levels = blocks.levels
    loop = Loop(blocks, ratio, k["BAND_START"], k["ICP_CODE_RESET"], k=k, vtune=start,
                seed=seed, trim_step=trim_step, reference_noise=reference_noise, adapt=False)
    rng = np.random.default_rng(seed)
    spent = 0
    preset_since = 0

    def hold(level, count):
        nonlocal spent
        spent += count
        return loop.preset(levels[level], count, preset_ohm) if count else 0.0

    def counted(level, window):
        cycles_counted = hold(level, window)
        hold(level, k["COUNT_READ_DELAY"] + 2)
        return int(np.floor(cycles_counted / k["COUNT_PRESCALER"] + rng.random()))

    # regulators, with vtune preset to vmid from the start
    hold("mid", 1 + k["REGULATOR_START"])

    # band search; each count starts at a random phase of the prescaled clock
    def counter(band, window):
        loop.band = band
        hold("mid", k["BAND_SETTLE"])
        if window == k["BAND_FINE_WINDOW"]:
            hold("mid", max(0, k["PRESET_SETTLE"] - (spent - preset_since - 1)))
        return counted("mid", window)

    band, steps = logic.band_search(counter, ratio, k)
    loop.band = band

    # Kvco count at the two preset levels
    counts = []
    for level in ("low", "high"):
        hold(level, k["KVCO_SETTLE"])
        counts.append(counted(level, k["KVCO_WINDOW"]))
    icp, kvco_count = logic.icp_code(counts[0], counts[1], ratio, k)
    hold("high", DIVIDE_CYCLES)
    loop.icp = icp

    # acquisition, then calibration once locked
    released = spent
    detector = logic.LockDetector(k)
    record = {name: np.empty(cycles) for name in ("freq", "vtune", "early", "error")}
    locked_at = None
    for index in range(cycles):
        result = loop.step()
        for name in record:
            record[name][index] = result[name]
        if index >= k["ACQUIRE_SETTLE"] and locked_at is None:
            inside = blocks.window[0] <= result["vtune"] <= blocks.window[1]
            if detector.update(result["early"], inside):
                locked_at = index
                loop.adapt = True

    # A centred mean over AVERAGE cycles, so that the in-band fractional tone
    # of a near-integer channel, a phase modulation, is not read as an error.
    target = ratio * blocks.fref
    mean = np.convolve(record["freq"], np.ones(average) / average, mode="valid")
    off = np.abs(mean / target - 1) > tolerance
    period = 1 / blocks.fref
    if off[-1]:
        settled = np.inf
    else:
        last = np.nonzero(off)[0]
        settled = (released + (last[-1] + 1 if last.size else 0) + average // 2) * period
    return {"lock_s": settled, "band": band, "steps": steps, "icp": icp, "counts": counts,
            "kvco_count": kvco_count, "released_s": released * period, "record": record,
            "locked_s": None if locked_at is None else (released + locked_at) * period,
            "loop": loop, "cal_fail": loop.lms.failed or loop.trim.failed}
