"""rf_cal through the kit's stock OpenROAD flow, with its routed timing at the slow and fast corners."""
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
PLATFORM = "ihp-sg13g2"
DESIGN = "rf_cal"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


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
            "RF_SPEF": str(folder / f"rf_cal_{corner}.spef"),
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
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
