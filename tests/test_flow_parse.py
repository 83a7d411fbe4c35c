import json
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slacks_of_each_corner():
    assert flow.worst_slacks(text("flow_timing_slow.txt")) == {"setup": 4.1848, "hold": 0.1639}
    assert flow.worst_slacks(text("flow_timing_fast.txt")) == {"setup": 5.1346, "hold": 0.0750}


def test_negative_slack_keeps_its_sign():
    report = text("flow_timing_fast.txt").replace("min 0.0750", "min -0.0750")
    assert flow.worst_slacks(report)["hold"] == -0.075


def test_worst_is_the_least_in_either_order():
    assert flow.worst([4.1848, 5.1346]) == 4.1848
    assert flow.worst([0.0750, 0.1639]) == 0.0750
    assert flow.worst([0.1639, -0.0750]) == -0.0750


def test_route_violations_from_the_final_count():
    assert flow.route_violations(text("flow_route_metrics.json")) == 0
    metrics = json.loads(text("flow_route_metrics.json")) | {"detailedroute__route__drc_errors": 3}
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("edit", [
    lambda report: report.replace("worst slack max 4.1848\n", ""),
    lambda report: report.replace("worst slack min 0.1639", "worst slack min INF"),
    lambda report: report.replace("worst slack min 0.1639", "worst slack min 1e+30"),
    lambda report: report.replace("worst slack max 4.1848", "worst slack max 4.1848\nworst slack max 3.0"),
    lambda report: report.replace("4.1848", "four"),
    lambda report: "",
])
def test_garbled_or_missing_timing_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(edit(text("flow_timing_slow.txt")))


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:0": 120}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
])
def test_garbled_or_missing_route_count_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# LEAKAGE
CASE_LEAKAGE = 5.1e-10 + 3.9e-10 + 2.2e-10 + 4.0e-10 + 6.0e-11


def test_leakage_of_the_case():
    cells = flow.cell_leakage(text("flow_leakage_seq.txt"))
    assert len(cells) == 6 and cells["clock_gate"] == pytest.approx(3.9e-10)
    assert sum(cells.values()) == pytest.approx(CASE_LEAKAGE, rel=1e-9)


def test_leakage_in_either_line_order():
    lines = text("flow_leakage_seq.txt").splitlines()
    assert sum(flow.cell_leakage("\n".join(reversed(lines))).values()) == pytest.approx(CASE_LEAKAGE, rel=1e-9)


def test_clocked_power_of_the_case():
    assert flow.clocked_power(text("flow_leakage_seq.txt")) == pytest.approx(6.5e-5)


@pytest.mark.parametrize("edit", [
    lambda report: report.replace("power 6.5e-05\n", ""),
    lambda report: report.replace("power 6.5e-05", "power 6.5e-05\npower 1e-05"),
    lambda report: report.replace("power 6.5e-05", "power nan"),
    lambda report: report.replace("power 6.5e-05", "power -1e-05"),
])
def test_garbled_or_missing_power_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.clocked_power(edit(text("flow_leakage_seq.txt")))


@pytest.mark.parametrize("edit", [
    lambda report: "",
    lambda report: report.replace("sg13g2_lgcp_1 3.9e-10", "sg13g2_lgcp_1 three"),
    lambda report: report.replace("sg13g2_lgcp_1 3.9e-10", "sg13g2_lgcp_1 nan"),
    lambda report: report.replace("sg13g2_lgcp_1 3.9e-10", "sg13g2_lgcp_1 -3.9e-10"),
    lambda report: report.replace("sg13g2_lgcp_1 3.9e-10", "sg13g2_lgcp_1"),
    lambda report: report + "cell clock_gate sg13g2_lgcp_1 3.9e-10\n",
])
def test_garbled_or_missing_cells_fail(edit):
    with pytest.raises(flow.FlowError):
        flow.cell_leakage(edit(text("flow_leakage_seq.txt")))
