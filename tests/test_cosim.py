# =============================================================================
# test_cosim.py  modulator co-simulation in ngspice
# =============================================================================

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from assay import cosim, spice
from assay.cosim import CosimError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

HEADER = [
    ".lib %s mos_tt" % (MODELS / "cornerMOSlv.lib"),
    ".include %s" % CELLS,
    ".temp 27",
    ".param vdd=1.2",
]


def log_of(lines):
    header = ["# registers nint 28 frac 524288 gain 30720 offset 375 band 8 icp 16 trim 32 preset 0",
              "# edge time_ns stepped s code residue early"]
    return "\n".join(header + lines) + "\n"


# =============================================================================
# reference
# =============================================================================

def test_reference_half_alternates():
    regs = dict(nint=28, frac=1 << 19, gain=240 << 7, offset=375)
    out = cosim.expected(regs, [0, 0, 1, 1, 1, 1])
    assert list(out["s"]) == [0, 0, 0, 1, 0, 1]
    assert list(out["code"]) == [0, 0, 375, 255, 375, 255]


def test_reference_code_falls_with_residue():
    # a residue of 3/4 delays the reference by 180 codes less than a zero one
    assert cosim.code_of(3 << 18, 240 << 7, 375) == 195
    assert cosim.code_of(0, 240 << 7, 375) == 375
    assert cosim.code_of(3 << 18, 120 << 7, 375) == 285


def test_reference_clamps_at_zero():
    assert cosim.code_of(3 << 18, 240 << 7, 100) == 0


def test_reference_top_ratio_and_average():
    regs = cosim.ratio_registers(29.4, 240)
    out = cosim.expected(regs, np.ones(5000, dtype=int))
    assert set(out["s"]) <= {1, 2}
    assert abs(28 + out["s"].mean() - 29.4) < 1e-3


def test_reference_phase_follows_divider():
    regs = cosim.ratio_registers(28.37, 236.5)
    out = cosim.expected(regs, np.ones(3000, dtype=int))
    frac = regs["frac"] / 2 ** 20
    gain = regs["gain"] / 128
    carries = np.cumsum(out["s"])
    k = np.arange(1, 3000)
    # code on edge k + 1 belongs to the divider edge of step k; the shaped
    # rounding error of two neighbouring steps spans up to two codes
    phase = gain * (carries[:-1] - k * frac) - (out["code"][1:] - regs["offset"])
    assert np.ptp(phase) < 2.2
    # and its running sum stays within half a code of the delay that the
    # 12-bit residue asks for
    exact = gain * (out["residue"][:-1] >> 8) / 4096
    error = np.cumsum((regs["offset"] - out["code"][1:]) - exact)
    assert np.all(np.abs(error) <= 0.5)


def test_reference_shapes_rounding_error():
    # N 28.01 beats at 1.25 MHz; plain rounding leaves its error in the band
    # and error feedback must push it at least 10 dB down below 2 MHz
    regs = cosim.ratio_registers(28.01, 236.5)
    steps = 8192
    out = cosim.expected(regs, np.ones(steps, dtype=int))
    residue = out["residue"][:-1]
    exact = regs["gain"] * (residue >> 8) / 2 ** 19
    shaped = (regs["offset"] - out["code"][1:]) - exact
    plain = (regs["offset"] - cosim.code_of(residue, regs["gain"], regs["offset"])) - exact
    band = slice(1, int(steps * 2 / 125))
    power = lambda error: np.sum(np.abs(np.fft.rfft(error - error.mean())[band]) ** 2)
    assert power(shaped) < power(plain) / 10


def test_reference_restarts_after_reset():
    regs = dict(nint=28, frac=3 << 18)
    out = cosim.expected(regs, [1, 1, 0, 0, 1])
    assert list(out["residue"]) == [3 << 18, 1 << 19, 0, 0, 3 << 18]
    assert list(out["s"]) == [0, 1, 0, 0, 0]


# =============================================================================
# registers and deck lines
# =============================================================================

def test_registers_reject_bad_values():
    with pytest.raises(CosimError):
        cosim.registers(band=16)
    with pytest.raises(CosimError):
        cosim.registers(nint=30)
    with pytest.raises(CosimError):
        cosim.registers(gain=1.5)
    with pytest.raises(CosimError):
        cosim.registers(trim="3")
    with pytest.raises(CosimError):
        cosim.registers(bandwidth=3)
    assert cosim.registers(preset=True)["preset"] == 1


def test_ratio_registers():
    regs = cosim.ratio_registers(28.5, 240)
    assert (regs["nint"], regs["frac"], regs["gain"]) == (28, 1 << 19, 30720)
    assert cosim.ratio_registers(28.9999999, 240)["nint"] == 29


def test_netlist_sets_every_delay_and_buffer():
    lines = cosim.netlist("/tmp/dsm_cosim.vvp", dict(band=5), early="early", nodes={"code3": "dtc_c3"})
    text = "\n".join(lines)
    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert "d_cosim" in text and "delay=1e-12" in text
    assert "t_rise=5e-11 t_fall=5e-11" in text
    assert '"+band=5"' in text and '"+warmup=0"' in text
    buffers = [line for line in lines if line.endswith("sg13g2_buf_2")]
    assert len(buffers) == len(cosim.OUTPUTS) + 2 == 29
    assert "xlogic_code3 dtc_c3 logic_a_code3 vdd 0 sg13g2_buf_2" in buffers
    assert "xlogic_pin_early logic_p_early early vdd 0 sg13g2_buf_2" in buffers
    assert "+ [clk_ref vdd early]" in lines


def test_netlist_ties_unused_inputs():
    lines = cosim.netlist("/tmp/dsm_cosim.vvp", vss="vss")
    assert "+ [clk_ref vdd vss]" in lines


def test_netlist_rejects_unknown_node_path_and_warmup():
    with pytest.raises(CosimError):
        cosim.netlist("/tmp/dsm_cosim.vvp", nodes={"code9": "x"})
    with pytest.raises(CosimError):
        cosim.netlist("/tmp/dsm_cosim.vvp", warmup=21)
    with pytest.raises(CosimError):
        cosim.netlist("/tmp/a=b/dsm_cosim.vvp")
    with pytest.raises(CosimError):
        cosim.netlist("/tmp/Run/dsm_cosim.vvp")


# =============================================================================
# log reader
# =============================================================================

def test_read_log(tmp_path):
    (tmp_path / cosim.LOG).write_text(log_of(["1 5.0 0 0 0 0 0", "2 13.0 1 0 375 524288 1"]))
    log = cosim.read_log(tmp_path)
    assert list(log["code"]) == [0, 375]
    assert log["time"][1] == pytest.approx(13e-9)
    assert log["registers"]["offset"] == 375
    assert cosim.mismatches(log) == []


def test_read_log_flags_wrong_code(tmp_path):
    (tmp_path / cosim.LOG).write_text(log_of(["1 5.0 1 0 255 524288 0", "2 13.0 1 1 255 0 0"]))
    assert cosim.mismatches(cosim.read_log(tmp_path)) == [1]


def test_read_log_missing_fails(tmp_path):
    with pytest.raises(CosimError):
        cosim.read_log(tmp_path)


def test_read_log_unknown_value_fails(tmp_path):
    (tmp_path / cosim.LOG).write_text(log_of(["1 5.0 1 x 375 524288 0"]))
    with pytest.raises(CosimError):
        cosim.read_log(tmp_path)


def test_read_log_short_line_fails(tmp_path):
    (tmp_path / cosim.LOG).write_text(log_of(["1 5.0 1 0 375"]))
    with pytest.raises(CosimError):
        cosim.read_log(tmp_path)


def test_read_log_without_registers_fails(tmp_path):
    (tmp_path / cosim.LOG).write_text("1 5.0 1 0 375 524288 0\n")
    with pytest.raises(CosimError):
        cosim.read_log(tmp_path)


def test_mismatches_checks_registers(tmp_path):
    (tmp_path / cosim.LOG).write_text(log_of(["1 5.0 0 0 0 0 0"]))
    with pytest.raises(CosimError):
        cosim.mismatches(cosim.read_log(tmp_path), dict(frac=1))


# =============================================================================
# ngspice runs
# =============================================================================

def deck(tmp_path, regs, warmup):
    vvp = cosim.build(tmp_path).name
    lines = ["* modulator co-simulation test"] + HEADER + [
        "vdd vdd 0 {vdd}",
        "vref ref 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)",
        "rref ref ref_in 50",
        "xclock clk_ref ref_in vdd 0 sg13g2_inv_1",
        "vearly early 0 pulse(0 {vdd} 30n 100p 100p 16n 32n)",
    ]
    lines += cosim.netlist(vvp, regs, early="early", warmup=warmup)
    lines += ["c%s %s 0 5f" % (port, port) for port in cosim.OUTPUTS]
    probes = " ".join("v(%s)" % port for port in cosim.OUTPUTS)
    lines += [".control", "tran 20p 110n", "wrdata outputs.dat %s" % probes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(not shutil.which("ngspice") or not KIT.exists(), reason="ngspice or kit missing")
def test_cosim_matches_reference_and_pins(tmp_path):
    regs = cosim.ratio_registers(28.37, 236.5)
    regs.update(band=5, icp=19, trim=6, preset=1)
    spice.run(deck(tmp_path, regs, warmup=2), tmp_path, "cosim")
    log = cosim.read_log(tmp_path)

    # four burst edges in the first 50 ps, then clk_ref
    assert list(log["stepped"][:4]) == [0, 0, 1, 1] and log["stepped"][4:].all()
    assert np.all(log["time"][:4] < 50e-12)
    # the input bridge samples at time points, so an edge can be a few ps late
    assert np.all(np.diff(log["time"][4:]) == pytest.approx(8e-9, abs=10e-12))
    assert log["time"][4] == pytest.approx(1.05e-9, abs=0.1e-9)
    assert cosim.mismatches(log, regs) == []
    assert list(log["early"][7:11]) == [0, 1, 1, 0]

    # the code one edge after each S follows the divider edge that S sets
    s, code = log["s"][2:], log["code"][2:]
    k = np.arange(1, len(s))
    drift = regs["gain"] / 128 * (np.cumsum(s)[:-1] - k * regs["frac"] / 2 ** 20)
    assert np.ptp(drift - (code[1:] - regs["offset"])) < 2.2
    exact = regs["gain"] * (log["residue"][2:-1] >> 8) / 2 ** 19
    assert np.all(np.abs(np.cumsum((regs["offset"] - code[1:]) - exact)) <= 0.5)

    # read every buffered output 4 ns after the edge that wrote it
    columns = spice.wrdata(tmp_path / "outputs.dat", len(cosim.OUTPUTS))
    time, waves = columns[0], columns[1:]
    held = np.flatnonzero(np.diff(log["time"]) > 5e-9)
    assert len(held) >= 10
    for k in held:
        when = log["time"][k]
        level = {port: np.interp(when + 4e-9, time, wave) > 0.6
                 for port, wave in zip(cosim.OUTPUTS, waves)}
        value = lambda stem, bits: sum(level["%s%d" % (stem, b)] << b for b in range(bits))
        assert value("s", 2) == log["s"][k]
        assert value("code", 9) == log["code"][k]
        assert (value("band", 4), value("icp", 5), value("trim", 6), level["preset"]) == (5, 19, 6, 1)


@pytest.mark.skipif(not shutil.which("ngspice") or not KIT.exists(), reason="ngspice or kit missing")
def test_check_deck_runs(tmp_path):
    cosim.build(tmp_path)
    text = (ROOT / "benches/cosim_check.sp").read_text().splitlines()
    spice.run("\n".join(text[:1] + HEADER + text[1:]) + "\n", tmp_path, "cosim_check")
    log = cosim.read_log(tmp_path)
    assert log["stepped"].sum() >= 8
    assert cosim.mismatches(log) == []


def test_check_deck_holds_netlist_lines():
    text = (ROOT / "benches/cosim_check.sp").read_text().splitlines()
    lines = cosim.netlist("dsm_cosim.vvp")
    start = text.index(lines[0])
    assert text[start:start + len(lines)] == lines
