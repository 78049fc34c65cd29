# =============================================================================
# test_logic.py  synthesizer logic in Icarus and Yosys
# =============================================================================

import copy
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from assay import logic
from assay.logic import LogicError
from model import logic as model_logic

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests/cases"

sys.path.insert(0, str(ROOT / "tools"))
import kvco_shape  # noqa: E402


def bench(folder, top, modules, plusargs=(), package=RTL / "synth_pkg.sv"):
    """Run a unit testbench of rtl/tb over the package and MODULES; returns its verdict."""
    sources = [package] + [RTL / name for name in modules] + [RTL / "tb" / (top + ".sv")]
    output = logic.simulate(folder, top, sources, plusargs)
    return logic.verdict(output, top), output


# =============================================================================
# reset test
# =============================================================================

def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_undriven_bits(tmp_path):
    assert logic.reset_test(tmp_path, [CASES / "undriven_logic.sv"]) == 3


def test_reset_test_fails_on_missing_source(tmp_path):
    with pytest.raises(LogicError):
        logic.reset_test(tmp_path, logic.design()[:-1])


def test_unknown_outputs_parser():
    line = "synth_reset_tb: 2 unknown output bits of 49 in 865 samples\n"
    assert logic.unknown_outputs("noise\n" + line) == 2
    with pytest.raises(LogicError):
        logic.unknown_outputs("")
    with pytest.raises(LogicError):
        logic.unknown_outputs(line + line)
    with pytest.raises(LogicError):
        logic.unknown_outputs("synth_reset_tb: 2 unknown output bits of 49 in 0 samples\n")
    with pytest.raises(LogicError):
        logic.unknown_outputs("synth_reset_tb: x unknown output bits of 49 in 8 samples\n")


def test_bench_prints_figure():
    # one case of the closed-loop bench keeps the test short
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "range_low"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    figures = [line for line in run.stdout.strip().splitlines() if not line.startswith("#")]
    assert len(figures) == 3
    assert re.fullmatch(r"failures = \d+", figures[0])
    assert figures[1:] == ["cases = 1", "unknown_outputs = 0"]
    assert "range_low: N 28.0: locked within" in run.stdout


def test_bench_fails_without_iverilog(tmp_path):
    # a PATH holding python alone hides iverilog, so the bench must exit
    # non-zero and print no figure
    (tmp_path / "python3").symlink_to(sys.executable)
    run = subprocess.run([str(tmp_path / "python3"), str(ROOT / "benches/logic.py")], cwd=ROOT,
                         env={"PATH": str(tmp_path)}, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, timeout=300)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "iverilog not found" in run.stderr


def test_bench_fails_when_build_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "synth_reset_tb", [CASES / "undriven_logic.sv"])

    # the bench itself, with the top module left out of the build
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    monkeypatch.setattr(logic, "design", lambda: [RTL / name for name in logic.SOURCES[:-1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert script.main() != 0
    out = capsys.readouterr()
    assert out.out == "" and "iverilog failed" in out.err


# =============================================================================
# synthesis
# =============================================================================

def test_yosys_synthesises_the_logic(tmp_path):
    assert shutil.which("yosys"), "yosys not found"
    sources = " ".join(str(path) for path in logic.design())
    stat = tmp_path / "stat.txt"
    script = "read_slang %s; synth -top %s; check -assert; tee -o %s stat" % (sources, logic.TOP, stat)
    run = subprocess.run(["yosys", "-q", "-p", script], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-3000:]
    text = stat.read_text()
    # no latch, no memory left unmapped, and flip-flops for every state register
    assert "$_DLATCH" not in text and "$mem" not in text
    flops = sum(int(line.split()[0]) for line in text.splitlines()
                if line.split()[1:2] and line.split()[1].startswith("$_DFF"))
    assert flops > 300


# =============================================================================
# unit testbenches
# =============================================================================

def test_band_search(tmp_path):
    (checks, failures), output = bench(tmp_path, "band_search_tb",
                                       ["synchroniser.sv", "freq_count.sv", "band_search.sv"])
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 55 and checks > 100


def shaped_package(folder, table):
    """Copy of the package with its Kvco shape block replaced by TABLE."""
    path = Path(folder) / "synth_pkg.sv"
    shutil.copy(RTL / "synth_pkg.sv", path)
    kvco_shape.write_block(path, table, "test table")
    return path


@pytest.mark.parametrize("shape", ["package", "flat"])
def test_loop_gain_takes_the_pump_law(tmp_path, shape):
    # the known answers are checked with the flat shape only
    package = RTL / "synth_pkg.sv" if shape == "package" else shaped_package(tmp_path, [256] * 9)
    (checks, failures), output = bench(tmp_path, "loop_gain_tb", ["loop_gain.sv"], package=package)
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 152 and checks > 700


def sweep_cases():
    """(ratio, count_low, count_high) around each channel's target count,
    from beyond the low level to beyond the high level."""
    cases = []
    for ratio in (28.0, 28.2001, 28.37, 28.73, 29.1129, 29.4, 29.87):
        target = ratio * 64
        for kvco in (10, 17, 26, 33, 45):
            for offset in np.linspace(-3, kvco + 3, 9):
                low = int(round(target + offset))
                cases.append((ratio, low, low - kvco))
    return cases


# unequal, partly falling and with a step at the end, to reach every branch
# of the interpolation
STEEP = [60, 120, 200, 260, 300, 330, 320, 360, 900]


@pytest.mark.parametrize("shape", ["package", "steep"])
def test_loop_gain_matches_the_model(tmp_path, shape):
    package = RTL / "synth_pkg.sv" if shape == "package" else shaped_package(tmp_path, STEEP)
    k = model_logic.constants(package)
    cases = sweep_cases()
    lines = []
    for ratio, low, high in cases:
        nint, frac = model_logic.channel(ratio, k)
        lines.append("%d %d %d %d" % (nint, frac, low % 1024, high % 1024))
    (tmp_path / "cases.txt").write_text("\n".join(lines) + "\n")
    (checks, failures), output = bench(tmp_path, "loop_gain_sweep_tb", ["loop_gain.sv"],
                                       package=package)
    assert failures == 0 and checks == len(cases), output[-4000:]
    codes = [int(hit) for hit in re.findall(r"^case .* icp (\d+) kvco", output, re.MULTILINE)]
    assert len(codes) == len(cases)
    expected = [model_logic.icp_code(low, high, ratio, k)[0] for ratio, low, high in cases]
    misses = [(case, got, want) for case, got, want in zip(cases, codes, expected) if got != want]
    assert not misses, misses[:10]
    # The sweep must spread the codes. The package's table of the four-slice
    # core is nearly flat, so there the code moves with the Kvco count and
    # little with the place; the steep table moves it with the place too.
    assert len(set(expected)) > (20 if shape == "steep" else 10)


def test_loop_gain_sweep_refuses_a_garbled_case_list(tmp_path):
    (tmp_path / "cases.txt").write_text("28 0 1850 x\n")
    (checks, failures), output = bench(tmp_path, "loop_gain_sweep_tb", ["loop_gain.sv"])
    assert failures > 0, output


def test_lock_detector(tmp_path):
    (checks, failures), output = bench(tmp_path, "lock_detect_tb", ["lock_detect.sv"])
    assert failures == 0 and checks == 19, output[-4000:]


def test_lock_detector_fails_with_the_far_flag_open(tmp_path):
    (checks, failures), output = bench(tmp_path, "lock_detect_tb", ["lock_detect.sv"],
                                       ["+far=open"])
    assert failures > 0, output[-4000:]


def test_lock_detector_bench_fails_without_its_module(tmp_path):
    with pytest.raises(LogicError):
        bench(tmp_path, "lock_detect_tb", [])


def test_lms_converges(tmp_path):
    (checks, failures), output = bench(tmp_path, "dtc_lms_tb", ["dtc_lms.sv"])
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 14 and checks > 30


@pytest.mark.parametrize("latency", [2, 4])
def test_lms_fails_with_decisions_paired_wrongly(tmp_path, latency):
    (checks, failures), output = bench(tmp_path, "dtc_lms_tb", ["dtc_lms.sv"],
                                       ["+latency=%d" % latency])
    assert failures >= 5, output[-4000:]


def test_sequencer(tmp_path):
    modules = [name for name in logic.SOURCES if name != "synth_pkg.sv"]
    (checks, failures), output = bench(tmp_path, "synth_logic_tb", modules)
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 9 and checks > 100


@pytest.mark.parametrize("offset", [-32768, 16384])
def test_sequencer_sees_a_wrong_start_fraction(tmp_path, offset):
    # the start-up fraction expected on the other side, or half as far
    modules = [name for name in logic.SOURCES if name != "synth_pkg.sv"]
    (checks, failures), output = bench(tmp_path, "synth_logic_tb", modules,
                                       ["+cal_offset=%d" % offset])
    assert failures > 0, output[-4000:]
    assert "modulator fraction off the channel's" in output


# =============================================================================
# closed-loop bench around the model
# =============================================================================

def results(*cases):
    """cocotb's results file with CASES as (name, failed)."""
    rows = "".join('<testcase name="%s" classname="synth_loop_cases">%s</testcase>'
                   % (name, "<failure message='x'/>" if failed else "") for name, failed in cases)
    return "<testsuites><testsuite name='all'>%s</testsuite></testsuites>" % rows


def record(name, *verdicts):
    return json.dumps({"case": name, "checks": [["check %d" % n, v] for n, v in enumerate(verdicts)],
                       "notes": []}) + "\n"


def test_loop_verdict_counts_failed_checks():
    xml = results(("a", False), ("b", True))
    records = record("a", True, True) + record("b", False, True, False)
    assert logic.loop_verdict(xml, records, ["a", "b"]) == (2, 2)
    assert logic.loop_verdict(xml, records, ["b", "a"]) == (2, 2)


def test_loop_verdict_counts_a_crash_and_a_missing_case():
    # b failed with no record, c never ran, a passed with no record at all
    xml = results(("a", False), ("b", True))
    assert logic.loop_verdict(xml, record("a", True), ["a", "b", "c"]) == (2, 2)
    assert logic.loop_verdict(xml, "", ["a"]) == (1, 1)


def test_loop_verdict_refuses_garbled_input():
    with pytest.raises(LogicError):
        logic.loop_verdict("<testsuites><testsuite>", record("a", True), ["a"])
    with pytest.raises(LogicError):
        logic.loop_verdict(results(("a", False)), '{"case": "a", "checks": [["x"]]}\n', ["a"])
    with pytest.raises(LogicError):
        logic.loop_verdict(results(("a", False)), '{"case": "a", "checks": [["x", "yes"]]}\n', ["a"])
    with pytest.raises(LogicError):
        logic.loop_verdict(results(("z", False)), record("a", True), ["a"])


def test_loop_cases_are_listed():
    cases = logic.loop_cases()
    assert len(cases) >= 6 and len(set(cases)) == len(cases)
    assert {"sampler_offset", "gain_range", "channel_step", "frequency_kick",
            "adjacent_band", "far_kick", "half_step_quiet", "half_step_noisy", "near_gain_high",
            "near_gain_low", "near_gain_fast", "ordinary_gain_fast", "noise_in_lock"} <= set(cases)


def test_loop_bench_fails_on_missing_source_or_failed_build(tmp_path):
    with pytest.raises(LogicError, match="missing source"):
        logic.loop_bench(tmp_path / "a", ["range_low"], logic.design() + [tmp_path / "none.sv"])
    with pytest.raises(LogicError, match="no results"):
        logic.loop_bench(tmp_path / "b", ["range_low"], logic.design()[:-1])


def test_loop_bench_fails_on_time_out(tmp_path):
    with pytest.raises(LogicError, match="ran past"):
        logic.loop_bench(tmp_path, ["range_low"], timeout=3)


# plant of the closed-loop bench

sys.path.insert(0, str(RTL / "tb" / "cocotb"))
import plant  # noqa: E402
from model.package import read_package  # noqa: E402

K = read_package()


def test_plant_counts_a_quarter_of_the_oscillator_while_held():
    table = plant.read_table()
    blocks = plant.build(table)
    bench = plant.Plant(blocks, table, K)
    for _ in range(300):
        bench.advance(8, 14, 32, 1, 8, 0, 0, 0, 255)
    start = bench.count
    for _ in range(128):
        bench.advance(8, 14, 32, 1, 8, 0, 1, 0, 255)
    level = plant.preset_levels(table)[8]
    expected = blocks.tank.frequency(8, level) * 128 / 125e6 / 4
    assert abs((bench.count - start) % 1024 - expected) <= 1
    assert abs(bench.vtune - level) < 1e-3


def test_plant_preset_levels_are_linear_between_codes_0_and_15():
    table = copy.deepcopy(plant.read_table())
    levels = plant.preset_levels(table)
    assert len(levels) == 16
    assert levels[0] == pytest.approx(table["levels"]["low"])
    assert levels[15] == pytest.approx(table["levels"]["high"])
    # code 8 of 0.3996 to 0.75 V
    assert levels[8] == pytest.approx(0.3996 + 8 * (0.75 - 0.3996) / 15)
    assert np.all(np.diff(levels) > 0)
    table["levels"].update(low=0.75, high=0.3996)
    with pytest.raises(ValueError):
        plant.preset_levels(table)


def test_plant_flags_vtune_outside_the_window():
    table = copy.deepcopy(plant.read_table())
    table["window_comparator"].update(low=0.45, high=0.70)
    bench = plant.Plant(plant.build(table), table, K)
    for code, flags in ((0, (True, False)), (15, (False, True)), (8, (False, False))):
        for _ in range(400):
            bench.advance(8, 14, 32, 1, code, 0, 0, 0, 255)
        assert bench.flags == flags


def test_plant_pump_moves_vtune_only_when_enabled():
    table = plant.read_table()
    bench = plant.Plant(plant.build(table), table, K)
    for _ in range(400):
        bench.advance(8, 16, 32, 1, 15, 0, 0, 0, 255)
    held = bench.vtune
    for _ in range(100):
        bench.advance(8, 16, 32, 0, 15, 0, 0, 0, 255)
    assert abs(bench.vtune - held) < 2e-3
    # the oscillator runs above 28 x fref, so the pump pulls vtune up
    for _ in range(100):
        bench.advance(8, 16, 32, 0, 0, 1, 0, 0, 255)
    assert bench.vtune > held + 0.02


def released(seed, table=None, **noise):
    """A plant held at preset code 8, then released with pump_enable; the
    error of the first cycle after the release and the oscillator's frequency."""
    table = table or plant.read_table()
    bench = plant.Plant(plant.build(table), table, K, seed=seed, **noise)
    for _ in range(200 + 37 * seed):
        bench.advance(8, 16, 32, 1, 8, 0, 0, 0, 255)
    freq = bench.freq
    # the second reference edge that sees pump_enable releases the counters
    for _ in range(2):
        bench.advance(8, 16, 32, 0, 8, 1, 0, 0, 255)
        assert bench.error == 0.0 and not bench.far
    bench.advance(8, 16, 32, 0, 8, 1, 0, 0, 255)
    return bench, freq


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_plant_release_aligns_the_divider_with_ref_d(seed):
    # After the release the first divider edge comes one modulus of the
    # oscillator after the releasing reference edge, plus less than one
    # oscillator period, whatever the divider's phase before.
    bench, freq = released(seed)
    late = K["NINT_MIN"] / freq - 8e-9
    assert late - 2e-12 <= bench.error <= late + 1 / freq + 2e-12


def test_plant_far_flag_takes_its_side():
    # The first error after the release from preset code 8 is about 110 ps
    # early, past the table's arbiter on the early side but short of one
    # 200 ps off; an arbiter on the late side never flags it.
    bench, _ = released(1)
    assert -130e-12 < bench.error < -90e-12 and bench.far
    table = copy.deepcopy(plant.read_table())
    for offset, flag in ((-200e-12, False), (-60e-12, True), (1e-12, False), (150e-12, False)):
        table["sampler"]["far"] = offset
        assert released(1, table)[0].far is flag, offset
    table["sampler"]["far"] = 0.0
    with pytest.raises(ValueError):
        released(1, table)


def test_plant_wander_moves_the_error():
    # the same plant with and without the oscillator's random walk
    quiet, _ = released(2)
    moved, _ = released(2, wander=0.5e-12)
    errors = []
    for bench in (quiet, moved):
        trace = []
        for _ in range(200):
            bench.advance(8, 16, 32, 0, 8, 1, 0, 0, 255)
            trace.append(bench.error)
        errors.append(np.array(trace))
    step = np.std(np.diff(errors[1] - errors[0]))
    assert 0.25e-12 < step < 1e-12


def test_plant_blocks_follow_the_table():
    table = plant.read_table()
    nominal = plant.build(table)
    assert nominal.dtc.step == pytest.approx(table["dtc"]["step"], rel=0.02)
    assert plant.build(table, dtc_step=0.6e-12).dtc.step == pytest.approx(0.6e-12, rel=0.02)
    offset = plant.build(table, sampler_offset=100e-12).sampler
    assert offset.offset - offset.balance == pytest.approx(100e-12)
    # the pump follows the package's law, code by code, over all 64 codes
    assert list(nominal.pump.codes) == list(range(64))
    for code in range(64):
        assert nominal.pump.scale(code) == pytest.approx(
            model_logic.pump_current(code, K) / model_logic.pump_current(16, K))
    assert nominal.pump.currents[32] == pytest.approx(46.42e-6)
    # a higher band code and a higher vtune both lower the frequency
    assert nominal.tank.frequency(3, 0.5) > nominal.tank.frequency(4, 0.5)
    assert nominal.tank.frequency(3, 0.5) > nominal.tank.frequency(3, 0.6)


def test_plant_table_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        plant.read_table(tmp_path / "none.toml")
    table = copy.deepcopy(plant.read_table())
    table["tank"]["kvco"] = table["tank"]["kvco"][:-1]
    with pytest.raises(ValueError):
        plant.build(table)
