# =============================================================================
# synth_loop_cases.py  logic closed around the phase-domain model
# =============================================================================

import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model.package import read_package
from plant import Plant, build, preset_levels, read_table

K = read_package()
TABLE = read_table()
START_LEVEL = preset_levels(TABLE)[K["PRESET_START_CODE"]]
FREF = 125e6
PERIOD_NS = 8
SEED = 1

# criteria
LOCK_LIMIT = 6000          # cycles from enable or a channel write to locked
WRITE_LIMIT = 2500         # 20 us from a write to an adjacent band to locked
ON_CHANNEL_PPM = 10.0      # mean over the cycles after locked
MEAN_CYCLES = 256
HOLD_CYCLES = 512          # locked must hold, with cal_fail low
LOSS_LIMIT = 2000          # cycles from a kick to locked falling
CAL_FAIL_LIMIT = 16000     # cycles to cal_fail where calibration cannot succeed
KICK_HZ = 30e6
FAR_KICK_HZ = 8e6          # moves the lock point by about 60 mV, inside the window
STEP_HZ = 20e6
OFFSET_S = 100e-12
TRIMMED_S = 40e-12         # within the trim's reach of 31 steps
TRIM_SLACK = 2             # steps either side of the offset's own code

QUIET_JITTER_S = 0.2e-12
NOISY_JITTER_S = 0.45e-12
NEAR_RATIO = 28.0004
ORDINARY_RATIO = 28.37
FAST_GAIN = 1.55           # DTC gain word the fast corner needs, over GAIN_RESET
GAIN_TOLERANCE = 0.003     # residual gain error of the spur budget
WANDER_S = 0.15e-12        # oscillator jitter a reference cycle
EXCURSION_S = 0.5e-12
NOISE_CYCLES = 4000

# counter phases whose band searches read the edge channel either way
EDGE_SEEDS = (1, 6)

# sequencer states
START, SEARCH, ACQUIRE, CALIBRATE, LOCKED, SETTLE = 1, 2, 4, 5, 6, 7


def channel(ratio):
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * (1 << K["FRACTION_BITS"])))
    return nint, frac


class Bench:
    """The logic, the plant and the case's checks."""

    def __init__(self, dut, name, seed=SEED, jitter=None, wander=0.0, **changes):
        self.dut = dut
        self.name = name
        self.changes = changes
        self.noise = dict(jitter=jitter, wander=wander)
        self.plant = Plant(build(TABLE, **changes), TABLE, K, seed=seed, **self.noise)
        self.checks = []
        self.notes = []
        self.freq = []
        self.ratio = None
        self.states = []
        self.trace = open(os.environ["LOGIC_TRACE"], "w") if os.environ.get("LOGIC_TRACE") else None

    def check(self, passed, text):
        self.checks.append((text, bool(passed)))
        self.dut._log.info("%s %s: %s", "pass" if passed else "FAIL", self.name, text)

    def note(self, text):
        self.notes.append(text)
        self.dut._log.info("%s: %s", self.name, text)

    # ------------------------------------------------------------------------
    # clock, reset and one cycle
    # ------------------------------------------------------------------------

    async def start(self):
        dut = self.dut
        for port in ("address", "write_data", "write", "read", "count", "early", "far",
                     "vtune_low", "vtune_high"):
            getattr(dut, port).value = 0
        dut.rst_n.value = 1
        Clock(dut.clk_ref, PERIOD_NS, unit="ns").start()
        await Timer(1, unit="ns")
        await self.reset()

    async def reset(self, seed=None):
        """Reset the logic, with a new plant when SEED is given."""
        dut = self.dut
        if seed is not None:
            self.plant = Plant(build(TABLE, **self.changes), TABLE, K, seed=seed, **self.noise)
        dut.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        for _ in range(3):
            await self.cycle()

    async def cycle(self):
        """One reference cycle: outputs to the plant, its answers back."""
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        plant = self.plant
        plant.advance(dut.band.value.to_unsigned(), dut.icp.value.to_unsigned(),
                      dut.trim.value.to_unsigned(), int(dut.preset.value),
                      dut.preset_code.value.to_unsigned(), int(dut.pump_enable.value),
                      int(dut.window.value), dut.s.value.to_unsigned(), dut.code.value.to_unsigned())
        dut.early.value = int(plant.early)
        dut.far.value = int(plant.far)
        dut.count.value = plant.count
        dut.vtune_low.value = int(plant.flags[0])
        dut.vtune_high.value = int(plant.flags[1])
        self.freq.append(plant.freq)
        state = int(dut.state.value)
        if not self.states or self.states[-1][1] != state:
            since, last = self.states[-1] if self.states else (0, None)
            if last in (ACQUIRE, CALIBRATE, LOCKED, SETTLE) and state in (START, SEARCH):
                self.note("restart from state %d after %d cycles in it, vtune %.3f V, flags %d%d,"
                          " error %.1f ps" % (last, plant.cycle - since, plant.vtune,
                                               *plant.flags, plant.error * 1e12))
            self.states.append((plant.cycle, state))
        if self.trace:
            self.trace.write("%d %d %d %d %d %.4f %.6e %.3e %d %d %d\n" % (
                plant.cycle, state, plant.loop.band, plant.loop.icp, plant.loop.trim.code,
                plant.vtune, plant.freq, plant.error, plant.early, plant.far,
                dut.lms.gain.value.to_unsigned()))
        if len(self.freq) > MEAN_CYCLES:
            del self.freq[0]

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def wait(self, condition, limit):
        """Cycles until CONDITION holds, or None after LIMIT."""
        for spent in range(limit):
            if condition():
                return spent
            await self.cycle()
        return None

    # ------------------------------------------------------------------------
    # register port
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        dut.address.value = address
        dut.write_data.value = data
        dut.write.value = 1
        await self.cycle()
        dut.write.value = 0

    async def read(self, address):
        dut = self.dut
        dut.address.value = address
        dut.read.value = 1
        await self.cycle()
        dut.read.value = 0
        return dut.read_data.value.to_unsigned()

    async def program(self, ratio):
        nint, frac = channel(ratio)
        self.ratio = ratio
        await self.write(K["ADDRESS_NINT"], nint)
        await self.write(K["ADDRESS_FRAC_LOW"], frac & 0xFFFF)
        await self.write(K["ADDRESS_FRAC_HIGH"], frac >> 16)
        await self.write(K["ADDRESS_CONTROL"],
                         (1 << K["CONTROL_ENABLE"]) | (1 << K["CONTROL_APPLY"]))

    # ------------------------------------------------------------------------
    # shared steps
    # ------------------------------------------------------------------------

    def locked(self):
        return bool(int(self.dut.locked.value))

    def cal_fail(self):
        return bool(int(self.dut.cal_fail.value))

    def ppm(self):
        return (np.mean(self.freq) / (self.ratio * FREF) - 1) * 1e6

    async def lock(self, label, limit=LOCK_LIMIT):
        """Wait for locked and judge the lock; True while it still holds."""
        spent = await self.wait(self.locked, limit)
        self.check(spent is not None, "%s: locked within %d cycles (%s)"
                   % (label, limit, "never" if spent is None else "%d" % spent))
        if spent is None:
            return False
        vtune = self.plant.vtune
        band = self.dut.band.value.to_unsigned()
        self.freq.clear()
        held = await self.wait(lambda: not self.locked() or self.cal_fail(), MEAN_CYCLES)
        ppm = self.ppm()
        self.check(abs(ppm) <= ON_CHANNEL_PPM, "%s: %.2f ppm off N %.4f over %d cycles after"
                   " locked" % (label, ppm, self.ratio, MEAN_CYCLES))
        self.check(TABLE["window_comparator"]["low"] <= vtune <= TABLE["window_comparator"]["high"],
                   "%s: lock point %.3f V inside the window comparator" % (label, vtune))
        self.note("%s: band %d, icp %d, lock point %.3f V, %d cycles (%.2f us) to locked"
                  % (label, band, self.dut.icp.value.to_unsigned(), vtune, spent,
                     spent * PERIOD_NS / 1000))
        if held is None:
            held = await self.wait(lambda: not self.locked() or self.cal_fail(), HOLD_CYCLES)
        self.check(held is None, "%s: locked held and cal_fail low for %d cycles"
                   % (label, MEAN_CYCLES + HOLD_CYCLES))
        return held is None

    def finish(self):
        self.notes.append("states " + " ".join("%d@%d" % (state, cycle)
                                               for cycle, state in self.states))
        if self.trace:
            self.trace.close()
        record = {"case": self.name, "checks": self.checks, "notes": self.notes}
        with open(os.environ["LOGIC_RECORDS"], "a") as handle:
            handle.write(json.dumps(record) + "\n")
        failed = [text for text, passed in self.checks if not passed]
        assert self.checks and not failed, "; ".join(failed)


def lock_point_channel(vtune, band):
    """Division ratio at which BAND reaches the nominal tank at VTUNE."""
    blocks_now = build(TABLE)
    return float(blocks_now.tank.frequency(band, vtune)) / FREF


# =============================================================================
# cases
# =============================================================================

@cocotb.test()
async def range_low(dut):
    """Lowest channel, N 28.0."""
    bench = Bench(dut, "range_low")
    await bench.start()
    await bench.program(28.0)
    await bench.lock("N 28.0")
    bench.finish()


@cocotb.test()
async def range_high(dut):
    """Highest channel, N 29.4."""
    bench = Bench(dut, "range_high")
    await bench.start()
    await bench.program(29.4)
    await bench.lock("N 29.4")
    bench.finish()


@cocotb.test()
async def window_low(dut):
    """Lock point near the low end of the window, where Kvco is least."""
    bench = Bench(dut, "window_low")
    await bench.start()
    await bench.program(round(lock_point_channel(0.46, 9), 5))
    if await bench.lock("low end"):
        bench.check(bench.plant.vtune < 0.50, "low end: lock point %.3f V below 0.50 V"
                    % bench.plant.vtune)
    bench.finish()


@cocotb.test()
async def window_high(dut):
    """Lock point near the high end of the window, where Kvco is greatest."""
    bench = Bench(dut, "window_high")
    await bench.start()
    await bench.program(round(lock_point_channel(0.66, 9), 5))
    if await bench.lock("high end"):
        bench.check(bench.plant.vtune > 0.63, "high end: lock point %.3f V above 0.63 V"
                    % bench.plant.vtune)
    bench.finish()


@cocotb.test()
async def band_edge(dut):
    """Channel midway between bands 8 and 9 at the start level, from two counter phases."""
    bench = Bench(dut, "band_edge", seed=EDGE_SEEDS[0])
    await bench.start()
    ratio = round((lock_point_channel(START_LEVEL, 8) + lock_point_channel(START_LEVEL, 9)) / 2, 5)
    picked = []
    for seed in EDGE_SEEDS:
        if seed != EDGE_SEEDS[0]:
            await bench.reset(seed)
        await bench.program(ratio)
        label = "counter phase %d" % seed
        searched = await bench.wait(lambda: int(bench.dut.state.value) > 2, LOCK_LIMIT)
        band = bench.dut.band.value.to_unsigned()
        picked.append(band)
        bench.check(searched is not None and band in (8, 9),
                    "%s: band search picks band 8 or 9 (band %d)" % (label, band))
        await bench.lock(label)
    bench.check(len(set(picked)) == 2, "the two searches read either way (bands %s)" % picked)
    bench.finish()


@cocotb.test()
async def channel_step(dut):
    """A +20 MHz channel write while locked."""
    bench = Bench(dut, "channel_step")
    await bench.start()
    await bench.program(28.5)
    if await bench.lock("N 28.5"):
        await bench.program(28.5 + STEP_HZ / FREF)
        fell = await bench.wait(lambda: not bench.locked(), 4)
        bench.check(fell is not None, "locked falls within 4 cycles of the apply")
        await bench.lock("N %.2f" % bench.ratio)
    bench.finish()


@cocotb.test()
async def adjacent_band(dut):
    """Lock in band 8, then a channel write to band 9, locked within 20 us of the write."""
    bench = Bench(dut, "adjacent_band")
    await bench.start()
    await bench.program(round(lock_point_channel(START_LEVEL, 8), 5))
    if await bench.lock("band 8"):
        await bench.program(round(lock_point_channel(START_LEVEL, 9), 5))
        fell = await bench.wait(lambda: not bench.locked(), 4)
        bench.check(fell is not None, "locked falls within 4 cycles of the apply")
        if await bench.lock("write to band 9", WRITE_LIMIT):
            band = bench.dut.band.value.to_unsigned()
            bench.check(band == 9, "band 9 after the write (band %d)" % band)
    bench.finish()


@cocotb.test()
async def frequency_kick(dut):
    """Loss of lock by a frequency kick of the tank, then relock."""
    bench = Bench(dut, "frequency_kick")
    await bench.start()
    await bench.program(28.5)
    if await bench.lock("N 28.5"):
        bench.plant.tank.shift = KICK_HZ
        fell = await bench.wait(lambda: not bench.locked(), LOSS_LIMIT)
        bench.check(fell is not None, "locked falls within %d cycles of a %+.0f MHz kick (%s)"
                    % (LOSS_LIMIT, KICK_HZ / 1e6, "never" if fell is None else "%d" % fell))
        if fell is not None:
            await bench.lock("after the kick")
    bench.finish()


@cocotb.test()
async def far_kick(dut):
    """A kick inside the window comparator's reach: loss of lock from the far arbiter."""
    bench = Bench(dut, "far_kick")
    await bench.start()
    await bench.program(28.5)
    if await bench.lock("N 28.5"):
        bench.plant.tank.shift = FAR_KICK_HZ
        flagged = []

        def fell():
            flagged.append(bench.plant.flags != (False, False))
            return not bench.locked()

        spent = await bench.wait(fell, LOSS_LIMIT)
        bench.check(spent is not None and not any(flagged),
                    "locked falls within %d cycles of a %+.0f MHz kick with no window flag (%s)"
                    % (LOSS_LIMIT, FAR_KICK_HZ / 1e6, "never" if spent is None else "%d" % spent))
        if spent is not None:
            await bench.lock("after the kick")
    bench.finish()


@cocotb.test()
async def sampler_offset(dut):
    """Sampler decision 100 ps off the balance point: cal_fail must rise."""
    bench = Bench(dut, "sampler_offset", sampler_offset=OFFSET_S)
    await bench.start()
    await bench.program(28.5)
    spent = await bench.wait(bench.cal_fail, CAL_FAIL_LIMIT)
    trim = await bench.read(K["ADDRESS_TRIM"])
    status = await bench.read(K["ADDRESS_STATUS"])
    bench.check(spent is not None, "cal_fail within %d cycles of enable (%s), trim %d, state %d"
                % (CAL_FAIL_LIMIT, "never" if spent is None else "%d" % spent, trim, status & 7))
    if spent is not None:
        bench.check(trim in (K["TRIM_MIN"], K["TRIM_MAX"]), "trim %d at an end" % trim)
        bench.check(status >> 4 & 1, "cal_fail in STATUS")
    bench.finish()


@cocotb.test()
async def sampler_trimmed(dut):
    """Sampler decision 40 ps off the balance point: the trim takes it out."""
    bench = Bench(dut, "sampler_trimmed", sampler_offset=TRIMMED_S)
    await bench.start()
    await bench.program(28.5)
    if await bench.lock("N 28.5"):
        trim = await bench.read(K["ADDRESS_TRIM"])
        steps = TRIMMED_S / TABLE["sampler"]["trim_step"]
        expected = K["TRIM_RESET"] + int(round(steps))
        bench.check(abs(trim - expected) <= TRIM_SLACK, "trim %d within %d of %d (%.1f steps)"
                    % (trim, TRIM_SLACK, expected, steps))
    bench.finish()


@cocotb.test()
async def gain_range(dut):
    """DTC at half its step, beyond the gain's range: calibration cannot succeed."""
    bench = Bench(dut, "gain_range", dtc_step=TABLE["dtc"]["step"] / 2)
    await bench.start()
    await bench.program(28.25)
    spent = await bench.wait(bench.locked, LOCK_LIMIT)
    bench.check(spent is not None, "locked within %d cycles" % LOCK_LIMIT)
    if spent is not None:
        failed = await bench.wait(bench.cal_fail, CAL_FAIL_LIMIT)
        gain = await bench.read(K["ADDRESS_GAIN_NOW"])
        bow = await bench.read(K["ADDRESS_BOW_NOW"])
        bow -= (1 << 16) if bow >> 15 else 0
        trim = await bench.read(K["ADDRESS_TRIM"])
        status = await bench.read(K["ADDRESS_STATUS"])
        bench.check(failed is not None, "cal_fail within %d cycles of locked (%s), gain %d, bow %d,"
                    " trim %d" % (CAL_FAIL_LIMIT, "never" if failed is None else "%d" % failed, gain,
                                  bow, trim))
        bench.check(gain == K["GAIN_MAX"], "gain %d at GAIN_MAX %d" % (gain, K["GAIN_MAX"]))
        bench.check(status >> 4 & 1, "cal_fail in STATUS")
    bench.finish()


# =============================================================================
# lock from the trim code, start-up calibration and noise in lock
# =============================================================================

async def half_step(dut, name, jitter):
    """Balance half a trim step off at N 28.0: each trim code sits half a step off."""
    bench = Bench(dut, name, jitter=jitter, sampler_offset=TABLE["sampler"]["trim_step"] / 2)
    await bench.start()
    await bench.program(28.0)
    await bench.lock("N 28.0, %.2f ps of reference jitter" % (jitter * 1e12))
    bench.finish()


@cocotb.test()
async def half_step_quiet(dut):
    """Balance half a trim step off, 0.2 ps of reference jitter."""
    await half_step(dut, "half_step_quiet", QUIET_JITTER_S)


@cocotb.test()
async def half_step_noisy(dut):
    """Balance half a trim step off, 0.45 ps of reference jitter."""
    await half_step(dut, "half_step_noisy", NOISY_JITTER_S)


def ideal_gain(blocks_now, ratio, gain):
    """LMS gain word that cancels the residue over the codes that GAIN uses.

    The slope is the least-squares line through the DTC's delays over the
    code swing, which leaves the bow to the LMS's parabola.
    """
    top = K["CODE_CENTRE"] + (gain >> (K["GAIN_FRACTION"] + 1))
    codes = np.arange(top - (gain >> K["GAIN_FRACTION"]), top + 1)
    slope = np.polyfit(codes, blocks_now.dtc.delay(codes), 1)[0]
    return 1 / (ratio * FREF) / slope * (1 << K["GAIN_FRACTION"])


async def gain_found(bench, ratio):
    """Check the LMS's gain against the plant's DTC; returns the gain read."""
    gain = await bench.read(K["ADDRESS_GAIN_NOW"])
    ideal = ideal_gain(bench.plant.blocks, ratio, gain)
    start = K["GAIN_RESET"] / ideal - 1
    error = gain / ideal - 1
    bench.check(abs(error) <= GAIN_TOLERANCE, "gain %d against %.0f: %+.3f %% (from %+.1f %%),"
                " within %.1f %%" % (gain, ideal, error * 100, start * 100, GAIN_TOLERANCE * 100))
    return gain


async def near_integer(dut, name, ratio):
    """Near-integer channel, with the DTC's step RATIO of the table's."""
    bench = Bench(dut, name, dtc_step=TABLE["dtc"]["step"] * ratio)
    await bench.start()
    await bench.program(NEAR_RATIO)
    if await bench.lock("N %.4f" % NEAR_RATIO):
        # CALIBRATE on the start-up fraction, SETTLE back on the channel, LOCKED
        order = [(cycle, state) for cycle, state in bench.states if state >= CALIBRATE]
        spans = [later[0] - cycle for (cycle, _), later in zip(order, order[1:])]
        bench.check([state for _, state in order] == [CALIBRATE, SETTLE, LOCKED]
                    and spans[0] == K["CAL_START_CYCLES"],
                    "calibrated for %d cycles, then settled back (states %s, spans %s)"
                    % (K["CAL_START_CYCLES"], [state for _, state in order], spans))
        gain = await gain_found(bench, NEAR_RATIO)
        await bench.run(HOLD_CYCLES)
        later = await bench.read(K["ADDRESS_GAIN_NOW"])
        bench.check(later == gain, "gain held on the channel (%d, then %d)" % (gain, later))
    bench.finish()


@cocotb.test()
async def near_gain_high(dut):
    """N 28.0004 with the DTC's step 10 % long: the gain must fall by 10 %."""
    await near_integer(dut, "near_gain_high", 1.1)


@cocotb.test()
async def near_gain_low(dut):
    """N 28.0004 with the DTC's step 10 % short: the gain must rise by 11 %."""
    await near_integer(dut, "near_gain_low", 0.9)


@cocotb.test()
async def near_gain_fast(dut):
    """N 28.0004 with the DTC's step 1 / 1.55 of the table's, as at fast: the gain must rise 55 %."""
    await near_integer(dut, "near_gain_fast", 1 / FAST_GAIN)


@cocotb.test()
async def ordinary_gain_fast(dut):
    """N 28.37 with the DTC's gain word 55 % above GAIN_RESET: the background LMS gets there."""
    bench = Bench(dut, "ordinary_gain_fast", dtc_step=TABLE["dtc"]["step"] / FAST_GAIN)
    await bench.start()
    await bench.program(ORDINARY_RATIO)
    if await bench.lock("N %.2f" % ORDINARY_RATIO):
        await gain_found(bench, ORDINARY_RATIO)
    bench.finish()


@cocotb.test()
async def noise_in_lock(dut):
    """Oscillator noise high-passed by the loop, in lock at N 28.5: no restart."""
    bench = Bench(dut, "noise_in_lock", wander=WANDER_S)
    await bench.start()
    await bench.program(28.5)
    if await bench.lock("N 28.5"):
        errors = []
        for _ in range(NOISE_CYCLES):
            await bench.cycle()
            errors.append(bench.plant.error)
        # a moving mean over 16 cycles leaves the oscillator's share, since
        # the white reference jitter averages down by 4
        slow = np.convolve(np.array(errors) - np.mean(errors), np.ones(16) / 16, mode="valid")
        bench.check(np.std(slow) >= EXCURSION_S, "oscillator share of the error %.2f ps rms,"
                    " at least %.1f ps (peak %.2f ps)" % (np.std(slow) * 1e12, EXCURSION_S * 1e12,
                                                         np.max(np.abs(slow)) * 1e12))
        restarts = [state for _, state in bench.states[-3:] if state in (START, SEARCH)]
        bench.check(bench.locked() and not restarts, "locked held for %d cycles of noise"
                    % NOISE_CYCLES)
    bench.finish()
