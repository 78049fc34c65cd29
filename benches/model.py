#!/usr/bin/env python3
# =============================================================================
# model.py  block measurements at the corner, then the phase-domain model
# =============================================================================

import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from assay import blocks as measure_blocks, dtc, oscillator, spice  # noqa: E402
from assay.measure import MeasureError, settling                     # noqa: E402
from model import blocks, logic, response, sequence, spur           # noqa: E402
from model.filter import LoopFilter                                  # noqa: E402
from model.package import PackageError                               # noqa: E402

# =============================================================================
# plan
# =============================================================================

FREF = 125e6
WINDOW = (0.35, 0.80)
ENDS = (28.0, 29.4)
LOCK_POINTS = 10
CHANNELS = (28.0, 28.004, 28.25, 28.5, 28.996, 29.004, 29.2, 29.4)
LOCK_STOP = 40e-6

# phase step of the loop bench's settling run
STEP_RATIO = 29
STEP_CODE = 256
STEP_CYCLES = 1000

# Near-integer channels hold the coefficients calibrated on a fraction this
# far away, whose tone lies above the bandwidth, because on their own slow
# residue the loop's phase shift turns the LMS's gradient round.
CALIBRATE_OFFSET = 1 / 32
NEAR_INTEGER = 2e6
CALIBRATE_CYCLES = 6000
SPUR_RECORD = 8192
SPUR_LOWEST = 100e3

# dither during calibration: the reference floor of -150 dBc/Hz at 125 MHz
# read as white time jitter up to fref / 2 (0.45 ps rms)
REFERENCE_FLOOR = -150.0
REFERENCE_JITTER = np.sqrt(2 * 10 ** (REFERENCE_FLOOR / 10) * FREF / 2) / (2 * np.pi * FREF)

# The arbiter's balance trim is not drawn yet; its step is the plan's
# first-cut value (+35/-28 ps over 64 codes).
TRIM_STEP = 1.0e-12

SEED = 1

CPU = {}


class ModelError(RuntimeError):
    pass


def note(text):
    print("# " + text, flush=True)


def microseconds(value):
    if value is None or not np.isfinite(value):
        return "never"
    return "at %.2f us" % (value * 1e6)


def timed(group, function, *args, **kwargs):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*args, **kwargs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[group] = CPU.get(group, 0.0) + after.ru_utime - before.ru_utime \
        + after.ru_stime - before.ru_stime
    return result


# =============================================================================
# blocks at the corner
# =============================================================================

def measure(corner, k):
    folder = corner["dir"]

    values = timed("passives", measure_blocks.filter_values, corner, folder / "passives")
    presets = timed("passives", measure_blocks.preset_points, corner, folder / "preset")
    levels = {name: presets[name][0] for name in ("low", "mid", "high")}
    cv, _ = timed("passives", measure_blocks.varactor_load, corner, folder / "varactor",
                  levels["mid"], values["rv"])
    values["cv"] = cv
    preset_ohm = max(presets["ohms"])
    note("filter at %s: R1 %.2f k, C1 %.2f pF, C2 %.3f pF, R3 %.2f k, C3 %.3f pF, varactor feed"
         " %.1f k into %.3f pF (schematic values)" % (
             corner["name"], values["r1"] / 1e3, values["c1"] * 1e12, values["c2"] * 1e12,
             values["r3"] / 1e3, values["c3"] * 1e12, values["rv"] / 1e3, values["cv"] * 1e12))
    note("preset levels low %.4f, mid %.4f, high %.4f V, through at most %.2f k"
         % (levels["low"], levels["mid"], levels["high"], preset_ohm / 1e3))

    pump = timed("pump", measure_blocks.pump_currents, corner, folder / "pump",
                 k["ICP_CODE_RESET"])
    pump_model = blocks.Pump(pump["vtune"], pump["source"], pump["sink"], k["ICP_CODE_RESET"],
                             pump["codes"], 0.5 * (pump["source_codes"] + pump["sink_codes"]))
    note("pump at icp %d: source %.2f uA, sink %.2f uA at %.3f V, mismatch %.2f %% over the window"
         % (k["ICP_CODE_RESET"], np.interp(levels["mid"], pump["vtune"], pump["source"]) * 1e6,
            np.interp(levels["mid"], pump["vtune"], pump["sink"]) * 1e6, levels["mid"],
            100 * pump_model.mismatch()))

    points = timed("sampler", measure_blocks.sampler_points, corner, folder / "sampler")
    sampler = blocks.Sampler(points["offset"], points["balance"], points["reset"],
                             points["zero_charge"])
    note("sampler decision %.2f ps, PFD balance %.2f ps, reset %.1f ps"
         % (sampler.offset * 1e12, sampler.balance * 1e12, sampler.reset * 1e12))
    note("zero net charge at %.2f ps, balance trim %.2f ps a code (the model takes %.2f)"
         % (points["zero_charge"] * 1e12, points["trim_step"] * 1e12, TRIM_STEP * 1e12))

    codes, delays = timed("dtc", measure_blocks.dtc_points, corner, folder / "dtc")
    dtc_model = blocks.Dtc(codes, delays)
    note("DTC: step %.3f ps, bow %.3f ps, INL %.3f ps, fit within %.3f ps at the codes run"
         % (dtc_model.step * 1e12, dtc_model.bow() * 1e12, dtc_model.inl() * 1e12,
            dtc_model.residual * 1e12))

    tank_folder = folder / "tank"
    cache = {}

    def tank(band, vtune):
        key = (band, round(vtune, 6))
        if key not in cache:
            cache[key] = timed("tank", measure_blocks.tank_frequency, corner, band, vtune, tank_folder)
            note("tank band %d at %.4f V: %.4f GHz" % (band, vtune, cache[key] / 1e9))
        return cache[key]

    return {"filter": LoopFilter.from_values(values), "pump": pump_model, "sampler": sampler,
            "dtc": dtc_model, "levels": levels, "preset_ohm": preset_ohm, "tank": tank,
            "cache": cache}


def search_bands(measured, k):
    """Bands that band search visits and picks, from counts at the mid level."""
    rng = np.random.default_rng(SEED)
    chosen = {}
    mid = measured["levels"]["mid"]
    for ratio in sorted(set(CHANNELS) | set(ENDS) | {STEP_RATIO}):
        def counter(band, window):
            freq = measured["tank"](band, mid)
            return logic.count(freq, window, k, rng.random())
        chosen[ratio], _ = logic.band_search(counter, ratio, k)
    return chosen


def build(measured, curve_bands):
    levels = measured["levels"]
    for band in curve_bands:
        for vtune in (WINDOW[0], levels["low"], levels["mid"], levels["high"], WINDOW[1]):
            measured["tank"](band, vtune)
    tank = blocks.Tank(measured["cache"], measure=measured["tank"], level=levels["mid"])
    return blocks.Blocks(measured["dtc"], measured["pump"], measured["sampler"],
                         measured["filter"], tank, fref=FREF, levels=levels, window=WINDOW)


def lock_vtune(model, band, target):
    """vtune at which BAND reaches TARGET, by bisection over the tank's reach.

    A lock point outside the tuning window is noted, since the window
    comparator would restart the sequence there.
    """
    # The window is bracketed first, because a curve carried on past its
    # points can fold back and hide a crossing inside it.
    def crosses(low, high):
        return (model.tank.frequency(band, low) - target) \
            * (model.tank.frequency(band, high) - target) <= 0

    low, high = WINDOW
    if not crosses(low, high):
        low, high = WINDOW[0] - blocks.Tank.REACH, WINDOW[1] + blocks.Tank.REACH
        if not crosses(low, high):
            raise ModelError("band %d does not reach %.4f GHz" % (band, target / 1e9))
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (model.tank.frequency(band, low) - target) * (model.tank.frequency(band, middle) - target) <= 0:
            high = middle
        else:
            low = middle
    found = 0.5 * (low + high)
    if not WINDOW[0] <= found <= WINDOW[1]:
        note("band %d reaches %.4f GHz at %.3f V, outside the tuning window"
             % (band, target / 1e9, found))
    return found


def model_step(model, band, vtune, icp):
    from model.loop import step_response
    half = 0.5 / (STEP_RATIO * FREF)
    return step_response(model, STEP_RATIO, band, vtune, -half, STEP_CYCLES, icp, code=STEP_CODE)


# =============================================================================
# main
# =============================================================================

def main():
    start = time.process_time()
    corner = spice.corner()
    k = logic.constants()
    measured = measure(corner, k)

    chosen = search_bands(measured, k)
    curve_bands = sorted({chosen[ratio] for ratio in ENDS})
    model = build(measured, curve_bands)
    for ratio in sorted(chosen):
        note("N %.3f: band %d" % (ratio, chosen[ratio]))

    # lock from reset, every channel, with the logic's restarts and without
    locks, loop_only = {}, {}
    for ratio in CHANNELS:
        result = sequence.lock_from_reset(model, ratio, k, measured["preset_ohm"], seed=SEED,
                                          trim_step=TRIM_STEP, reference_noise=REFERENCE_JITTER,
                                          stop=LOCK_STOP)
        # A run that never restarted is the run without restarts, cycle for cycle.
        if len(result["attempts"]) == 1 and result["attempts"][0]["ended"] in (None, "stop"):
            own = result
        else:
            own = sequence.lock_from_reset(model, ratio, k, measured["preset_ohm"], seed=SEED,
                                           trim_step=TRIM_STEP, reference_noise=REFERENCE_JITTER,
                                           stop=LOCK_STOP, restart=False)
        locks[ratio], loop_only[ratio] = result, own
        ends = ", ".join("%s at %.2f us" % (attempt["ended"] or "held", attempt["start_s"] * 1e6)
                         for attempt in result["attempts"])
        note("N %.3f: band %d, Kvco counts %s, icp %d, preset released at %.2f us; attempts from"
             " reset: %s; within 1 ppm %s; without restarts within 1 ppm %s, lock detected %s" % (
                 ratio, own["band"], own["counts"], own["icp"], own["released_s"] * 1e6, ends,
                 microseconds(result["lock_s"]), microseconds(own["lock_s"]),
                 microseconds(own["locked_s"])))

    # bandwidth and peaking at lock points across the window, both ends of N
    # The band's curve is moved in frequency until N locks at each point, as
    # a corner or temperature would move it, and the logic's Kvco counts and
    # icp are taken on the moved curve.
    loops = []
    for ratio in ENDS:
        band = loop_only[ratio]["band"]
        for vtune in np.linspace(WINDOW[0], WINDOW[1], LOCK_POINTS):
            shift = ratio * FREF - model.tank.frequency(band, vtune)
            counts = [logic.count(model.tank.frequency(band, model.levels[level]) + shift,
                                  k["KVCO_WINDOW"], k) for level in ("low", "high")]
            icp, _ = logic.icp_code(counts[0], counts[1], ratio, k)
            result = response.closed_loop(model, ratio, band, vtune, icp)
            loops.append((ratio, band, vtune, result))
            note("N %.1f band %d, lock at %.3f V: Kvco %.1f MHz/V, icp %d, Icp %.1f uA,"
                 " bandwidth %.3f MHz, peaking %.2f dB" % (
                     ratio, band, vtune, result["kvco"] / 1e6, icp, result["icp"] * 1e6,
                     result["bandwidth"] / 1e6, result["peaking_db"]))

    # spurs after calibration
    spurs, unlockable = [], []
    for ratio in CHANNELS:
        fraction = ratio - np.floor(ratio)
        if min(fraction, 1 - fraction) < 1e-9:
            continue
        # every channel's run starts at its own lock point, whatever its acquisition did
        band, icp = loop_only[ratio]["band"], loop_only[ratio]["icp"]
        try:
            vtune = lock_vtune(model, band, ratio * FREF)
        except ModelError as error:
            note("N %.3f: no spur run, %s" % (ratio, error))
            unlockable.append(ratio)
            continue
        gain, bow = None, None
        if min(fraction, 1 - fraction) * FREF < NEAR_INTEGER:
            nearby = ratio + CALIBRATE_OFFSET if fraction < 0.5 else ratio - CALIBRATE_OFFSET
            calibration = spur.channel_spur(model, nearby, band, icp, k, vtune,
                                            settle=CALIBRATE_CYCLES, record=256,
                                            trim_step=TRIM_STEP, reference_noise=REFERENCE_JITTER)
            gain, bow = calibration["gain"], calibration["bow"]
        result = spur.channel_spur(model, ratio, band, icp, k, vtune, settle=CALIBRATE_CYCLES,
                                   record=SPUR_RECORD, lowest=SPUR_LOWEST, trim_step=TRIM_STEP,
                                   reference_noise=REFERENCE_JITTER, gain=gain, bow=bow)
        spurs.append((ratio, result))
        note("N %.3f: worst spur %.1f dBc at %.3f MHz, gain %d, bow %d, trim %d%s" % (
            ratio, result["spur_dbc"], result["spur_hz"] / 1e6, result["gain"], result["bow"],
            result["trim"], ", coefficients held from N %.4f" % nearby if gain is not None else ""))

    # the settling run's phase step, for the loop bench's comparison
    band = chosen[STEP_RATIO]
    try:
        lock_point = lock_vtune(model, band, STEP_RATIO * FREF)
    except ModelError as error:
        note("no phase step: %s" % error)
        lock_point = None
    if lock_point is not None:
        counts = [logic.count(model.tank.frequency(band, model.levels[level]), k["KVCO_WINDOW"], k)
                  for level in ("low", "high")]
        icp, _ = logic.icp_code(counts[0], counts[1], STEP_RATIO, k)
        error = model_step(model, band, lock_point, icp)
        times = np.arange(error.size) / FREF
        settled, final = settling(times, error, 1e-12, 20)
        note("phase step of half a period at N %d, band %d, lock at %.3f V, icp %d, DTC code %d:"
             " within 1 ps of %.2f ps after %.2f us (model)" % (
                 STEP_RATIO, band, lock_point, icp, STEP_CODE, final * 1e12, settled * 1e6))
        spice.figure("step_settle_us", settled * 1e6)

    # figures
    bandwidths = [result["bandwidth"] for _, _, _, result in loops]
    margin = [min(bw - 0.7e6, 1.3e6 - bw) for bw in bandwidths]
    worst_bw = bandwidths[int(np.argmin(margin))]
    note("bandwidth_mhz and peaking_db: model, linearised cycle model at lock points across the"
         " window for N 28.0 and 29.4, icp from the model's Kvco count")
    spice.figure("bandwidth_mhz", worst_bw / 1e6)
    spice.figure("bandwidth_min_mhz", min(bandwidths) / 1e6)
    spice.figure("bandwidth_max_mhz", max(bandwidths) / 1e6)
    spice.figure("peaking_db", max(result["peaking_db"] for _, _, _, result in loops))

    lock_times = np.array([result["lock_s"] for result in locks.values()])
    own_times = np.array([result["lock_s"] for result in loop_only.values()])
    note("lock_time_us: model, from reset with band search to 1 ppm (mean over 2 us), worst of"
         " %d channels, the logic's restarts included" % len(locks))
    unsettled = int(np.sum(~np.isfinite(lock_times)))
    spice.figure("lock_unsettled", unsettled)
    if unsettled:
        # The worst channel has no time, so the row gets no value rather
        # than the worst of the channels that did settle.
        note("%d channels never came within 1 ppm in %.0f us, so no lock_time_us is printed"
             % (unsettled, LOCK_STOP * 1e6))
    else:
        spice.figure("lock_time_us", lock_times.max() * 1e6)
    if np.all(np.isfinite(own_times)):
        note("lock_loop_us: the same without the logic's restarts on a slip, a railed vtune or"
             " the time-out")
        spice.figure("lock_loop_us", own_times.max() * 1e6)
    note("spur_dbc: model, worst tone over %d fractional channels after calibration, every"
         " mechanism in one waveform" % len(spurs))
    if unlockable:
        # a channel with no lock point has no spur, and the worst of the
        # others would not be the worst channel
        note("no spur_dbc: no lock point on N %s" % ", ".join("%.3f" % r for r in unlockable))
    else:
        spice.figure("spur_dbc", max(result["spur_dbc"] for _, result in spurs))

    note("jitter_ps is not printed: the oscillator's phase noise by source (vco_noise bench)"
         " is not available, and a sum without it would not be the jitter")

    for group, seconds in sorted(CPU.items()):
        spice.figure("cpu_%s_s" % group, seconds)
    spice.figure("cpu_model_s", time.process_time() - start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, oscillator.MeasureError, dtc.DtcError,
            measure_blocks.BlockError, PackageError, ModelError, ValueError, KeyError,
            OSError) as error:
        print("# model bench failed: %s" % error, flush=True)
        sys.exit(1)
