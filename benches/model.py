#!/usr/bin/env python3
# =============================================================================
# model.py  block measurements at the corner, then the phase-domain model
# =============================================================================

import re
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
COUNT_ERRORS = (-1, 0, 1)
GEAR_CYCLES = 500
GEAR_R1 = 2.5

# settled vtune after a full-scale preset step, for the note against KVCO_SETTLE
PRESET_ERROR = 5e-3

NOMINAL_VDD = 1.2

# window comparator thresholds at NOMINAL_VDD; the circuit scales them with vdd
THRESHOLDS = (0.38, 0.77)

# phase step of the loop bench's settling run
STEP_RATIO = 29
STEP_CODE = 256
STEP_CYCLES = 1000

# Each channel's lock run goes on this long in its own state before the
# spur record: the LMS adapting away from an integer, held near one.
SPUR_SETTLE = 2000
SPUR_RECORD = 8192
SPUR_LOWEST = 100e3

# dither during calibration: the reference floor of -150 dBc/Hz at 125 MHz
# read as white time jitter up to fref / 2 (0.45 ps rms)
REFERENCE_FLOOR = -150.0
REFERENCE_JITTER = np.sqrt(2 * 10 ** (REFERENCE_FLOOR / 10) * FREF / 2) / (2 * np.pi * FREF)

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
    levels["codes"] = list(presets["levels"])
    if len(levels["codes"]) != 1 << k["PRESET_BITS"]:
        raise measure_blocks.BlockError("the filter gives %d preset levels, not %d"
                         % (len(levels["codes"]), 1 << k["PRESET_BITS"]))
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

    pump_model = timed("pump", measure_pump, corner, folder / "pump", k)

    source, sink = pump_model.at(levels["mid"], k["ICP_CODE_RESET"])
    note("pump at icp %d: source %.2f uA, sink %.2f uA at %.3f V, mismatch %.2f %% over the window"
         % (k["ICP_CODE_RESET"], source * 1e6, sink * 1e6, levels["mid"],
            100 * pump_model.mismatch()))

    points = timed("sampler", measure_blocks.sampler_points, corner, folder / "sampler")
    sampler = blocks.Sampler(points["offset"], points["balance"], points["reset"],
                             points["zero_charge"])
    note("sampler decision %.2f ps, PFD balance %.2f ps, reset %.1f ps"
         % (sampler.offset * 1e12, sampler.balance * 1e12, sampler.reset * 1e12))
    trim_step = points["trim_step"]
    if not np.isfinite(trim_step) or trim_step <= 0:
        raise ModelError("the sampler sub-run gives a balance trim step of %r" % trim_step)
    note("zero net charge at %.2f ps, balance trim %.2f ps a code (chord over codes 0 to 63)"
         % (points["zero_charge"] * 1e12, trim_step * 1e12))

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
            "trim_step": trim_step, "dtc": dtc_model, "levels": levels, "preset_ohm": preset_ohm, "tank": tank,
            "cache": cache}


def pump_bits(corner):
    """icp bits of the cp subcircuit in the corner's netlist."""
    netlist = Path(corner["netlist"]).read_text()
    hit = re.search(r"^\s*\.subckt\s+cp\s+(.*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if not hit:
        raise ModelError("netlist holds no cp subcircuit")
    return len(re.findall(r"\bicp\d+\b", hit.group(1)))


def measure_pump(corner, folder, k):
    """Pump over vtune at its reset code and at every icp code at 0.575 V."""
    bits = pump_bits(corner)
    if bits != k["ICP_BITS"]:
        raise ModelError("the pump has %d icp bits, the package %d" % (bits, k["ICP_BITS"]))
    pump = measure_blocks.pump_currents(corner, folder, k["ICP_CODE_RESET"])
    return blocks.Pump(pump["vtune"], pump["source"], pump["sink"], k["ICP_CODE_RESET"],
                       pump["codes"], 0.5 * (pump["source_codes"] + pump["sink_codes"]))


def settle_cycles(model, step, resistance, limit=2000):
    """Cycles for vtune to come within PRESET_ERROR of a preset STEP away."""
    held = model.filter.with_preset(resistance)
    phi = held.segment(1 / model.fref)[0]
    x = np.full(model.filter.size, step)
    for cycles in range(limit):
        if abs(float(model.filter.C @ x)) <= PRESET_ERROR:
            return cycles
        x = phi @ x
    raise ModelError("preset through %.0f ohm does not settle in %d cycles" % (resistance, limit))


def search_bands(measured, k):
    """Bands that band search visits and picks, from counts at the mid level."""
    rng = np.random.default_rng(SEED)
    chosen = {}
    # at the mid level, whose tank points the model's curves hold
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


def channel_spurs(runs, k):
    """Worst spur of every fractional channel, its lock run carried on.

    Each run goes on for SPUR_SETTLE cycles as the sequence left it, then
    its output phase is recorded with the LMS, the trim and the
    reference's noise stopped.
    """
    spurs = []
    for ratio, run in runs.items():
        fraction = ratio - np.floor(ratio)
        if min(fraction, 1 - fraction) < 1e-9:
            continue
        loop = run["loop"]
        loop.run(SPUR_SETTLE, keep=())
        result = spur.loop_spur(loop, SPUR_RECORD, SPUR_LOWEST)
        spurs.append((ratio, result))
        note("N %.3f: worst spur %.1f dBc at %.3f MHz, gain %d, bow %d, trim %d, LMS %s" % (
            ratio, result["spur_dbc"], result["spur_hz"] / 1e6, result["gain"], result["bow"],
            result["trim"], "held since the start-up calibration" if run["near"]
            else "adapting up to the record"))
    return spurs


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


def window_thresholds(vdd):
    """Window comparator thresholds at the corner's VDD."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise ModelError("no corner vdd for the window comparator, %r" % vdd)
    return tuple(level * vdd / NOMINAL_VDD for level in THRESHOLDS)


def model_step(model, band, vtune, icp):
    from model.loop import step_response
    half = 0.5 / (STEP_RATIO * FREF)
    return step_response(model, STEP_RATIO, band, vtune, -half, STEP_CYCLES, icp, code=STEP_CODE)


# =============================================================================
# main
# =============================================================================

def near_integer(ratio, k):
    return logic.near_integer(logic.channel(ratio, k)[1], k)


def lock_runs(model, k, resistance, label, trim_step, **options):
    """Lock from reset on every channel through a preset RESISTANCE."""
    runs = {}
    for ratio in CHANNELS:
        result = sequence.lock_from_reset(model, ratio, k, resistance, seed=SEED,
                                          trim_step=trim_step, reference_noise=REFERENCE_JITTER,
                                          stop=LOCK_STOP, **options)
        runs[ratio] = result
        ends = ", ".join("%s at %.2f us" % (attempt["ended"] or "held", attempt["start_s"] * 1e6)
                         for attempt in result["attempts"])
        lms = result["loop"].lms
        note("%s N %.3f: band %d, Kvco counts %s, icp %d, preset code %d, released at %.2f us;"
             " attempts: %s; lock detected %s; start-up calibration %s; within 1 ppm %s;"
             " DTC gain %d, bow %d (largest %d), trim %d, cal_fail %d" % (
                 label, ratio, result["band"], result["counts"], result["icp"],
                 result["preset_code"], result["released_s"] * 1e6, ends,
                 microseconds(result["locked_s"]),
                 "ended " + microseconds(result["calibrated_s"]) if result["near"] else "none",
                 microseconds(result["lock_s"]), lms.gain, lms.bow, lms.bow_peak,
                 result["loop"].trim.code, result["cal_fail"]))
    return runs


def calibration_failures(runs):
    """Channels on which cal_fail rose, from the LMS and trim of each run's loop."""
    if not runs:
        raise ModelError("no lock runs to judge cal_fail on")
    return sorted(ratio for ratio, run in runs.items()
                  if run["loop"].lms.failed or run["loop"].trim.failed)


def worst_lock(runs, name, label):
    """Print the worst channel's lock time and its budget; never nothing."""
    ratio = max(runs, key=lambda r: runs[r]["lock_s"])
    result = runs[ratio]
    stop = result["stop_s"]
    if np.isfinite(result["lock_s"]):
        value = result["lock_s"]
    else:
        value = stop
        note("%s: N %.3f does not come within 1 ppm in the run, so %s is the run's length,"
             " a lower bound" % (label, ratio, name))
    spent = result["budget"]
    steps = " + ".join("%s %.2f" % (step, spent[step] * 1e6) for step in sequence.STEPS
                       if step != "acquire")
    acquire = "%.2f" % (spent["acquire"] * 1e6) if np.isfinite(spent["acquire"]) else "never"
    note("%s budget of the worst channel, N %.3f: %s%s, acquisition to 1 ppm %s us;"
         " lock detected %s, start-up calibration %.2f us" % (
             label, ratio, "earlier attempts %.2f + " % (spent["earlier"] * 1e6)
             if spent["earlier"] else "", steps, acquire, microseconds(result["locked_s"]),
             spent["calibrate"] * 1e6))
    spice.figure(name, value * 1e6)
    return ratio


def start_error(model, levels, ratio, result, label):
    """The worst channel's preset level against its lock point."""
    try:
        point = lock_vtune(model, result["band"], result["aim"] * FREF)
    except ModelError as error:
        note("%s N %.3f: no lock point, %s" % (label, ratio, error))
        return
    level = levels[result["preset_code"]]
    offset = model.tank.frequency(result["band"], level) / (result["aim"] * FREF) - 1
    note("%s N %.3f: lock point %.4f V, preset code %d at %.4f V, %.1f mV and %.0f ppm away"
         % (label, ratio, point, result["preset_code"], level, (level - point) * 1e3, offset * 1e6))


def kvco_counts(model, band, ratio, vtune, k, levels):
    """Kvco counts at codes 0 and 15 with the band's curve moved so that N
    locks at VTUNE, as a corner or temperature would move it."""
    shift = ratio * FREF - model.tank.frequency(band, vtune)
    return [logic.count(model.tank.frequency(band, levels[code]) + shift, k["KVCO_WINDOW"], k)
            for code in (0, -1)]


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
    levels = sequence.preset_levels(model, k)
    r1 = model.filter.values["r1"]

    # =========================================================================
    # lock from reset
    # =========================================================================

    resistance = measured["preset_ohm"]
    note("a full-scale preset step settles vtune to %.0f mV in %d cycles through %.2f k, in %d"
         " with no preset resistance (C2, C3 and the varactor load behind R1), against"
         " KVCO_SETTLE %d" % (PRESET_ERROR * 1e3, settle_cycles(model, levels[-1] - levels[0],
                                                                resistance),
                              resistance / 1e3, settle_cycles(model, levels[-1] - levels[0], 1.0),
                              k["KVCO_SETTLE"]))
    trim_step = measured["trim_step"]
    note("every lock and spur run takes the balance trim step of %.2f ps a code that the"
         " sampler sub-run measured" % (trim_step * 1e12))
    thresholds = window_thresholds(corner["vdd"])
    note("window comparator at %.4f and %.4f V (%.2f and %.2f V scaled to vdd %.3f V)"
         % (thresholds + THRESHOLDS + (corner["vdd"],)))
    locks = lock_runs(model, k, resistance, "as run", trim_step, thresholds=thresholds)
    note("lock_time_us: model, from reset with band search to 1 ppm (mean over 2 us), worst of"
         " %d channels, the logic's restarts and start-up calibration included, preset through"
         " %.2f k as measured" % (len(locks), resistance / 1e3))
    worst = worst_lock(locks, "lock_time_us", "as run")
    start_error(model, levels, worst, locks[worst], "as run")

    # the same sequence with a pump and R1 gear, which the circuit does not have
    label = "icp range bit and R1 / %.1f for %d cycles from release and return" % (
        GEAR_R1, GEAR_CYCLES)
    geared = LoopFilter(**dict(model.filter.values, r1=r1 / GEAR_R1))
    runs = lock_runs(model, k, resistance, label, trim_step, gear=GEAR_CYCLES,
                     gear_filter=geared, thresholds=thresholds)
    worst_lock(runs, "lock_pump_gear_us", label)

    # =========================================================================
    # loop gain over the window, with one-count errors of each Kvco count
    # =========================================================================

    # The band's curve is moved in frequency until N locks at each point,
    # and the logic's Kvco counts and icp are taken on the moved curve.
    span = (k["PRESET_HIGH_FRACTION"] - k["PRESET_LOW_FRACTION"]) * NOMINAL_VDD
    target = k["ICP_LOOP_PRODUCT_X16"] / 16 * k["ICP_UNIT_UA"] * 1e-6 / k["ICP_RANGE_LOW"] \
        * FREF * k["COUNT_PRESCALER"] / k["KVCO_WINDOW"] / span
    loops, gains = [], []
    for ratio in ENDS:
        band = locks[ratio]["band"]
        for vtune in np.linspace(WINDOW[0], WINDOW[1], LOCK_POINTS):
            counts = kvco_counts(model, band, ratio, vtune, k, levels)
            codes = sorted({logic.icp_code(counts[0] + low, counts[1] + high, ratio, k)[0]
                            for low in COUNT_ERRORS for high in COUNT_ERRORS})
            nominal = logic.icp_code(counts[0], counts[1], ratio, k)[0]
            for icp in codes:
                result = response.closed_loop(model, ratio, band, vtune, icp)
                loops.append(result)
                gains.append(result["icp"] * abs(result["kvco"]) / ratio / target)
            note("N %.1f band %d, lock at %.3f V: Kvco %.1f MHz/V, counts %s, icp %s (%d without"
                 " a count error), bandwidth %s MHz, peaking up to %.2f dB" % (
                     ratio, band, vtune, result["kvco"] / 1e6, counts,
                     ",".join(str(code) for code in codes), nominal,
                     "/".join("%.3f" % (item["bandwidth"] / 1e6) for item in loops[-len(codes):]),
                     max(item["peaking_db"] for item in loops[-len(codes):])))

    # =========================================================================
    # spurs after calibration
    # =========================================================================

    spurs = channel_spurs(locks, k)

    # the settling run's phase step, for the loop bench's comparison
    band = chosen[STEP_RATIO]
    try:
        lock_point = lock_vtune(model, band, STEP_RATIO * FREF)
    except ModelError as error:
        note("no phase step: %s" % error)
        lock_point = None
    if lock_point is not None:
        counts = kvco_counts(model, band, STEP_RATIO, lock_point, k, levels)
        icp, _ = logic.icp_code(counts[0], counts[1], STEP_RATIO, k)
        error = model_step(model, band, lock_point, icp)
        times = np.arange(error.size) / FREF
        settled, final = settling(times, error, 1e-12, 20)
        note("phase step of half a period at N %d, band %d, lock at %.3f V, icp %d, DTC code %d:"
             " within 1 ps of %.2f ps after %.2f us (model)" % (
                 STEP_RATIO, band, lock_point, icp, STEP_CODE, final * 1e12, settled * 1e6))
        spice.figure("step_settle_us", settled * 1e6)

    # =========================================================================
    # figures
    # =========================================================================

    def window_figures(results, prefix):
        bandwidths = [result["bandwidth"] for result in results]
        margin = [min(bw - 0.7e6, 1.3e6 - bw) for bw in bandwidths]
        spice.figure(prefix + "bandwidth_mhz", bandwidths[int(np.argmin(margin))] / 1e6)
        spice.figure(prefix + "bandwidth_min_mhz", min(bandwidths) / 1e6)
        spice.figure(prefix + "bandwidth_max_mhz", max(bandwidths) / 1e6)
        spice.figure(prefix + "peaking_db", max(result["peaking_db"] for result in results))

    note("bandwidth_mhz and peaking_db: model, linearised cycle model at lock points across the"
         " window for N 28.0 and 29.4, icp from the model's Kvco counts with each count also"
         " one count high and low, pump as run")
    window_figures(loops, "")
    note("loop gain Icp x Kvco / N over its target %.1f A Hz/V (the law's product with the"
         " preset span at %.2f V), pump as run" % (target, NOMINAL_VDD))
    spice.figure("loop_gain_min", min(gains))
    spice.figure("loop_gain_max", max(gains))
    spice.figure("loop_gain_spread_pct", 100 * max(abs(gain - 1) for gain in gains))

    note("spur_dbc: model, worst tone over %d fractional channels, each at the end of its lock"
         " run and %d cycles on, every mechanism in one waveform" % (len(spurs), SPUR_SETTLE))
    unlocked = [ratio for ratio, _ in spurs if locks[ratio]["locked_s"] is None]
    if unlocked:
        # the tones of a loop out of lock are not the channel's spurs
        note("no spur_dbc: lock not taken on N %s" % ", ".join("%.3f" % r for r in unlocked))
    else:
        spice.figure("spur_dbc", max(result["spur_dbc"] for _, result in spurs))

    # The spur runs carry the lock runs on, so the flags cover both.
    failed = calibration_failures(locks)
    note("cal_fail_channels: model, channels of the lock runs on which cal_fail rose from reset"
         " through the spur run's settle, of %d: %s; bow_peak: largest bow magnitude of any"
         " channel while adapting, the ends being %d and %d" % (
             len(locks), ", ".join("N %.3f" % ratio for ratio in failed) or "none", k["BOW_MIN"],
             k["BOW_MAX"]))
    spice.figure("cal_fail_channels", len(failed))
    spice.figure("bow_peak", max(run["loop"].lms.bow_peak for run in locks.values()))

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
