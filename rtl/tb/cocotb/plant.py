# =============================================================================
# plant.py  phase-domain model driven by the logic's outputs
# =============================================================================

import tomllib
from pathlib import Path

import numpy as np

from model import blocks
from model.filter import LoopFilter
from model.loop import Loop

TABLE = Path(__file__).resolve().parent / "blocks_tt.toml"
DTC_CODES = (0, 16, 32, 64, 128, 255, 256, 384, 511)
BANDS = 16
PUMP_CODE = 16
PUMP_CODES = 64
PRESET_CODES = 16
RELEASE_EDGE = 2           # reference edges that see pump_enable, up to the release


def read_table(path=TABLE):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError("%s: no block table" % path)
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def preset_levels(table):
    """vtune of each preset code, linear from the table's code 0 to its code 15."""
    levels = table["levels"]
    if not levels["low"] < levels["high"]:
        raise ValueError("levels: code 0 must lie below code 15")
    return list(np.linspace(levels["low"], levels["high"], PRESET_CODES))


class ShiftedTank:
    """The tank with every band moved by SHIFT hertz, as a kick."""

    def __init__(self, tank):
        self.tank = tank
        self.shift = 0.0

    def frequency(self, band, vtune):
        return self.tank.frequency(band, vtune) + self.shift

    def kvco(self, band, vtune):
        return self.tank.kvco(band, vtune)


def build(table, dtc_step=None, sampler_offset=None):
    """Blocks of the table, with the DTC step or the sampler offset replaced."""
    network = {key: table["filter"][key] for key in ("r1", "c1", "c2", "r3", "c3", "rv", "cv")}

    # DTC
    dtc = table["dtc"]
    step = dtc["step"] if dtc_step is None else dtc_step
    codes = np.array(DTC_CODES)
    shape = 4 * (codes / 511) * (1 - codes / 511)
    delays = dtc["base"] + step * codes + dtc["bow"] * shape

    # pump, flat over vtune; the top bit is the range bit
    pump = table["pump"]
    icp_codes = np.arange(PUMP_CODES)
    fine = PUMP_CODES // 2
    low, high = pump["range"]
    currents = pump["unit"] * (pump["base"] + icp_codes % fine) * np.where(icp_codes >= fine,
                                                                         high / low, 1.0)
    vtune = np.linspace(0.0, 1.2, 13)
    at_reset = currents[PUMP_CODE]
    source = np.full(vtune.size, at_reset * (1 + pump["mismatch"] / 2))
    sink = np.full(vtune.size, at_reset * (1 - pump["mismatch"] / 2))

    # tank: frequency falls as vtune rises
    tank = table["tank"]
    points_v = np.array(tank["vtune"])
    kvco = np.array(tank["kvco"])
    if kvco.size != points_v.size - 1:
        raise ValueError("tank: one Kvco per vtune step")
    fall = np.concatenate([[0.0], np.cumsum(kvco * np.diff(points_v))])
    points = {(band, float(v)): tank["top"] - tank["spacing"] * band - drop
              for band in range(BANDS) for v, drop in zip(points_v, fall)}

    sampler = table["sampler"]
    offset = sampler["offset"] if sampler_offset is None else sampler_offset
    levels = preset_levels(table)
    return blocks.Blocks(
        blocks.Dtc(codes, delays),
        blocks.Pump(vtune, source, sink, PUMP_CODE, icp_codes, currents),
        blocks.Sampler(sampler["balance"] + offset, sampler["balance"], sampler["reset"]),
        LoopFilter(**network), blocks.Tank(points), fref=125e6,
        levels={"low": levels[0], "mid": levels[8], "high": levels[-1], "codes": levels},
        window=(table["window_comparator"]["low"], table["window_comparator"]["high"]))


class LogicCodes:
    """Stands in for the model's modulator: S and the DTC code come from the logic."""

    def __init__(self, base):
        self.base = base
        self.modulus = base
        self.code = 0
        self.gain = self.bow = 0

    def step(self):
        return self.modulus, self.code, 0.0


class Plant:
    """The analog blocks around the logic, one reference cycle a call.

    The pump runs only while the logic's pump_enable is high; otherwise the
    detector is held in reset and vtune is left to a preset or to the
    filter. The PFD's release flip-flops take pump_enable on two reference
    edges: the second releases the counters and gives no pump pulse, and
    the divider's next edge comes one modulus after it, within one
    oscillator period. The counter
    counts the prescaler's cycles while the window is open: PROGRAM_COUNT
    of them in each divider cycle.

    JITTER replaces the table's white reference jitter (s rms). WANDER is
    the oscillator's own jitter, a random walk of the divider's phase of
    WANDER s rms a reference cycle, which the loop high-passes. The far
    arbiter's flag is high while the error lies beyond the table's
    sampler.far from the PFD's balance point, on that offset's side.
    """

    def __init__(self, blocks_now, table, k, seed=1, jitter=None, wander=0.0):
        self.k = k
        self.table = table
        self.tank = ShiftedTank(blocks_now.tank)
        blocks_now.tank = self.tank
        self.blocks = blocks_now
        self.loop = Loop(blocks_now, 28.5, k["BAND_START"], k["ICP_CODE_RESET"], k=k,
                         vtune=0.0, seed=seed, trim_step=table["sampler"]["trim_step"],
                         reference_noise=table["reference"]["jitter"] if jitter is None else jitter,
                         adapt=False)
        self.codes = LogicCodes(k["NINT_MIN"])
        self.loop.modulator = self.codes
        self.period = self.loop.period
        self.held = {}
        self.preset_ohm = table["filter"]["preset"]
        self.comparator = table["window_comparator"]
        self.flags = (False, False)
        self.counted = np.random.default_rng(seed).random()
        self.random = np.random.default_rng([seed, 2])
        self.wander = float(wander)
        self.wandering = np.random.default_rng([seed, 3])
        self.far_offset = float(table["sampler"]["far"])
        if self.far_offset == 0.0:
            raise ValueError("sampler: the far arbiter needs an offset")
        self.enabled = 0
        self.cycle = 0
        self.freq = 0.0
        self.vtune = 0.0
        self.early = False
        self.far = False
        self.error = 0.0

    # ------------------------------------------------------------------------
    # preset, pump idle
    # ------------------------------------------------------------------------

    def _hold(self, level):
        """One cycle with C1's node held to LEVEL; oscillator cycles counted."""
        loop = self.loop
        network = loop.filter
        if level not in self.held:
            phi, _, psi_x, _ = network.with_preset(self.preset_ohm).segment(self.period)
            self.held[level] = (phi, psi_x)
        phi, psi_x = self.held[level]
        x = network.from_modes(loop.xi)
        vtune = float(network.C @ x)
        freq = float(self.tank.frequency(loop.band, vtune))
        kvco = float(self.tank.kvco(loop.band, vtune))
        area = float(psi_x @ (x - level)) + level * self.period
        x = level + phi @ (x - level)
        cycles = freq * self.period + kvco * (area - vtune * self.period)
        loop.left -= cycles
        while loop.left < 0:
            loop.left += self.codes.modulus
        loop.xi = network.to_modes(x)
        loop.state, loop.reset_left = 0, 0.0
        self.vtune, self.early, self.error = vtune, False, 0.0
        return cycles

    def _idle(self):
        """One cycle with the pump off and no preset; oscillator cycles counted."""
        loop = self.loop
        vtune = float(loop.filter.output(loop.xi))
        freq = float(self.tank.frequency(loop.band, vtune))
        kvco = float(self.tank.kvco(loop.band, vtune))
        loop.xi, area = loop.filter.propagate(loop.xi, self.period, [], [], [])
        cycles = freq * self.period + kvco * (area - vtune * self.period)
        loop.left -= cycles
        while loop.left < 0:
            loop.left += self.codes.modulus
        loop.state, loop.reset_left = 0, 0.0
        self.vtune, self.early, self.error = vtune, False, 0.0
        return cycles

    def _release(self):
        """The cycle whose ref_d edge releases the counters, pump idle."""
        loop = self.loop
        cycles = self._idle()
        freq = float(self.tank.frequency(loop.band, self.vtune))
        edge = self.period / 2 + loop.reference_delay(self.codes.code) - self.period
        loop.left = freq * edge + self.codes.modulus + self.random.random()
        return cycles

    # ------------------------------------------------------------------------
    # one reference cycle
    # ------------------------------------------------------------------------

    def advance(self, band, icp, trim, preset, preset_code, pump_enable, window, s, code):
        """Step the blocks with the logic's outputs of this cycle."""
        loop = self.loop
        levels = self.blocks.levels["codes"]
        loop.band, loop.icp = int(band), int(icp)
        loop.trim.code = int(trim)
        self.codes.modulus = self.k["NINT_MIN"] + int(s)
        self.codes.code = int(code)

        self.enabled = self.enabled + 1 if pump_enable else 0
        if preset:
            cycles = self._hold(levels[int(preset_code)])
        elif self.enabled < RELEASE_EDGE:
            cycles = self._idle()
        elif self.enabled == RELEASE_EDGE:
            cycles = self._release()
        else:
            result = loop.step()
            cycles = result["freq"] * self.period
            self.vtune, self.early, self.error = result["vtune"], result["early"], result["error"]
            if self.wander:
                loop.left += self.wander * result["freq"] * self.wandering.standard_normal()
        self.freq = cycles / self.period
        beyond = self.error - self.blocks.sampler.balance - self.far_offset
        self.far = bool(beyond * self.far_offset > 0)

        if window:
            self.counted += cycles * self.k["PROGRAM_COUNT"] / self.codes.modulus

        # window comparator with hysteresis
        low, high = self.flags
        hysteresis = self.comparator["hysteresis"]
        low = self.vtune < self.comparator["low"] + (hysteresis if low else 0.0)
        high = self.vtune > self.comparator["high"] - (hysteresis if high else 0.0)
        self.flags = (low, high)
        self.cycle += 1

    @property
    def count(self):
        return int(np.floor(self.counted)) % (1 << self.k["COUNT_BITS"])
