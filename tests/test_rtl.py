# =============================================================================
# test_rtl.py  Icarus testbenches of the modulator logic
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from assay import cosim

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = [RTL / name for name in cosim.SOURCES]

CUSTOM = dict(nint=29, frac=419430, gain=28000, offset=400, band=5, icp=21, trim=3, preset=1)

pytestmark = pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog missing")


def simulate(folder, top, sources, plusargs=()):
    """Compile and run one testbench, returning its output."""
    vvp = Path(folder) / (top + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp)]
                              + [str(path) for path in sources],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert compiled.returncode == 0, compiled.stdout
    assert "warning" not in compiled.stdout.lower(), compiled.stdout
    run = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    assert run.returncode == 0, run.stdout
    return run.stdout


def verdict(output, name):
    """Checks and failures from a testbench's closing line; a missing line fails."""
    hit = re.search(r"^%s: (\d+) checks, (\d+) failures$" % name, output, re.MULTILINE)
    assert hit, "no closing line from %s:\n%s" % (name, output[-2000:])
    return int(hit.group(1)), int(hit.group(2))


def test_modulator_bench(tmp_path):
    output = simulate(tmp_path, "dsm_tb", [RTL / "dsm.sv", RTL / "tb/dsm_tb.sv"])
    checks, failures = verdict(output, "dsm_tb")
    assert checks > 100000
    assert failures == 0, output[-4000:]
    assert output.count("case ") == 9


def test_cosim_top_defaults(tmp_path):
    output = simulate(tmp_path, "dsm_cosim_tb", DESIGN + [RTL / "tb/dsm_cosim_tb.sv"])
    checks, failures = verdict(output, "dsm_cosim_tb")
    assert checks > 60 and failures == 0, output

    log = cosim.read_log(tmp_path)
    assert log["registers"] == cosim.registers()
    assert cosim.mismatches(log) == []
    assert log["stepped"][:2].sum() == 0 and log["stepped"][2:10].all()


def test_cosim_top_plusargs(tmp_path):
    plusargs = ["+registers=custom"] + ["+%s=%d" % item for item in CUSTOM.items()]
    output = simulate(tmp_path, "dsm_cosim_tb", DESIGN + [RTL / "tb/dsm_cosim_tb.sv"], plusargs)
    checks, failures = verdict(output, "dsm_cosim_tb")
    assert checks > 60 and failures == 0, output

    log = cosim.read_log(tmp_path)
    assert cosim.mismatches(log, CUSTOM) == []
    # the pin reset in the bench shows up as edges that did not step
    assert 0 < (log["stepped"][10:] == 0).sum() < 5


def test_cosim_top_catches_wrong_registers(tmp_path):
    # the bench expects the custom set, so the defaults must fail it
    output = simulate(tmp_path, "dsm_cosim_tb", DESIGN + [RTL / "tb/dsm_cosim_tb.sv"],
                      ["+registers=custom"])
    assert verdict(output, "dsm_cosim_tb")[1] > 0


def test_register_out_of_range_stops(tmp_path):
    vvp = cosim.build(tmp_path)
    run = subprocess.run(["vvp", "-n", str(vvp), "+band=16"], cwd=tmp_path,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    assert run.returncode != 0
    assert "does not fit" in run.stdout


def test_cosim_top_warmup(tmp_path):
    output = simulate(tmp_path, "dsm_cosim_tb", DESIGN + [RTL / "tb/dsm_cosim_tb.sv"], ["+warmup=3"])
    checks, failures = verdict(output, "dsm_cosim_tb")
    assert checks > 60 and failures == 0, output

    log = cosim.read_log(tmp_path)
    assert list(log["stepped"][:5]) == [0, 0, 1, 1, 1]
    assert log["time"][4] < 50e-12 and log["time"][5] == pytest.approx(8e-9)
    assert cosim.mismatches(log) == []


def plain_codes(regs, residues):
    """Codes by plain rounding of gain x residue, as the modulator first made them."""
    top = np.asarray(residues, dtype=np.int64) >> 8
    return np.maximum(regs["offset"] - ((regs["gain"] * top + (1 << 18)) >> 19), 0)


def test_loop_settings_keep_their_codes(tmp_path):
    # The loop bench's channel (N 28.5, gain 240 codes, offset 375) has exact
    # delays, so error feedback must leave its code sequence bit-identical.
    regs = cosim.registers()
    assert (regs["nint"], regs["frac"], regs["gain"], regs["offset"]) == (28, 0x80000, 30720, 375)
    out = cosim.expected(regs, np.ones(4096, dtype=int))
    before = np.concatenate([[0], out["residue"][:-1]])
    assert np.array_equal(out["code"], plain_codes(regs, before))
    assert set(out["code"]) == {375, 255}

    simulate(tmp_path, "dsm_cosim_tb", DESIGN + [RTL / "tb/dsm_cosim_tb.sv"])
    log = cosim.read_log(tmp_path)
    running = np.flatnonzero(log["stepped"])
    # a step after an edge that did not step starts from a cleared residue
    previous = np.concatenate([[0], log["residue"][:-1] * log["stepped"][:-1]])
    before = previous[running]
    assert len(running) > 40 and (log["stepped"][running - 1] == 0).sum() >= 2
    assert np.array_equal(log["code"][running], plain_codes(regs, before))


def test_other_channel_codes_differ_from_plain_rounding():
    # a channel with inexact delays must show the error feedback at work
    regs = cosim.ratio_registers(28.37, 236.5)
    out = cosim.expected(regs, np.ones(512, dtype=int))
    before = np.concatenate([[0], out["residue"][:-1]])
    assert np.sum(out["code"] != plain_codes(regs, before)) > 50


# =============================================================================
# step gear of the DTC LMS
# =============================================================================

GEAR = [RTL / "synth_pkg.sv", RTL / "dtc_lms.sv", RTL / "tb/dtc_lms_gear_tb.sv"]


def test_lms_gear_known_answers(tmp_path):
    output = simulate(tmp_path, "dtc_lms_gear_tb", GEAR)
    checks, failures = verdict(output, "dtc_lms_gear_tb")
    assert failures == 0, output[-4000:]
    assert checks == 49 and output.count("case ") == 18
    # doubling to the top with the bow held, then the threshold either way
    assert "case agree-6          net +64 gain 42752 bow    0, factors next 16 held" in output
    assert "case net+22           net +22 gain 43024 bow  -24, factors next 1 1" in output
    # the bow gearing on its own into BOW_MIN
    assert "case bow-5            gain 30728 bow -512, bow factor next 16" in output


@pytest.mark.parametrize("plusarg", ["+top=8", "+agree=26", "+agree=22", "+slewing_bow"])
def test_lms_gear_bench_sees_a_wrong_rule(tmp_path, plusarg):
    output = simulate(tmp_path, "dtc_lms_gear_tb", GEAR, [plusarg])
    assert verdict(output, "dtc_lms_gear_tb")[1] > 0, output[-4000:]


def test_lms_gear_bench_fails_without_its_module(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "dtc_lms_gear_tb", [GEAR[0], GEAR[2]])
