import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comparator.sp"
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.sp"


def control_block(deck):
    match = re.search(r"^\.control\n.*?^\.endc\n", deck, re.S | re.M)
    assert match, "benches/comparator.sp has no .control block"
    return match.group(0)


def run_bisection(tmp_path, offset_mv, standin_edit=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bisection cannot be tested"
    deck = STANDIN.read_text()
    if standin_edit:
        deck = standin_edit(deck)
    deck = deck.replace(".param offset=0", f".param offset={offset_mv}m")
    deck += control_block(BENCH.read_text()) + ".end\n"
    (tmp_path / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    log = proc.stdout + proc.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    return log, {name: float(value) for name, value in figures.items()}


# unequal offsets of both signs, each to be read within the bisection's 0.25 mV
@pytest.mark.parametrize("offset_mv", [7.3, -12.6, 0.9, 41.0])
def test_known_offset(tmp_path, offset_mv):
    log, fig = run_bisection(tmp_path, offset_mv)
    assert "offset_mv" in fig, log[-2000:]
    assert fig["trip_found"] == 1
    assert fig["threshold_mv"] == pytest.approx(64.0, abs=0.01)
    assert fig["offset_mv"] == pytest.approx(offset_mv, abs=0.26)


# a trip outside +-64 mV, or a comparator that never changes its answer, prints no offset and
# trip_found = 0
@pytest.mark.parametrize("offset_mv", [80.0, -75.0])
def test_trip_out_of_range(tmp_path, offset_mv):
    log, fig = run_bisection(tmp_path, offset_mv)
    assert "offset_mv" not in fig
    assert fig.get("trip_found") == 0
    assert "no trip within +-64 mV" in log


def test_stuck_output(tmp_path):
    log, fig = run_bisection(tmp_path, 0.0,
                             lambda deck: deck.replace("Bout out 0 v = v(held)", "Bout out 0 v = 0"))
    assert "offset_mv" not in fig
    assert fig.get("trip_found") == 0
    assert "no trip within +-64 mV" in log


# a comparator answering the wrong way round walks the bisection to one end
def test_inverted_output(tmp_path):
    log, fig = run_bisection(tmp_path, 5.0,
                             lambda deck: deck.replace("Bout out 0 v = v(held)",
                                                       "Bout out 0 v = vlo - v(held)"))
    assert "offset_mv" not in fig
    assert fig.get("trip_found") == 0
