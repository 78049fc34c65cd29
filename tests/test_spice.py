# =============================================================================
# test_spice.py  ngspice runner and result readers
# =============================================================================

import numpy as np
import pytest

from assay import spice


def test_wrdata_reads_scale_and_vectors(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("0 1.5 0 -2\n1e-9 2.5 1e-9 -4\n")
    time, first, second = spice.wrdata(path, 2)
    assert np.allclose(time, [0, 1e-9])
    assert np.allclose(first, [1.5, 2.5])
    assert np.allclose(second, [-2, -4])


def test_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text("0 1 0 2\n")
    with pytest.raises(spice.SimError):
        spice.wrdata(path, 1)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.wrdata(tmp_path / "none.dat", 1)


def test_measured_picks_named_value():
    log = "tpd_rise             =  1.250000e-10 targ= 3e-9\ntpd = 7\n"
    assert spice.measured(log, "tpd_rise") == pytest.approx(1.25e-10)
    assert spice.measured(log, "tpd") == 7


def test_measured_missing_fails():
    with pytest.raises(spice.SimError):
        spice.measured("tpd_rise failed\n", "tpd_rise")


def test_figure_refuses_nan(capsys):
    spice.figure("settle_us", 2.5)
    assert capsys.readouterr().out == "settle_us = 2.5\n"
    with pytest.raises(spice.SimError):
        spice.figure("settle_us", float("nan"))


def test_run_reports_errors(tmp_path):
    deck = "bad deck\nR1 a 0 1k\nXU1 a 0 nosuchcell\n.op\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path)


def test_run_divider(tmp_path):
    deck = ("divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "print v(b)\n.endc\n.end\n")
    used = []
    log = spice.run(deck, tmp_path, cpu=used)
    assert spice.measured(log, "v(b)") == pytest.approx(0.9)
    assert len(used) == 1 and 0 <= used[0] < 10


def test_run_times_out(tmp_path):
    deck = ("endless\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
            "tran 0.1p 1m\n.endc\n.end\n")
    with pytest.raises(spice.SimError, match="time-out after 1 s"):
        spice.run(deck, tmp_path, timeout=1)


STEERED = ("steered\nV1 a 0 PWL(0 0 1n 0 1.1n 1 3n 1 3.1n 0)\nR1 a b 1k\nC1 b 0 10f\n"
           ".tran 1p 10n 0 10p\n.end\n")


def rises(path):
    time, a = spice.wrdata(path, 1)
    above = a > 0.5
    return time[1:][~above[:-1] & above[1:]]


def test_session_moves_a_later_edge(tmp_path):
    used = []
    session = spice.Session(STEERED, tmp_path, "steer", cpu=used)
    session.command("stop when time = 4n", "run")
    session.command("delete all", "alter @v1[pwl] = [ 0 0 6.5n 0 6.6n 1 ]",
                    "stop when time = 8n", "resume")
    session.command("wrdata a.dat v(a)")
    session.close()
    assert np.allclose(rises(tmp_path / "a.dat") / 1e-9, [1.05, 6.55], atol=0.01)
    assert len(used) == 1 and 0 <= used[0] < 10


def test_session_reports_errors(tmp_path):
    session = spice.Session(STEERED, tmp_path, "steer")
    with pytest.raises(spice.SimError):
        session.command("alter @nosuchsource[pwl] = [ 0 0 ]")
