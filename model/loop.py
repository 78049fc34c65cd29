# =============================================================================
# loop.py  cycle-by-cycle phase-domain loop
# =============================================================================

import numpy as np

from model.filter import LoopFilter
from model.logic import FAR_OFFSET, Lms, Modulator, Trim

# PFD states
IDLE, UP, DOWN = 0, 1, -1


class Loop:
    """The synthesizer advanced one reference cycle at a time.

    Each cycle is the window from half a reference period before the
    nominal reference edge to half a period after it. The DTC delays the
    reference edge by its code's delay, the divider edge falls where the
    oscillator's phase reaches the next count, the tristate PFD turns the
    two edges into sink and source pulses of the measured pump, and the
    filter carries them exactly to the varactor node. The oscillator's
    phase over the window is the tuning curve at the window's start plus
    its local slope times the filter's exact integral.
    """

    def __init__(self, blocks, ratio, band, icp, k=None, vtune=None, code=None,
                 gain=None, bow=None, trim=None, adapt=True, reference_noise=0.0,
                 seed=1, trim_step=1e-12):
        self.blocks = blocks
        self.period = 1 / blocks.fref
        self.ratio = float(ratio)
        self.band = int(band)
        self.icp = int(icp)
        self.k = k
        self.filter = blocks.filter
        vtune = blocks.levels["mid"] if vtune is None else float(vtune)
        self.xi = self.filter.to_modes(np.full(self.filter.size, vtune))
        self.vtune = vtune

        # divider: cycles left to the next div edge, and the modulus loaded
        self.fixed_code = code
        if code is None:
            if k is None:
                raise ValueError("the modulator needs the package constants")
            self.lms = Lms(k, gain, bow)
            self.trim = Trim(k, trim)
            self.modulator = Modulator(ratio, self.lms.gain, self.lms.bow, None, k)
        else:
            if int(ratio) != ratio:
                raise ValueError("a fixed DTC code needs an integer ratio")
            self.lms = self.trim = self.modulator = None
        self.adapt = adapt and code is None
        self.trim_adapt = False
        self.trim_step = trim_step
        self.modulus = int(np.floor(ratio))
        freq = float(blocks.tank.frequency(self.band, vtune))
        self.left = freq * (self.period / 2 + self.reference_delay(self.first_code()))

        self.state = IDLE
        self.reset_left = 0.0
        self.random = np.random.default_rng(seed)
        self.reference_noise = float(reference_noise)
        self.cycle = 0

    def vtune_now(self):
        return self.filter.output(self.xi)

    def first_code(self):
        if self.fixed_code is not None:
            return self.fixed_code
        return self.k["CODE_CENTRE"]

    def reference_delay(self, code):
        return float(self.blocks.dtc.delay(code))

    def injected(self, source, sink):
        """Charge a cycle that the pulses alone leave out, so that the net
        charge is zero at the measured skew.

        The circuit's switches inject charge that the pulse widths do not
        carry, which put zero net charge 60 ps from the PFD's balance point
        at tt. Without a measured skew nothing is added.
        """
        sampler = self.blocks.sampler
        if sampler.zero_charge is None:
            return 0.0
        lead = sampler.balance - sampler.zero_charge
        pulse = source * lead if lead > 0 else sink * lead
        return -pulse - (source - sink) * sampler.reset

    def decision(self):
        """Sampler decision point, div less ref, after the balance trim."""
        sampler = self.blocks.sampler
        if self.trim is None:
            return sampler.offset
        return sampler.offset - (self.trim.code - self.k["TRIM_RESET"]) * self.trim_step

    # =========================================================================
    # one reference cycle
    # =========================================================================

    def step(self):
        period = self.period
        blocks = self.blocks
        vtune = self.filter.output(self.xi)
        freq = float(blocks.tank.frequency(self.band, vtune))
        kvco = float(blocks.tank.kvco(self.band, vtune))
        source, sink = blocks.pump.at(vtune, self.icp)
        reset = blocks.sampler.reset
        overlap = source - sink + self.injected(source, sink) / reset

        # modulator step at the window's start
        if self.modulator is not None:
            self.modulator.gain, self.modulator.bow = self.lms.gain, self.lms.bow
            modulus, code, phase = self.modulator.step()
        else:
            modulus, code, phase = self.modulus, self.fixed_code, 0.0

        # edges
        ref = period / 2 + self.reference_delay(code)
        if self.reference_noise:
            ref += self.reference_noise * self.random.standard_normal()
        divs = []
        left = self.left
        while left / freq < period:
            divs.append(left / freq)
            left += modulus
        first_div = self.left / freq
        error = first_div - ref

        # tristate PFD: edges in time order, div seen at the balance point
        events = sorted([(ref, "ref")] + [(t - blocks.sampler.balance, "div") for t in divs])
        pulses = []
        time = 0.0
        state, reset_left = self.state, self.reset_left
        if reset_left > 0:
            width = min(reset_left, period)
            pulses.append((0.0, width, overlap))
            reset_left -= width
            time = width
            state = IDLE
        for at, kind in events:
            at = min(max(at, 0.0), period)
            if at < time:
                continue
            if state == IDLE:
                state = UP if kind == "ref" else DOWN
                time = at
            elif (state == UP and kind == "div") or (state == DOWN and kind == "ref"):
                pulses.append((time, at - time, -sink if state == UP else source))
                width = min(reset, period - at)
                pulses.append((at, width, overlap))
                reset_left = reset - width
                time = at + width
                state = IDLE
        if state != IDLE and time < period:
            pulses.append((time, period - time, -sink if state == UP else source))

        starts = [p[0] for p in pulses]
        widths = [p[1] for p in pulses]
        currents = [p[2] for p in pulses]
        self.xi, area = self.filter.propagate(self.xi, period, starts, widths, currents)
        cycles = freq * period + kvco * (area - vtune * period)
        self.left = left - cycles
        self.state, self.reset_left = (state if state != IDLE else IDLE), reset_left

        # sampler, far arbiter, LMS and trim
        decision = self.decision()
        early = error < decision
        far = error < decision - FAR_OFFSET
        if self.lms is not None:
            self.lms.update(-1 if early else 1, phase, self.adapt)
        if self.adapt or (self.trim_adapt and self.trim is not None):
            self.trim.update(early, far)
        self.cycle += 1
        return {"error": error, "freq": cycles / period, "vtune": vtune, "early": early,
                "far": far, "code": code, "modulus": modulus, "charge": sum(w * i for w, i in zip(widths, currents))}

    def run(self, cycles, keep=("error", "freq", "vtune", "early", "code", "charge")):
        record = {name: np.empty(cycles) for name in keep}
        for index in range(cycles):
            result = self.step()
            for name in keep:
                record[name][index] = result[name]
        return record

    # =========================================================================
    # preset
    # =========================================================================

    def preset(self, level, cycles, resistance):
        """Filter held to LEVEL through RESISTANCE on its C1 node, pump idle.

        Returns the oscillator cycles counted over the CYCLES reference
        cycles. The divider keeps running, so its phase is carried on.
        """
        held = self.filter.with_preset(resistance)
        x = self.filter.from_modes(self.xi)
        total = 0.0
        period = self.period
        phi, _, psi_x, _ = held.segment(period)
        for _ in range(int(cycles)):
            vtune = float(self.filter.C @ x)
            freq = float(self.blocks.tank.frequency(self.band, vtune))
            kvco = float(self.blocks.tank.kvco(self.band, vtune))
            area = float(psi_x @ (x - level)) + level * period
            x = level + phi @ (x - level)
            cycles_here = freq * period + kvco * (area - vtune * period)
            total += cycles_here
            self.left -= cycles_here
            while self.left < 0:
                self.left += self.modulus
        self.xi = self.filter.to_modes(x)
        self.state, self.reset_left = IDLE, 0.0
        return total

    def switch_filter(self, network):
        """Another filter from now on, every node keeping its voltage."""
        nodes = self.filter.from_modes(self.xi)
        self.filter = network
        self.xi = network.to_modes(nodes)

    def release(self, phase=0.0):
        """Counters, PFD and modulator started at the end of this cycle.

        The modulator starts again from residue 0, and its held code set
        this cycle's reference edge, on which the counters were released.
        The first div edge then falls the first modulus and PHASE
        oscillator cycles after that edge, PHASE being the oscillator's
        phase against it (0 to 1).
        """
        if not 0.0 <= phase < 1.0:
            raise ValueError("oscillator phase %r outside 0 to 1" % phase)
        code = self.first_code()
        if self.modulator is not None:
            modulator = self.modulator
            modulator.residue = 0
            modulator.carried = 1 << (modulator.shift - 1)
            modulator.gain, modulator.bow = self.lms.gain, self.lms.bow
            first = Modulator(self.ratio, self.lms.gain, self.lms.bow, modulator.fixed_offset,
                              self.k)
            first.frac = modulator.frac
            _, code, _ = first.step()
        vtune = self.filter.output(self.xi)
        freq = float(self.blocks.tank.frequency(self.band, vtune))
        edge = self.period / 2 + self.reference_delay(code) - self.period
        self.left = freq * edge + self.modulus + phase
        self.state, self.reset_left = IDLE, 0.0
        if self.left <= 0:
            raise ValueError("released div edge falls before the next cycle")


# =============================================================================
# phase step
# =============================================================================

def step_response(blocks, ratio, band, vtune, phase_step_s, cycles, icp, code=256):
    """Detector error (div less ref_d) of each reference cycle after a phase step.

    The loop starts with every filter node at VTUNE, a fixed DTC CODE at
    an integer RATIO, and the divider edge PHASE_STEP_S after the
    reference edge (negative: div early), as the loop bench's settling run
    does. The oscillator is the tank's BAND.
    """
    if cycles < 1:
        raise ValueError("cycles must be one or more")
    loop = Loop(blocks, ratio, band, icp, vtune=vtune, code=code, adapt=False)
    freq = float(blocks.tank.frequency(band, vtune))
    loop.left = freq * (loop.period / 2 + loop.reference_delay(code) + phase_step_s)
    if loop.left < 0:
        raise ValueError("phase step of %.3g s puts div before the cycle" % phase_step_s)
    return loop.run(cycles, keep=("error",))["error"]
