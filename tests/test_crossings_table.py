# =============================================================================
# test_crossings_table.py  crossing runs' table
# =============================================================================

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "crossings_table.py"


def table(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def test_figures_of_each_log(tmp_path):
    (tmp_path / "cp.fast.log").write_text(
        "cp fast temp=105.0 vdd=1.14: mismatch_pct=1.85, iup_ua=49.9\n"
        "row cp_mismatch, missed on the schematic: 7.1 % (at most 5) at fast temp=105.0\n"
        "Not a sign-off.\n")
    (tmp_path / "dtc.slow.log").write_text("dtc slow temp=-40.0: step_max_ps=2.41\n")
    run = table(tmp_path)
    assert run.returncode == 0
    assert "mismatch_pct 1.85, iup_ua 49.9" in run.stdout
    assert "step_max_ps 2.41" in run.stdout
    assert "cp_mismatch, missed on the schematic: 7.1 % (at most 5)" in run.stdout
    assert run.stdout.index("cp") < run.stdout.index("dtc")


def test_garbled_log_gives_no_figures(tmp_path):
    (tmp_path / "vco.slow.log").write_text("Traceback (most recent call last):\nvco slow: crashed\n")
    (tmp_path / "failed.txt").write_text("vco at slow: signoff sim failed\n")
    run = table(tmp_path)
    assert "no figures printed" in run.stdout
    assert "none printed" in run.stdout
    assert "vco at slow: signoff sim failed" in run.stdout


def test_empty_folder_fails(tmp_path):
    assert table(tmp_path).returncode != 0
    assert table(tmp_path / "missing").returncode != 0
