# =============================================================================
# test_loop_bench.py  deck pieces of the loop bench
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

SAMPLER = (ROOT / "circuits" / "sampler.sp").read_text()


def names(front):
    return {line.split()[0] for line in front.splitlines()
            if line and line[0] in "XxCcRr"}


# sampler front
def test_front_keeps_buffers_and_banks():
    kept = names(loop.sampler_front(SAMPLER))
    buffers = {"XMri1n", "XMri1p", "XMri2n", "XMri2p", "XMdi1n", "XMdi1p", "XMdi2n", "XMdi2p"}
    banks = {"XM%s%s%d" % (side, kind, bit) for side in "dr" for kind in "sc" for bit in range(6)}
    extra = {"Cw_trim", "Cw_trimr", "Rearly", "Cload_refa", "Cload_diva"}
    assert kept == buffers | banks | extra


def test_front_drops_arbiter_and_capture():
    front = loop.sampler_front(SAMPLER)
    for node in ("gref", "gdiv", "fref", "fdiv", "clkd", "earlyn"):
        assert " %s " % node not in front
    assert "sg13g2_" not in front


def test_front_keeps_ports_and_holds_early():
    front = loop.sampler_front(SAMPLER).splitlines()
    assert front[2] == ".subckt sampler ref div early trim0 trim1 trim2 trim3 trim4 trim5 vdd vss"
    assert front[-1] == ".ends sampler"
    assert "Rearly early vss 1g" in front


def test_front_reads_continued_ports():
    folded = SAMPLER.replace("early trim0 trim1", "early trim0\n+ trim1")
    assert loop.sampler_front(folded) == loop.sampler_front(SAMPLER)


def test_front_without_sampler_fails():
    with pytest.raises(loop.LoopError):
        loop.sampler_front(SAMPLER.replace(".subckt sampler", ".subckt arbiter"))


def test_front_without_input_gate_fails():
    cut = "\n".join(line for line in SAMPLER.splitlines() if not line.startswith("XMdi1"))
    with pytest.raises(loop.LoopError):
        loop.sampler_front(cut)


def test_front_with_unread_line_fails():
    garbled = SAMPLER.replace("Cw_trim  divn  vss  2f", "Cw_trim divn")
    with pytest.raises(loop.LoopError):
        loop.sampler_front(garbled)
