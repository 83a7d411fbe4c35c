import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block():
    text = (ROOT / "benches" / "column_read.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def figures(case, tmp_path):
    """Runs the bench's own measurements on a case's sources; returns the figures it printed."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / case).read_text() + control_block() + "\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M)
    return {name: float(value) for name, value in found}


def test_known_delays(tmp_path):
    result = figures("column_read_known.sp", tmp_path)
    assert result["t_rwl_so_ns"] == pytest.approx(0.30, abs=0.005)
    assert result["pre_n_lead_ps"] == pytest.approx(200, abs=5)


def test_falling_sense_output_gives_no_figure(tmp_path):
    assert "t_rwl_so_ns" not in figures("column_read_so_falls.sp", tmp_path)


def test_missing_sense_output_gives_no_figure(tmp_path):
    assert "t_rwl_so_ns" not in figures("column_read_no_so.sp", tmp_path)
