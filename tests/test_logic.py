# =============================================================================
# test_logic.py  synthesizer logic in Icarus and Yosys
# =============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from assay import logic
from assay.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests/cases"


def bench(folder, top, modules, plusargs=()):
    """Run a unit testbench of rtl/tb over the package and MODULES; returns its verdict."""
    sources = [RTL / "synth_pkg.sv"] + [RTL / name for name in modules] + [RTL / "tb" / (top + ".sv")]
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
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines() == ["unknown_outputs = 0"]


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


def test_lock_detector(tmp_path):
    (checks, failures), output = bench(tmp_path, "lock_detect_tb", ["lock_detect.sv"])
    assert failures == 0 and checks > 70, output[-4000:]


def test_lms_converges(tmp_path):
    (checks, failures), output = bench(tmp_path, "dtc_lms_tb", ["dtc_lms.sv"])
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 9 and checks > 25


@pytest.mark.parametrize("latency", [2, 4])
def test_lms_fails_with_decisions_paired_wrongly(tmp_path, latency):
    (checks, failures), output = bench(tmp_path, "dtc_lms_tb", ["dtc_lms.sv"],
                                       ["+latency=%d" % latency])
    assert failures >= 5, output[-4000:]


def test_sequencer(tmp_path):
    modules = [name for name in logic.SOURCES if name != "synth_pkg.sv"]
    (checks, failures), output = bench(tmp_path, "synth_logic_tb", modules)
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 6 and checks > 70
