# =============================================================================
# test_loop_bench.py  loop bench's run bookkeeping
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


# rusage report
def test_effort_reads_the_last_report():
    figures = loop.effort((CASES / "rusage_steered.log").read_text())
    assert figures["points"] == 250000
    assert figures["rejected"] == 50000
    assert figures["iterations"] == 1000100
    assert figures["load_s"] == pytest.approx(2.25)
    assert figures["analysis_s"] == pytest.approx(2.5)


def test_effort_keeps_iterations_apart_from_the_last_point():
    text = (CASES / "rusage_steered.log").read_text()
    text = text.replace("Transient iterations = 1000100\n", "")
    assert loop.effort(text)["iterations"] == 300100


def test_effort_fails_on_a_missing_or_garbled_report():
    text = (CASES / "rusage_steered.log").read_text()
    with pytest.raises(loop.LoopError):
        loop.effort(text.replace("Rejected timepoints", "Rejected points"))
    with pytest.raises(loop.LoopError):
        loop.effort(text.replace("Transient load time = 2.25", "Transient load time = n/a")
                    .replace("Transient load time = 0.09", "Transient load time = n/a"))
    with pytest.raises(loop.LoopError):
        loop.effort("")


# CPU of a running child
def test_child_cpu_counts_a_busy_child():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                             "while time.process_time() < end: pass\ninput()"],
                            stdin=subprocess.PIPE)
    try:
        idle = loop.child_cpu(busy.pid)
        while loop.child_cpu(busy.pid) < 0.6:
            assert busy.poll() is None
        assert idle < 0.6
        assert loop.child_cpu(busy.pid) < 1.5
    finally:
        busy.communicate(b"\n", timeout=10)


def test_child_cpu_fails_for_no_process():
    with pytest.raises(OSError):
        loop.child_cpu(2 ** 22 + os.getpid() % 1000 + 7)


# truncation limit of the whole deck
def test_truncation_of_one_is_required():
    loop.check_truncation("Reducing trtol to 1 for xspice 'A' devices\n", "cycles")
    with pytest.raises(loop.LoopError):
        loop.check_truncation("Override trtol to 7 for xspice 'A' devices\n", "cycles")
    with pytest.raises(loop.LoopError):
        loop.check_truncation("", "cycles")


def test_truncation_report_of_a_bridged_deck(tmp_path):
    deck = "\n".join(["bridged", "V1 a 0 pulse(0 1 1n 100p 100p 2n 4n)",
                      "abridge [a] [d] bridge",
                      ".model bridge adc_bridge in_low=0.5 in_high=0.5",
                      "R1 a 0 1k", ".tran 1p 5n", ".control", "run", ".endc", ".end", ""])
    loop.check_truncation(loop.spice.run(deck, tmp_path), "bridged")
