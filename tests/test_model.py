# =============================================================================
# test_model.py  phase-domain model: filter, loop, spurs, logic, package
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from assay import cosim
from model import blocks, logic, response, spur
from model.filter import LoopFilter
from model.loop import Loop, step_response
from model.sequence import gear_code, lock_from_reset, preset_levels
from model.package import PackageError, parse, read_package

CASES = Path(__file__).resolve().parent / "cases"
FREF = 125e6
FILTER = dict(r1=24e3, c1=96e-12, c2=1.9e-12, r3=13.4e3, c3=1.2e-12, rv=40e3, cv=0.4e-12)
K = logic.constants()
RESET = K["ICP_CODE_RESET"]


def synthetic(kvco=-115e6, centre=3.625e9, current=46e-6, mismatch=0.0, network=FILTER,
              step=1.2e-12, bow=0.0):
    """Blocks with straight tuning curves 40 MHz apart and a linear DTC."""
    codes = np.array(blocks_codes())
    delays = 400e-12 + step * codes + bow * 4 * (codes / 511) * (1 - codes / 511)
    vtune = np.linspace(0.3, 0.85, 12)
    icp_codes = np.arange(1 << K["ICP_BITS"])
    law = np.array([logic.pump_current(code, K) for code in icp_codes])
    reset = K["ICP_CODE_RESET"]
    charge_pump = blocks.Pump(vtune, np.full(12, current * (1 + mismatch / 2)),
                              np.full(12, current * (1 - mismatch / 2)), reset, icp_codes,
                              law * current / law[reset])
    points = {(band, v): centre - 40e6 * (band - 8) + kvco * (v - 0.575)
              for band in range(16) for v in (0.35, 0.4, 0.575, 0.75, 0.8)}
    return blocks.Blocks(blocks.Dtc(codes, delays), charge_pump,
                         blocks.Sampler(0.0, 0.0, 535e-12),
                         LoopFilter(**network), blocks.Tank(points))


def blocks_codes():
    return [0, 16, 32, 64, 128, 255, 256, 384, 511]


# =============================================================================
# filter
# =============================================================================

def test_segments_match_the_augmented_exponential():
    network = LoopFilter(**FILTER)
    for h in (5e-12, 0.4e-9, 8e-9, 2e-6):
        for exact, reference in zip(network.segment(h), network.segment_expm(h)):
            scale = np.max(np.abs(reference))
            assert np.allclose(exact, reference, rtol=1e-7, atol=1e-10 * scale)


def test_charge_spreads_over_every_capacitor():
    network = LoopFilter(**FILTER)
    xi = network.to_modes(np.zeros(4))
    xi, _ = network.propagate(xi, 8e-9, [1e-9], [0.5e-9], [40e-6])
    xi, _ = network.propagate(xi, 50e-6, [], [], [])
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"] + FILTER["cv"]
    assert network.from_modes(xi) == pytest.approx(np.full(4, 20e-15 / total), rel=1e-6)


def test_held_current_follows_the_continuous_transfer():
    # a 200 kHz sine held for each 8 ns cycle against Z(f) of the network
    network = LoopFilter(**FILTER)
    period, freq, cycles = 8e-9, 200e3, 25000
    xi = network.to_modes(np.zeros(4))
    out = np.empty(cycles)
    for k in range(cycles):
        current = 1e-6 * np.sin(2 * np.pi * freq * (k + 0.5) * period)
        xi, _ = network.propagate(xi, period, [0.0], [period], [current])
        out[k] = network.output(xi)
    # drop the charge ramp of the start, then fit the sine
    t = np.arange(cycles)[5000:] * period
    basis = np.column_stack([np.sin(2 * np.pi * freq * t), np.cos(2 * np.pi * freq * t),
                             np.ones_like(t), t])
    fit = np.linalg.lstsq(basis, out[5000:], rcond=None)[0]
    amplitude = np.hypot(fit[0], fit[1])
    assert amplitude == pytest.approx(1e-6 * abs(network.transimpedance(freq)[0]), rel=0.01)


def test_filter_refuses_a_missing_or_bad_value():
    values = dict(FILTER)
    del values["c3"]
    with pytest.raises(ValueError):
        LoopFilter.from_values(values)
    with pytest.raises(ValueError):
        LoopFilter(**dict(FILTER, r1=-1.0))


# =============================================================================
# loop
# =============================================================================

def second_order_bandwidth(current, kvco, ratio, c1, r1):
    """-3 dB bandwidth of the type-II loop of a plain R1 C1 filter."""
    wn = np.sqrt(current * abs(kvco) / (ratio * c1))
    zeta = 0.5 * current * abs(kvco) * r1 / ratio / wn
    a = 1 + 2 * zeta ** 2
    return wn * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi)


def test_closed_loop_bandwidth_of_a_second_order_loop():
    network = dict(r1=20e3, c1=200e-12, c2=1e-16, r3=1.0, c3=1e-16, rv=1.0, cv=1e-16)
    for current in (20e-6, 40e-6):
        model = synthetic(current=current, network=network)
        result = response.closed_loop(model, 29.0, 8, 0.575, RESET)
        expected = second_order_bandwidth(current, 115e6, 29.0, 200e-12, 20e3)
        assert result["bandwidth"] == pytest.approx(expected, rel=0.05)


def test_peaking_grows_as_the_filter_pole_comes_in():
    plain = response.closed_loop(synthetic(), 29.0, 8, 0.575, RESET)
    tight = response.closed_loop(synthetic(network=dict(FILTER, c3=4e-12)), 29.0, 8, 0.575, RESET)
    assert tight["peaking_db"] > plain["peaking_db"] + 0.2


def test_step_response_settles_from_half_a_period():
    model = synthetic()
    half = 0.5 / (29 * FREF)
    error = step_response(model, 29, 8, 0.575, -half, 600, icp=RESET)
    assert error[0] == pytest.approx(-half, abs=0.5e-12)
    assert abs(error[-1]) < 2e-12
    # a step the other way gives the mirror image
    mirror = step_response(model, 29, 8, 0.575, half, 600, icp=RESET)
    assert mirror[:100] == pytest.approx(-error[:100], abs=1.5e-12)


def test_loop_settles_at_the_measured_zero_charge_skew():
    # both sides of the balance point, with a pump mismatch that the reset
    # overlap would otherwise turn into an offset of its own
    for zero in (-40e-12, 30e-12):
        model = synthetic(mismatch=0.02)
        model.sampler = blocks.Sampler(0.0, 10e-12, 535e-12, zero)
        error = step_response(model, 29, 8, 0.575, 0.0, 1500, icp=RESET)
        assert np.mean(error[-100:]) == pytest.approx(zero, abs=0.5e-12)


def test_loop_without_a_zero_charge_skew_adds_nothing():
    model = synthetic()
    plain = step_response(model, 29, 8, 0.575, 0.0, 300, icp=RESET)
    model.sampler = blocks.Sampler(0.0, 0.0, 535e-12, None)
    assert np.array_equal(step_response(model, 29, 8, 0.575, 0.0, 300, icp=RESET), plain)
    with pytest.raises(ValueError):
        blocks.Sampler(0.0, 0.0, 535e-12, float("nan"))


def test_step_response_refuses_no_cycles():
    with pytest.raises(ValueError):
        step_response(synthetic(), 29, 8, 0.575, 0.0, 0, icp=RESET)


def test_lms_finds_the_gain_from_both_sides():
    model = synthetic()
    ideal = 1 / (28.25 * FREF) / 1.2e-12 * (1 << K["GAIN_FRACTION"])
    for start in (0.95 * ideal, 1.05 * ideal):
        loop = Loop(model, 28.25, 10, RESET, k=K, vtune=0.6, gain=int(start), trim_step=1e-12,
                    reference_noise=0.3e-12)
        loop.run(5000, keep=())
        assert loop.lms.gain == pytest.approx(ideal, rel=0.005)


# =============================================================================
# spurs
# =============================================================================

def test_tone_of_known_size():
    t = np.arange(8192) / FREF
    for level in (-40.0, -55.0):
        beta = 2 * 10 ** (level / 20)
        freq, dbc, _, _ = spur.tones(beta * np.sin(2 * np.pi * 1.2345e6 * t), FREF, 100e3)
        assert dbc == pytest.approx(level, abs=0.1)
        assert freq == pytest.approx(1.2345e6, abs=30e3)


def test_worst_of_two_tones_in_both_orders():
    t = np.arange(8192) / FREF
    small, large = 2 * 10 ** (-60 / 20), 2 * 10 ** (-45 / 20)
    for first, second in ((small, large), (large, small)):
        phase = first * np.sin(2 * np.pi * 0.7e6 * t) + second * np.sin(2 * np.pi * 3.1e6 * t)
        _, dbc, _, _ = spur.tones(phase, FREF, 100e3)
        assert dbc == pytest.approx(-45.0, abs=0.1)


def test_tones_refuse_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        spur.tones(np.zeros(10), FREF, 100e3)
    with pytest.raises(ValueError):
        spur.tones(np.full(1024, np.nan), FREF, 100e3)


def test_dtc_bow_raises_the_spur():
    # a 1 MHz fractional tone inside the bandwidth, with the ideal gain held
    # and the bow left at zero; the tone grows 6 dB for twice the bow
    ratio = 28.008
    ideal = int(round(1 / (ratio * FREF) / 1.2e-12 * (1 << K["GAIN_FRACTION"])))
    worst = {}
    for bow in (0.0, 3e-12, 6e-12):
        worst[bow] = spur.channel_spur(synthetic(bow=bow), ratio, 11, RESET, K, 0.61, settle=3000,
                                       record=4096, reference_noise=0.3e-12, gain=ideal, bow=0)
    assert worst[6e-12]["spur_dbc"] > worst[0.0]["spur_dbc"] + 30
    assert worst[6e-12]["spur_hz"] == pytest.approx(ratio % 1 * FREF, rel=0.05)
    assert worst[6e-12]["spur_dbc"] - worst[3e-12]["spur_dbc"] == pytest.approx(6.0, abs=1.0)


def test_modulator_keeps_the_loop_bench_codes():
    regs = cosim.registers(nint=28, frac=0x80000, gain=30720, offset=375)
    reference = cosim.expected(regs, [True] * 64)
    modulator = logic.Modulator(28.5, 30720, 0, 375, K)
    steps = [modulator.step() for _ in range(64)]
    assert [code for _, code, _ in steps] == list(reference["code"])
    assert [modulus - 28 for modulus, _, _ in steps] == list(reference["s"])


def test_band_search_picks_the_nearer_band():
    # bands 40 MHz apart, band 0 highest; the channel is 30 MHz below band 5
    freq = {band: 3.80e9 - 40e6 * band for band in range(16)}
    for target, expected in ((3.77e9 - 40e6 * 5, 6), (3.79e9 - 40e6 * 5, 5)):
        band, steps = logic.band_search(lambda b, w: logic.count(freq[b], w, K),
                                        target / FREF, K)
        assert band == expected
        assert len(steps) == K["BAND_STEPS"]


# the package with a flat Kvco shape, where icp follows the chord alone, and
# a loop product of 33.1 uA x N / kvco_count
FLAT = dict(K, ICP_LOOP_PRODUCT_X16=10592, **{"KVCO_SHAPE_%d" % index: 256 for index in range(9)})


def test_icp_code_from_the_counts():
    # 115 MHz/V over 0.35 V in 256 cycles of fvco / 4 is about 20.6 counts;
    # 45.24 uA lies just above the midpoint of codes 32 and 33 (44.0 and 46.0 uA)
    code, difference = logic.icp_code(1850, 1829, 28.7, FLAT)
    assert (code, difference) == (33, 21)
    assert logic.icp_code(1850, 1837, 29.4, FLAT)[0] == 47
    assert logic.icp_code(1850, 1820, 28.0, FLAT)[0] == 17
    assert logic.icp_code(1850, 1800, 28.0, FLAT)[0] == 1
    assert logic.icp_code(1850, 1790, 28.0, FLAT)[0] == K["ICP_CODE_MIN"]
    assert logic.icp_code(1850, 1842, 29.4, FLAT)[0] == K["ICP_CODE_MAX"]
    # a zero or reversed difference keeps the reset code, as in the logic
    assert logic.icp_code(1829, 1850, 28.7, K)[0] == K["ICP_CODE_RESET"]
    assert logic.icp_code(1829, 1829, 28.7, K)[0] == K["ICP_CODE_RESET"]


def test_icp_code_follows_the_shape_at_the_lock_point():
    # target count 28.5 x 64 = 1824, chord of 16 counts from 1832 down to 1816
    shaped = dict(FLAT, KVCO_SHAPE_4=512)
    assert logic.lock_place(1832, 16, 28.5, K) == 64
    assert logic.lock_place(1822, 16, 28.5, K) == 0
    assert logic.lock_place(1850, 16, 28.5, K) == 128
    assert logic.lock_place(1829, 16, 28.5, K) == 40
    assert logic.local_shape(64, shaped) == 512
    assert logic.local_shape(56, shaped) == 384
    assert logic.local_shape(72, shaped) == 384
    assert logic.local_shape(128, shaped) == 256
    # twice the local Kvco halves the target: 29.48 uA where the chord gives 58.96 uA
    assert logic.icp_code(1832, 1816, 28.5, FLAT)[0] == 39
    assert logic.icp_code(1832, 1816, 28.5, shaped)[0] == 15
    # the place is taken modulo the counter, as the logic reads it
    assert logic.lock_place(1832 - 1024, 16, 28.5, K) == 64


def test_icp_law_has_a_range_bit():
    currents = np.array([logic.pump_current(code, K) for code in range(64)])
    assert currents[[0, 31, 32, 36, 63]] * 1e6 == pytest.approx([18.568, 44.732, 46.42, 54.86, 111.83])
    ordered = np.sort(currents)
    assert ordered[-1] / ordered[0] >= 5
    assert np.max(np.diff(ordered) / ordered[:-1]) <= 0.05
    # the code is the nearest in current, away from midpoints
    for difference in range(10, 48):
        for ratio in (28.0, 28.73, 29.4):
            target = (FLAT["ICP_LOOP_PRODUCT_X16"] / 16 * K["ICP_UNIT_UA"] / K["ICP_RANGE_LOW"]
                      * 1e-6 * ratio / difference)
            error = np.abs(currents / target - 1)
            if np.sort(error)[1] - np.sort(error)[0] > 0.004:
                assert logic.icp_code(1900, 1900 - difference, ratio, FLAT)[0] == np.argmin(error)


def test_preset_code_is_the_lock_points_place():
    # chord of 16 counts from 1832 down to 1816; code 15 is the chord's end
    assert logic.preset_code(1832, 1816, 28.5, K) == 8
    assert logic.preset_code(1822, 1806, 28.5, K) == 0
    assert logic.preset_code(1850, 1834, 28.5, K) == 15
    assert logic.preset_code(1829, 1813, 28.5, K) == 5
    assert logic.preset_code(1826, 1810, 28.5, K) == 2
    assert logic.preset_code(1816, 1832, 28.5, K) == K["PRESET_START_CODE"]
    assert logic.preset_fraction(0, K) == pytest.approx(0.333)
    assert logic.preset_fraction(15, K) == pytest.approx(0.625)
    assert logic.preset_fraction(8, K) == pytest.approx(0.333 + 8 * 0.292 / 15)
    with pytest.raises(ValueError):
        logic.preset_fraction(16, K)


# =============================================================================
# package
# =============================================================================

def test_package_reads_plain_constants():
    constants = read_package(["COUNT_BITS", "GAIN_RESET"], CASES / "synth_pkg_plain.sv")
    assert constants["GAIN_RESET"] == 30720
    assert constants["TRIM_MAX"] == 63
    assert constants["REFERENCE_MHZ"] == 125.0
    assert constants["KVCO_FRACTION"] == pytest.approx(-0.333)


def test_package_refuses_a_garbled_line():
    with pytest.raises(PackageError, match="line 4"):
        read_package(path=CASES / "synth_pkg_garbled.sv")


def test_package_refuses_a_missing_name_or_file():
    with pytest.raises(PackageError, match="LOCK_RUN"):
        read_package(["COUNT_BITS", "LOCK_RUN"], CASES / "synth_pkg_plain.sv")
    with pytest.raises(PackageError):
        read_package(path=CASES / "no_such_package.sv")
    with pytest.raises(PackageError):
        parse("localparam int A = 1;\nlocalparam int A = 2;\n")


def test_project_package_has_every_name():
    assert set(logic.NAMES) <= set(logic.constants())


# =============================================================================
# blocks
# =============================================================================

def test_dtc_fit_finds_the_carry():
    codes = np.array(blocks_codes())
    delays = 400e-12 + 1.2e-12 * codes + 0.8e-12 * (codes >= 256)
    fit = blocks.Dtc(codes, delays)
    assert fit.delay(256) - fit.delay(255) == pytest.approx(2.0e-12, abs=0.1e-12)
    assert fit.step == pytest.approx((511 * 1.2e-12 + 0.8e-12) / 511, rel=1e-3)


def test_dtc_refuses_too_few_or_repeated_codes():
    with pytest.raises(ValueError):
        blocks.Dtc([0, 511], [4e-10, 1e-9])
    with pytest.raises(ValueError):
        blocks.Dtc([0, 0, 256, 511], [4e-10, 4e-10, 7e-10, 1e-9])


def test_tank_borrows_the_varactor_shape():
    curve = {(3, v): 3.6e9 - 120e6 * (v - 0.35) for v in (0.35, 0.5, 0.65, 0.8)}
    tank = blocks.Tank({**curve, (4, 0.5): 3.56e9})
    assert tank.frequency(4, 0.5) == pytest.approx(3.56e9)
    # the slope scales as f^3 in a band of more capacitance
    ratio = tank.kvco(4, 0.5) / tank.kvco(3, 0.5)
    assert ratio == pytest.approx((3.56e9 / tank.frequency(3, 0.5)) ** 3, rel=1e-6)
    with pytest.raises(KeyError):
        tank.frequency(9, 0.5)


def test_tank_point_reads_match_the_interpolator_exactly():
    curve = {(3, v): 3.7e9 - 90e6 * (v - 0.35) - 60e6 * (v - 0.35) ** 2
             for v in (0.35, 0.3976, 0.5754, 0.7534, 0.8)}
    tank = blocks.Tank({**curve, (4, 0.5754): 3.66e9})
    # inside, on a measured point, both reaches and beyond them
    for vtune in (0.1, 0.2, 0.35, 0.41, 0.5754, 0.79, 0.95, 1.2):
        for band in (3, 4):
            assert tank.frequency(band, vtune) == tank.frequency(band, np.array([vtune]))[0]
            assert tank.kvco(band, vtune) == tank.kvco(band, np.array([vtune]))[0]
    assert tank.kvco(3, 1.2) == 0.0 and tank.kvco(3, 0.6) < 0


def test_tank_refuses_a_folded_curve():
    with pytest.raises(ValueError):
        blocks.Tank({(2, 0.35): 3.6e9, (2, 0.5): 3.62e9, (2, 0.8): 3.58e9})


def run_blocks(detector, codes, early=lambda n: bool(n % 3), far=False, railed=False):
    """Lock decisions of whole trim blocks, the trim at CODES in turn."""
    block = K["TRIM_BLOCK"]
    decisions = []
    for index, code in enumerate(codes):
        for n in range(block):
            cycle = index * block + n
            decision = detector.update(early(cycle), far, railed(cycle) if callable(railed)
                                       else railed, code)
        decisions.append(decision)
    return decisions


def test_lock_detector_locks_on_a_trim_held_within_one_step():
    hold = K["LOCK_HOLD_BLOCKS"]
    assert K["LOCK_TRIM_SPREAD"] == 1
    detector = logic.LockDetector(K, 32)
    decisions = run_blocks(detector, [33, 32, 33, 32, 33])
    assert decisions == [False] * (hold - 1) + [True, True]

    # the same with a code that walks one step a block
    detector = logic.LockDetector(K, 32)
    assert not any(run_blocks(detector, range(33, 33 + 2 * hold)))

    # two steps apart within the blocks judged
    detector = logic.LockDetector(K, 32)
    assert run_blocks(detector, [32, 33, 32, 34, 33, 33, 33, 33]) == [False] * 7 + [True]


def test_lock_detector_refuses_a_run_or_a_railed_vtune():
    block, hold = K["TRIM_BLOCK"], K["LOCK_HOLD_BLOCKS"]
    # one sign for LOCK_RUN cycles inside the second block
    run = range(block + 10, block + 10 + K["LOCK_RUN"])
    detector = logic.LockDetector(K, 32)
    decisions = run_blocks(detector, [32] * (hold + 4),
                           early=lambda n: n in run or n % 2 == 0)
    assert decisions[:hold + 2] == [False] * (hold + 2)
    assert decisions[-1] is True

    # a run one cycle short locks
    run = range(block + 10, block + 9 + K["LOCK_RUN"])
    detector = logic.LockDetector(K, 32)
    decisions = run_blocks(detector, [32] * hold,
                           early=lambda n: n in run or n % 2 == 0)
    assert decisions[-1] is True

    detector = logic.LockDetector(K, 32)
    decisions = run_blocks(detector, [32] * (hold + 1), railed=lambda n: n == 5)
    assert decisions[hold - 1] is False and decisions[hold] is True


def test_lock_detector_loses_lock_on_a_held_far_flag():
    loss = K["LOSS_CYCLES"]
    detector = logic.LockDetector(K, 32)
    for _ in range(loss - 1):
        detector.update(True, True, False, 32)
    assert not detector.lost
    detector.update(True, True, False, 32)
    assert detector.lost

    # a flag that drops for a cycle starts the count again
    detector = logic.LockDetector(K, 32)
    for n in range(2 * loss):
        detector.update(True, n != loss - 1, False, 32)
        assert detector.lost == (n == 2 * loss - 1)

    # the window comparator loses lock at once, and a plain run never does
    detector = logic.LockDetector(K, 32)
    for _ in range(4 * K["LOCK_RUN"]):
        detector.update(True, False, False, 32)
    assert not detector.lost
    detector.update(True, False, True, 32)
    assert detector.lost


def test_start_up_fraction_moves_near_channels_towards_the_middle():
    bits = K["FRACTION_BITS"]
    top = 1 << bits
    assert K["CAL_NEAR"] == K["CAL_OFFSET"] == top // 32
    for ratio, near in ((28.0, True), (28.004, True), (28.996, True), (29.004, True),
                        (28.25, False), (28.5, False), (29.2, False)):
        _, frac = logic.channel(ratio, K)
        assert logic.near_integer(frac, K) is near
    _, frac = logic.channel(28.004, K)
    assert logic.start_fraction(frac, K) == frac + K["CAL_OFFSET"]
    _, frac = logic.channel(28.996, K)
    assert logic.start_fraction(frac, K) == frac - K["CAL_OFFSET"]
    assert logic.start_fraction(0, K) == K["CAL_OFFSET"]
    assert not logic.near_integer(K["CAL_NEAR"], K) and logic.near_integer(K["CAL_NEAR"] - 1, K)
    assert not logic.near_integer(top - K["CAL_NEAR"], K)


def test_modulator_offset_follows_the_gain():
    modulator = logic.Modulator(28.5, 30720, 0, None, K)
    assert modulator.offset == 375
    modulator.gain = 47000
    assert modulator.offset == K["CODE_CENTRE"] + (47000 >> (K["GAIN_FRACTION"] + 1)) == 438
    # the mean code stays at the centre whatever the gain
    for gain in (18000, 47000):
        modulator = logic.Modulator(28.1234, gain, 0, None, K)
        codes = [modulator.step()[1] for _ in range(4096)]
        assert np.mean(codes) == pytest.approx(K["CODE_CENTRE"], abs=1.0)


def test_sequence_finds_the_band_and_settles():
    from model.sequence import lock_from_reset
    model = synthetic()
    result = lock_from_reset(model, 28.25, K, 3e3, stop=36e-6, reference_noise=0.3e-12,
                             restart=False)
    assert result["band"] == 10
    assert np.isfinite(result["lock_s"]) and result["lock_s"] > result["released_s"]
    assert abs(np.mean(result["freq"][-500:]) / (28.25 * FREF) - 1) < 1e-6


def test_sequence_rides_out_sign_runs_in_acquisition():
    # the phase tail of acquisition gives runs far longer than LOCK_RUN,
    # which the logic ignores until lock is taken
    from model.sequence import lock_from_reset
    result = lock_from_reset(synthetic(), 28.25, K, 0.41e3, stop=40e-6, reference_noise=0.3e-12)
    first = result["attempts"][0]
    assert first["ended"] is None and first["locked_s"] is not None
    assert first["locked_s"] - first["released_s"] > K["LOCK_RUN"] / FREF
    assert not result["cal_fail"]


def test_sequence_without_a_restart_is_the_run_without_restarts():
    # the model bench reuses such a run in place of its restart=False run
    from model.sequence import lock_from_reset
    runs = [lock_from_reset(synthetic(), 28.25, K, 0.41e3, stop=30e-6, reference_noise=0.3e-12,
                            restart=restart) for restart in (True, False)]
    assert len(runs[0]["attempts"]) == 1 and runs[0]["attempts"][0]["ended"] is None
    assert np.array_equal(runs[0]["freq"], runs[1]["freq"])
    for key in ("lock_s", "band", "icp", "counts", "released_s", "locked_s"):
        assert runs[0][key] == runs[1][key]


def test_sequence_drives_the_trim_to_its_end_on_a_late_offset():
    # div settles 100 ps late of the decision point, beyond the trim's reach
    from model.sequence import lock_from_reset
    model = synthetic()
    model.sampler = blocks.Sampler(-100e-12, 0.0, 535e-12)
    result = lock_from_reset(model, 28.25, K, 3e3, stop=40e-6, reference_noise=0.3e-12,
                             trim_step=2.74e-12)
    assert result["cal_fail"] and result["loop"].trim.code == K["TRIM_MIN"]
    assert all(attempt["locked_s"] is None for attempt in result["attempts"])


def test_sequence_keeps_the_trim_on_a_far_early_offset():
    # div settles 100 ps early of the decision point, so the far arbiter
    # flags every block and the trim never steps
    from model.sequence import lock_from_reset
    model = synthetic()
    model.sampler = blocks.Sampler(100e-12, 0.0, 535e-12)
    result = lock_from_reset(model, 28.25, K, 3e3, stop=40e-6, reference_noise=0.3e-12,
                             trim_step=2.74e-12)
    assert result["loop"].trim.code == K["TRIM_RESET"] and not result["loop"].trim.failed
    assert all(attempt["locked_s"] is None for attempt in result["attempts"])


def test_release_puts_div_within_an_oscillator_period_of_ref():
    # 29.0 exactly, so the first div edge is the oscillator's phase late
    model = synthetic(centre=29.0 * FREF)
    errors = []
    for phase in (0.0, 0.5, 0.99):
        loop = Loop(model, 29.0, 8, RESET, k=K, vtune=0.575, adapt=False)
        loop.preset(0.575, 50, 3e3)
        loop.release(phase)
        errors.append(loop.step()["error"])
    period = 1 / (29.0 * FREF)
    assert errors[0] == pytest.approx(0.0, abs=0.01 * period)
    assert errors[1] == pytest.approx(0.5 * period, rel=0.02)
    assert errors[2] == pytest.approx(0.99 * period, rel=0.02)
    with pytest.raises(ValueError):
        loop.release(1.0)
    with pytest.raises(ValueError):
        loop.release(-0.1)


def test_preset_levels_are_linear_without_a_measured_list():
    model = synthetic()
    levels = preset_levels(model, K)
    assert len(levels) == 16
    assert levels[0] == pytest.approx(0.4) and levels[15] == pytest.approx(0.75)
    assert levels[8] == pytest.approx(0.4 + 8 * 0.35 / 15)
    model.levels = dict(model.levels, codes=[0.3 + 0.03 * code for code in range(16)])
    assert preset_levels(model, K)[8] == pytest.approx(0.54)
    model.levels["codes"] = model.levels["codes"][:15]
    with pytest.raises(ValueError):
        preset_levels(model, K)


def test_sequence_keeps_the_counts_and_gives_its_budget():
    kept = {}
    first = lock_from_reset(synthetic(), 28.25, K, 600, stop=30e-6, reference_noise=0.3e-12,
                            kept=kept)
    assert kept == {first["band"]: first["counts"]}
    spent = first["budget"]
    period = 1 / FREF
    assert spent["start"] == pytest.approx((1 + K["REGULATOR_START"]) * period)
    count = 2 * (K["KVCO_SETTLE"] + K["KVCO_WINDOW"] + K["COUNT_READ_DELAY"] + 2) * period
    assert spent["count"] == pytest.approx(count)
    assert spent["preset"] == pytest.approx(K["PRESET_SETTLE_ACQ"] * period)
    before = sum(spent[step] for step in ("start", "search", "count", "preset"))
    assert before == pytest.approx(first["released_s"])
    assert first["lock_s"] == pytest.approx(before + spent["acquire"])
    assert 0 < spent["acquire"] < 15e-6

    # kept counts skip the count, and the same counts give the same codes
    again = lock_from_reset(synthetic(), 28.25, K, 600, stop=30e-6, reference_noise=0.3e-12,
                            kept=kept)
    assert again["budget"]["count"] == 0
    assert (again["icp"], again["preset_code"]) == (first["icp"], first["preset_code"])
    assert again["released_s"] == pytest.approx(first["released_s"] - count)


def test_sequence_gear_raises_the_pump_then_returns():
    result = lock_from_reset(synthetic(), 28.25, K, 600, stop=20e-6, reference_noise=0.3e-12,
                             gear=100)
    assert result["loop"].icp == result["icp"]
    geared = lock_from_reset(synthetic(), 28.25, K, 600, stop=12.2e-6,
                             reference_noise=0.3e-12, gear=5000)
    assert geared["loop"].icp == gear_code(geared["icp"], K) != geared["icp"]
    assert gear_code(5, K) == 37 and gear_code(33, K) == 63


# =============================================================================
# model bench
# =============================================================================

def bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_record(lock_s, marks=(0, 126, 700, 1300, 1340)):
    budget = {"start": 1e-6, "search": 4e-6, "count": 5e-6, "preset": 0.3e-6,
              "acquire": lock_s - 10.3e-6, "earlier": 0.0, "calibrate": 2e-6}
    return {"lock_s": lock_s, "stop_s": 40e-6, "budget": budget, "locked_s": 15e-6}


def test_worst_lock_picks_the_slowest_channel_in_either_order(capsys):
    model_bench = bench()
    for order in ((28.0, 29.4), (29.4, 28.0)):
        times = {28.0: 14e-6, 29.4: 18.5e-6}
        runs = {ratio: run_record(times[ratio]) for ratio in order}
        assert model_bench.worst_lock(runs, "lock_time_us", "test") == 29.4
        out = capsys.readouterr().out
        assert "lock_time_us = 18.5\n" in out
        assert "acquisition to 1 ppm 8.20 us" in out


def test_worst_lock_prints_the_run_length_when_a_channel_never_locks(capsys):
    model_bench = bench()
    runs = {28.0: run_record(14e-6), 28.004: run_record(np.inf)}
    assert model_bench.worst_lock(runs, "lock_time_us", "test") == 28.004
    out = capsys.readouterr().out
    assert "lock_time_us = 40\n" in out
    assert "lower bound" in out and "acquisition to 1 ppm never" in out


def test_worst_lock_refuses_a_garbled_run():
    model_bench = bench()
    with pytest.raises(KeyError):
        model_bench.worst_lock({28.0: {"lock_s": 14e-6}}, "lock_time_us", "test")


def test_calibration_failures_name_each_flagged_channel():
    from types import SimpleNamespace
    model_bench = bench()

    def run(lms_failed, trim_failed):
        return {"loop": SimpleNamespace(lms=SimpleNamespace(failed=lms_failed),
                                        trim=SimpleNamespace(failed=trim_failed))}

    runs = {29.4: run(True, False), 28.25: run(False, False), 28.5: run(False, True)}
    assert model_bench.calibration_failures(runs) == [28.5, 29.4]
    assert model_bench.calibration_failures({28.25: run(False, False)}) == []
    with pytest.raises(model_bench.ModelError):
        model_bench.calibration_failures({})
    with pytest.raises(KeyError):
        model_bench.calibration_failures({28.25: {"lock_s": 14e-6}})


def test_window_thresholds_scale_with_vdd():
    model_bench = bench()
    assert model_bench.window_thresholds(1.2) == pytest.approx((0.38, 0.77), abs=1e-9)
    assert model_bench.window_thresholds(1.14) == pytest.approx((0.361, 0.7315), abs=1e-9)
    for vdd in (float("nan"), 0.0, -1.2):
        with pytest.raises(model_bench.ModelError):
            model_bench.window_thresholds(vdd)


def test_sequence_rails_only_beyond_the_thresholds_given():
    # N 28.25 locks at 0.695 V in band 10, inside the window at 1.14 V and
    # 2 mV above its top at 1.08 V
    model_bench = bench()
    inside = lock_from_reset(synthetic(), 28.25, K, 0.41e3, stop=30e-6, reference_noise=0.3e-12,
                             thresholds=model_bench.window_thresholds(1.14))
    assert [attempt["ended"] for attempt in inside["attempts"]] == [None]
    assert inside["locked_s"] is not None
    beyond = lock_from_reset(synthetic(), 28.25, K, 0.41e3, stop=30e-6, reference_noise=0.3e-12,
                             thresholds=model_bench.window_thresholds(1.08))
    ends = [attempt["ended"] for attempt in beyond["attempts"]]
    assert ends[0].startswith("vtune at 0.69") and beyond["locked_s"] is None


def test_settle_cycles_of_a_single_pole():
    model_bench = bench()
    network = dict(r1=1.0, c1=100e-12, c2=1e-16, r3=1.0, c3=1e-16, rv=1.0, cv=1e-16)
    model = synthetic(network=network)
    # 100 ns is 12.5 cycles, and 0.356 V falls to 5 mV in ln(71.2) of them
    assert model_bench.settle_cycles(model, 0.356, 1e3) == 54
    assert model_bench.settle_cycles(model, -0.356, 1e3) == 54
    assert model_bench.settle_cycles(model, 0.356, 2e3) == 107
    with pytest.raises(model_bench.ModelError):
        model_bench.settle_cycles(model, 0.356, 1e6)


def test_switched_filter_keeps_every_node():
    loop = Loop(synthetic(), 28.25, 10, RESET, k=K, vtune=0.6, adapt=False)
    for _ in range(20):
        loop.step()
    before = loop.filter.from_modes(loop.xi)
    loop.switch_filter(LoopFilter(**dict(FILTER, r1=FILTER["r1"] / 2.5)))
    assert loop.filter.from_modes(loop.xi) == pytest.approx(before, rel=1e-9)
    assert loop.filter.values["r1"] == pytest.approx(9.6e3)


# =============================================================================
# start-up calibration in the lock sequence
# =============================================================================

def record_sequence(monkeypatch, *args, **kwargs):
    """A lock run with every cycle's step and each lock detector's start noted."""
    import model.sequence as sequence_module
    cycles, starts = [], []
    step = Loop.step

    def noted_step(loop):
        result = step(loop)
        cycles.append(dict(result, frac=loop.modulator.frac, gain=loop.lms.gain,
                           adapt=loop.adapt, trim=loop.trim.code))
        return result

    class NotedDetector(logic.LockDetector):
        def __init__(self, k, trim):
            super().__init__(k, trim)
            starts.append(len(cycles))

    monkeypatch.setattr(Loop, "step", noted_step)
    monkeypatch.setattr(sequence_module.logic, "LockDetector", NotedDetector)
    return lock_from_reset(*args, **kwargs), cycles, starts


def test_sequence_calibrates_a_near_channel_then_returns_in_settle(monkeypatch):
    period = 1 / FREF
    result, cycles, starts = record_sequence(monkeypatch, synthetic(), 28.004, K, 600,
                                             stop=40e-6, reference_noise=0.3e-12)
    own = logic.channel(28.004, K)[1]
    start = logic.start_fraction(own, K)
    assert result["near"] and result["aim"] == pytest.approx(28 + start / (1 << 20))
    assert [attempt["ended"] for attempt in result["attempts"]] == [None]

    # acquisition on the start-up fraction, the LMS from the trim's start
    settle, calibration = K["ACQUIRE_SETTLE"], K["CAL_START_CYCLES"]
    back = settle + calibration
    assert result["calibrated_s"] == pytest.approx(result["released_s"] + back * period)
    assert all(cycle["frac"] == start for cycle in cycles[:back])
    assert not any(cycle["adapt"] for cycle in cycles[:settle])
    assert all(cycle["adapt"] for cycle in cycles[settle:back])
    assert cycles[back - 1]["gain"] != K["GAIN_RESET"]

    # the return: gain rescaled up once, then held, on the channel's fraction
    before = cycles[back - 1]["gain"]
    correction = (before * 71) >> 16
    assert 30 < correction < 40
    assert {cycle["gain"] for cycle in cycles[back:]} == {before + correction}
    assert all(cycle["frac"] == own and not cycle["adapt"] for cycle in cycles[back:])

    # the lock detector starts again one cycle after the return, so lock
    # comes no sooner than LOCK_HOLD_BLOCKS whole blocks after it
    assert starts == [settle, back + 1]
    hold = K["LOCK_HOLD_BLOCKS"] * K["TRIM_BLOCK"]
    assert result["locked_s"] >= result["calibrated_s"] + (hold + 1) * period
    assert result["budget"]["calibrate"] == pytest.approx(calibration * period)

    # the return's frequency step holds the far flag well past LOSS_CYCLES,
    # which SETTLE ignores
    run = longest = 0
    for cycle in cycles[back:]:
        run = run + 1 if cycle["far"] else 0
        longest = max(longest, run)
    assert longest >= K["LOSS_CYCLES"]
    assert np.isfinite(result["lock_s"]) and not result["cal_fail"]


def test_sequence_adapts_the_lms_through_lock_away_from_an_integer(monkeypatch):
    result, cycles, starts = record_sequence(monkeypatch, synthetic(), 28.25, K, 600,
                                             stop=30e-6, reference_noise=0.3e-12)
    settle = K["ACQUIRE_SETTLE"]
    assert not result["near"] and result["calibrated_s"] is None
    assert result["aim"] == 28.25 and starts == [settle]
    assert all(cycle["adapt"] for cycle in cycles[settle:])
    assert result["locked_s"] is not None and result["loop"].adapt
    assert result["budget"]["calibrate"] == 0.0


def test_sequence_returns_below_for_a_channel_just_under_an_integer(monkeypatch):
    # the start-up fraction lies below the channel's, so the gain is rescaled down
    constants = dict(K, CAL_START_CYCLES=512)
    result, cycles, _ = record_sequence(monkeypatch, synthetic(), 28.996, constants, 600,
                                        stop=30e-6, reference_noise=0.3e-12, restart=False)
    back = K["ACQUIRE_SETTLE"] + 512
    before = cycles[back - 1]["gain"]
    assert cycles[back]["gain"] == before - ((before * 71) >> 16)
    assert cycles[back - 1]["frac"] == logic.channel(28.996, K)[1] - K["CAL_OFFSET"]


# =============================================================================
# LMS gear and balance trim
# =============================================================================

# no sampler latency, so each update acts on its own decision
PROMPT = dict(K, SAMPLER_LATENCY=0)


def adapt_block(lms, moves, phases=(0.6, 0.9)):
    """One gear block of decisions. MOVES gives the gain's move of each
    cycle (+1 up), the phases the bow's in turn."""
    for index in range(K["LMS_GEAR_BLOCK"]):
        phase = phases[index % len(phases)]
        ramp = 1 if phase >= 0.5 else -1
        lms.update(-moves(index) * ramp, phase)


def test_lms_gear_doubles_on_an_agreeing_block():
    block, step = K["LMS_GEAR_BLOCK"], K["LMS_GAIN_STEP"]
    lms = logic.Lms(PROMPT)
    adapt_block(lms, lambda n: -1)
    assert lms.factors[0] == 2 and lms.gain == K["GAIN_RESET"] - block * step
    adapt_block(lms, lambda n: -1)
    assert lms.factors[0] == 4 and lms.gain == K["GAIN_RESET"] - 3 * block * step
    # the net is judged at LMS_GEAR_AGREE exactly, and just under it halves
    agree = K["LMS_GEAR_AGREE"]
    ups = (block + agree) // 2
    adapt_block(lms, lambda n: 1 if n < ups else -1)
    assert lms.factors[0] == 8
    adapt_block(lms, lambda n: 1 if n < ups - 1 else -1)
    assert lms.factors[0] == 4


def alternate(n):
    return -1 if n % 2 == 0 else 1


def test_lms_gear_halves_the_coefficient_whose_block_is_mixed():
    # the gain mixed and the bow agreeing, after the bow's first block held
    lms = logic.Lms(PROMPT)
    for factor in (1, 2, 4):
        adapt_block(lms, alternate, phases=(0.6, 0.9))
        assert lms.factors == [1, factor]
    # the bow mixed
    adapt_block(lms, alternate, phases=(0.6, 0.1))
    assert lms.factors == [1, 2]
    # the gain agreeing, which holds the bow at factor 1
    adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.factors == [2, 1]
    adapt_block(lms, alternate, phases=(0.6, 0.1))
    assert lms.factors == [1, 1]


def test_lms_holds_the_bow_while_the_gain_slews():
    lms = logic.Lms(PROMPT)
    # the gain agrees, so the bow holds in the next block as in the first
    adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.bow == 0 and lms.factors == [2, 1] and not lms.bow_free
    adapt_block(lms, alternate, phases=(0.6, 0.9))
    assert lms.bow == 0 and lms.factors == [1, 1] and lms.bow_free
    # free after a mixed gain block: down 64, then 128 in a block the gain agrees
    adapt_block(lms, alternate, phases=(0.6, 0.9))
    assert lms.bow == -64 and lms.factors == [1, 2]
    adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.bow == -192 and lms.factors == [2, 1] and not lms.bow_free
    adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.bow == -192


def test_lms_gear_clamps_and_starts_again():
    block, top = K["LMS_GEAR_BLOCK"], K["LMS_GEAR_TOP"]
    lms = logic.Lms(PROMPT)
    for _ in range(8):
        adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.factors == [top, 1] and lms.bow == 0
    for _ in range(8):
        adapt_block(lms, lambda n: -1 if n % 2 else 1, phases=(0.6, 0.1))
    assert lms.factors == [1, 1]

    # the step at the top factor stops at the coefficient's limit, and the net still counts
    lms = logic.Lms(PROMPT, gain=K["GAIN_MIN"] + 3 * top * K["LMS_GAIN_STEP"])
    for _ in range(5):
        adapt_block(lms, lambda n: -1, phases=(0.6,))
    assert lms.gain == K["GAIN_MIN"] and lms.failed and lms.factors[0] == top

    # a hold freezes the block, and adapting again starts from factor 1
    adapt_block(lms, lambda n: -1, phases=(0.6,))
    lms.update(1, 0.6, adapt=False)
    assert lms.factors[0] == top
    lms.update(1, 0.6)
    assert lms.factors == [1, 1] and lms.cycles == 1


def test_lms_keeps_its_largest_bow():
    # a block held, 64 moves down at factor 1, then ten up at factor 2
    lms = logic.Lms(PROMPT)
    adapt_block(lms, alternate, phases=(0.6, 0.9))
    adapt_block(lms, alternate, phases=(0.6, 0.9))
    assert lms.bow == -64 and lms.factors[1] == 2
    for _ in range(10):
        lms.update(-1, 0.6)
    assert lms.bow == -44 and lms.bow_peak == 64


def test_lms_gear_counts_only_adapting_cycles_behind_the_latency():
    latency, block = K["SAMPLER_LATENCY"], K["LMS_GEAR_BLOCK"]
    lms = logic.Lms(K)
    for _ in range(latency):
        lms.update(1, 0.6, adapt=False)
    for _ in range(block - 1):
        lms.update(1, 0.6)
    assert lms.factors[0] == 1 and lms.cycles == block - 1
    lms.update(1, 0.6)
    assert lms.factors[0] == 2
    assert lms.gain == K["GAIN_RESET"] - block * K["LMS_GAIN_STEP"]


def test_gain_rescale_for_the_return():
    lms = logic.Lms(K, gain=30720)
    # CAL_OFFSET / 2^20 / 28.7 is 71 / 2^16
    assert lms.correction() == 33
    lms.rescale(True)
    assert lms.gain == 30753
    lms = logic.Lms(K, gain=47000)
    lms.rescale(False)
    assert lms.gain == 47000 - 50


def test_trim_does_not_step_in_a_far_block():
    block = K["TRIM_BLOCK"]
    for flagged in (0, block - 1, None):
        trim = logic.Trim(K)
        for index in range(block):
            trim.update(True, index == flagged)
        assert trim.code == K["TRIM_RESET"] + (1 if flagged is None else 0)
    # the flag does not carry into the next block
    for _ in range(block):
        trim.update(False)
    assert trim.code == K["TRIM_RESET"]


def test_lms_gear_converges_from_far():
    model = synthetic()
    ideal = 1 / (28.25 * FREF) / 1.2e-12 * (1 << K["GAIN_FRACTION"])
    for start in (0.6 * ideal, 1.4 * ideal):
        gains = {}
        for top in (1, K["LMS_GEAR_TOP"]):
            loop = Loop(model, 28.25, 10, RESET, k=dict(K, LMS_GEAR_TOP=top), vtune=0.6,
                        gain=int(start), trim_step=1e-12, reference_noise=0.3e-12)
            loop.run(2500, keep=())
            gains[top] = loop.lms.gain
        assert gains[K["LMS_GEAR_TOP"]] == pytest.approx(ideal, rel=0.005)
        assert abs(gains[1] / ideal - 1) > 0.1
