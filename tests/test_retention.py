import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rfmeas import retention, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def swapped(text):
    """The case with the order of its rf_core instances reversed."""
    head, rest = text.split(".subckt rf_core", 1)
    body, tail = rest.split(".ends rf_core", 1)
    header, *lines = body.strip("\n").split("\n")
    return head + ".subckt rf_core" + "\n".join([header] + lines[::-1]) + "\n.ends rf_core" + tail


def run_case(text, tmp_path):
    """Runs the split case with 1.2 V on both supplies and returns the measured summary."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    split, meters = retention.split_supplies(text)
    ports = " ".join(["OUT", "VDDA", "VDD", "VSS"] + [meter[0] for meter in meters])
    lines = ["retention split case", split, "Vsupply VDD 0 1.2", "Vdda VDDA 0 1.2", "Vss VSS 0 0",
             f"XCORE {ports} rf_core", *retention.meter_lines(meters), ".control"]
    lines += ["tran 1n 1u", *retention.supply_lines(), *retention.reading_lines(meters, "case_", 1e-6, 0.5e-6)]
    lines += [".endc", ".end", ""]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    values = spice.parse_values(run.stdout)
    return retention.summary(values, meters, "case_"), meters


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_known_currents_by_block(tmp_path, order):
    text = (CASES / "retention_core.sp").read_text()
    found, _ = run_case(text if order == "given" else swapped(text), tmp_path)
    groups = found["groups"]
    assert groups["load_small_vdd"] == pytest.approx(2e-6, rel=1e-3)
    assert groups["load_large_vdd"] == pytest.approx(4e-6, rel=1e-3)
    assert groups["load_large_vdda"] == pytest.approx(4e-6, rel=1e-3)
    assert groups["r_vdda"] == pytest.approx(2e-6, rel=1e-3)
    assert found["vdda"] == pytest.approx(6e-6, rel=1e-3)
    assert found["total"] == pytest.approx(12e-6, rel=1e-3)
    assert found["instances"][("xsmall2", "vdd")] == pytest.approx(1e-6, rel=1e-3)
    assert set(groups) == {"load_small_vdd", "load_large_vdd", "load_large_vdda", "r_vdda"}


def test_figures_name_every_block_in_nanoamperes():
    run = {"total": 3e-9, "vdda": 1e-9, "before": 3e-9, "groups": {"rf_ctrl_vdd": 2e-9, "rf_column_vdda": 1e-9}, "instances": {}}
    awake = dict(run, total=5e-9, groups={"rf_ctrl_vdd": 4e-9, "rf_column_vdda": 1e-9})
    result = retention.figures({"asleep": run, "awake": awake})
    assert result["core_asleep_na"] == pytest.approx(3)
    assert result["core_awake_na"] == pytest.approx(5)
    assert result["array_asleep_na"] == pytest.approx(1)
    assert result["rf_ctrl_vdd_na"] == pytest.approx(2)
    assert result["awake_rf_ctrl_vdd_na"] == pytest.approx(4)
    assert result["asleep_over_awake_pct"] == pytest.approx(60)
    swapped = retention.figures({"asleep": awake, "awake": run})
    assert swapped["asleep_over_awake_pct"] == pytest.approx(500 / 3)


def test_figures_of_a_core_that_draws_nothing_awake_fail():
    run = {"total": 3e-9, "vdda": 1e-9, "before": 3e-9, "groups": {}, "instances": {}}
    with pytest.raises(Exception):
        retention.figures({"asleep": run, "awake": dict(run, total=0.0)})


def readings(meters, tag="case_", scale=1e-9):
    values = {f"{tag}{port}".lower(): scale * (index + 1) for index, (port, _, _, _) in enumerate(meters)}
    total = sum(values.values())
    return values | {f"{tag}vdd_total": total, f"{tag}vdda_total": 0.0, f"{tag}vdd_before": total}


def test_missing_reading_fails():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    values = readings(meters)
    del values[f"case_{meters[1][0]}".lower()]
    with pytest.raises(spice.SimulationError):
        retention.summary(values, meters, "case_")


def test_garbled_reading_fails():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    values = readings(meters)
    values["case_vdd_total"] = math.nan
    with pytest.raises(spice.SimulationError):
        retention.summary(values, meters, "case_")


def test_blocks_that_miss_the_supply_fail():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    values = readings(meters)
    values["case_vdd_total"] *= 2
    with pytest.raises(spice.SimulationError):
        retention.summary(values, meters, "case_")


def test_garbled_log_gives_no_reading():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    garbled = "\n".join(f"case_{port.lower()} = 1.0e-9x" for port, _, _, _ in meters)
    with pytest.raises(spice.SimulationError):
        retention.summary(spice.parse_values(garbled), meters, "case_")


def test_core_without_supply_port_fails():
    text = (CASES / "retention_core.sp").read_text().replace("OUT VDDA VDD VSS", "OUT VDD VSS")
    with pytest.raises(ValueError, match="VDDA"):
        retention.split_supplies(text)


def test_unknown_element_on_a_supply_fails():
    text = (CASES / "retention_core.sp").read_text().replace("CNODE OUT VSS 1f", "BSOURCE VDD VSS I=1n")
    with pytest.raises(ValueError, match="BSOURCE"):
        retention.split_supplies(text)


def test_missing_core_fails():
    with pytest.raises(ValueError, match="definitions"):
        retention.split_supplies("* nothing here\n.subckt other A B\nR1 A B 1k\n.ends\n")


def test_project_core_splits_every_block():
    _, meters = retention.split_supplies(retention.core_text())
    blocks = {(block, supply) for _, _, block, supply in meters}
    assert ("rf_ctrl", "VDD") in blocks and ("rf_column", "VDDA") in blocks and ("rf_replica", "VDDA") in blocks
    assert sum(1 for _, instance, _, _ in meters if re.fullmatch(r"XCOL\d+", instance)) == 32


def state_values(meters, name="asleep", held=256.0, stop=4e-7, rail=0.6431, scale=1e-9):
    return readings(meters, f"{name}_", scale) | {f"{name}_held": held, f"{name}_stop_time": stop, f"{name}_rail": rail}


def test_states_give_their_currents_and_ratio():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    asleep = retention.state_currents(state_values(meters), meters, "asleep", 4e-7, 0.6431)
    awake = retention.state_currents(state_values(meters, "awake", rail=0.0, scale=3e-9), meters, "awake", 4e-7)
    count = len(meters)
    assert asleep["total"] == pytest.approx(1e-9 * count * (count + 1) / 2)
    assert awake["total"] == pytest.approx(3 * asleep["total"])
    assert asleep["rail"] == pytest.approx(0.6431)
    assert retention.figures({"asleep": asleep, "awake": awake})["asleep_over_awake_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("change", [{"held": 255.0}, {"stop": 3e-7}, {"rail": 0.6490}, {"rail": 0.6372}])
def test_run_that_lost_bits_stopped_or_moved_the_rail_fails(change):
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    with pytest.raises(spice.SimulationError):
        retention.state_currents(state_values(meters, **change), meters, "asleep", 4e-7, 0.6431)


def test_run_read_under_another_name_fails():
    _, meters = retention.split_supplies((CASES / "retention_core.sp").read_text())
    with pytest.raises(spice.SimulationError):
        retention.state_currents(state_values(meters, "asleep"), meters, "awake", 4e-7)


def test_switched_decoders_are_read_through_the_header():
    _, meters = retention.split_supplies(retention.core_text())
    blocks = {(block, supply) for _, _, block, supply in meters}
    assert ("rf_psupply", "VDD") in blocks
    assert not any(block == "rf_rowdec" for block, _ in blocks)
