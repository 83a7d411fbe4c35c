"""rf_cal's sequencer domain (rf_cal_seq with its clock gate) through the kit's stock OpenROAD flow, with its
routed timing at the slow and fast corners and its leakage while powered at the typical, slow and fast libraries."""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
REPORT_TCL = ROOT / "flow/report.tcl"
LEAKAGE_TCL = ROOT / "flow/leakage.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "rf_cal_seq"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
LEAKAGE_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib"} | LIBERTY
VOLTS = {"typ": 1.20, "slow": 1.08, "fast": 1.32}  # each library's supply, which turns its leakage into a current


class FlowError(RuntimeError):
    pass


def worst_slacks(text):
    """Setup and hold slack (ns) of one corner's report, each from its one 'worst slack' line."""
    slacks = {}
    for check, path_delay in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {path_delay}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {check} slack {found[0]!r}") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"{check} slack {found[0]} is no timed path")
        slacks[check] = value
    return slacks


def route_violations(text):
    """Violations left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no violation count in the route metrics: {value!r}")
    return value


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"unreadable {what} {word!r}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what} {word} is not a number")
    return value


def clocked_power(text):
    """Power (W) from the one 'power' line of leakage.tcl's output."""
    found = re.findall(r"^power (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'power' line, found {len(found)}")
    value = number(found[0], "power")
    if value < 0:
        raise FlowError(f"negative power {found[0]}")
    return value


def cell_leakage(text):
    """Each cell's leakage (W) from the cell lines of leakage.tcl's output."""
    leakage = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "cell":
            continue
        if len(words) != 4 or words[1] in leakage:
            raise FlowError(f"unreadable or doubled cell line {line!r}")
        leakage[words[1]] = number(words[3], f"leakage of {words[1]}")
        if leakage[words[1]] < 0:
            raise FlowError(f"negative leakage of {words[1]}")
    if not leakage:
        raise FlowError("no cell in the leakage report")
    return leakage


def worst(values):
    if not values:
        raise FlowError("no corner reported")
    return min(values)


def run(command, folder, log, environment=None):
    with open(folder / log, "w") as output:
        output.write(" ".join(map(str, command)) + "\n")
        output.flush()
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dev/flow")
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    platform = Path(flow_home) / "platforms" / PLATFORM
    work = folder / "orfs"

    # STOCK FLOW TO DETAILED ROUTING
    # Two cores at most, as on the smallest CI machine.
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "route"],
        folder, "make.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations((logs / "5_2_route.json").read_text())

    # ROUTED TIMING
    setup, hold = [], []
    for corner, liberty in LIBERTY.items():
        environment = os.environ | {
            "RF_LIB": str(platform / "lib" / liberty),
            "RF_ODB": str(results / "5_route.odb"),
            "RF_SDC": str(SDC),
            "RF_RCX_RULES": str(platform / "rcx_patterns.rules"),
            "RF_SPEF": str(folder / f"{DESIGN}_{corner}.spef"),
        }
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", REPORT_TCL], folder, f"timing_{corner}.log",
                   environment)
        slacks = worst_slacks(text)
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
        setup.append(slacks["setup"])
        hold.append(slacks["hold"])

    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {violations}")

    # LEAKAGE AND CLOCKED POWER
    # The domain's leakage while its header is on, as a current from each library's supply with every data
    # input still. With the header off the domain draws only the header's off current (cal_retention).
    for corner, liberty in LEAKAGE_LIBERTY.items():
        environment = os.environ | {"RF_LIB": str(platform / "lib" / liberty), "RF_ODB": str(results / "5_route.odb"),
                                    "RF_SDC": str(SDC)}
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", LEAKAGE_TCL], folder, f"leakage_{corner}.log",
                   environment)
        cells = cell_leakage(text)
        print(f"leakage_{corner}_na = {sum(cells.values()) / VOLTS[corner] * 1e9:.2f}")
        if corner == "typ":
            print(f"clock_power_gate_open_uw = {clocked_power(text) * 1e6:.1f}")
            closed = run(["openroad", "-exit", "-no_init", "-threads", "1", LEAKAGE_TCL], folder, "leakage_typ_closed.log",
                         environment | {"RF_GATE_CLOSED": "1"})
            print(f"clock_power_gate_closed_uw = {clocked_power(closed) * 1e6:.1f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
