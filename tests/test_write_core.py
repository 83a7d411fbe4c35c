import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import write_core  # noqa: E402


def instance(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_committed_core_is_the_generator_output():
    assert (ROOT / "spice" / "rf_core.sp").read_text() == write_core.core()


def test_decoders_run_from_the_switched_supply_with_the_hold():
    text = write_core.core()
    for name, enable in (("XWDEC", "WWL_EN"), ("XRDEC", "RWL_EN")):
        tokens = instance(text, name)
        assert tokens[-5:] == [enable, "WL_HOLD", "VDDP", "VSS", "rf_rowdec"]


def test_switched_supply_is_fed_from_vdd_and_shared_with_the_control():
    text = write_core.core()
    assert instance(text, "XPSUP") == ["XPSUP", "VDDP", "PGOOD", "SLP_N", "VDD", "VSS", "rf_psupply"]
    assert instance(text, "XCTRL")[-6:] == ["PGOOD", "WL_HOLD", "VDDP", "VDD", "VSS", "rf_ctrl"]
    feeding = [line.split()[0] for line in text.splitlines() if re.search(r"\bVDDP\b", line)]
    assert sorted(feeding) == ["XCTRL", "XPSUP", "XRDEC", "XWDEC"]
