"""Hold SNM of one array cell at a sleep rail, from the two halves of rf_bitcell opened at their gates."""
import os
import re
from pathlib import Path

import numpy as np

from rfmeas import bench, snm, spice


def bitcell_text():
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given else (bench.ROOT / "spice/rf_bitcell.sp").read_text()
    match = re.search(r"(?ims)^\.subckt\s+rf_bitcell\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise spice.SimulationError("no rf_bitcell subcircuit in the netlist")
    return match[0]


def opened_halves(text):
    """rf_bitcell with each inverter's gate taken to a pin of its own: IN_Q drives the devices that set QB."""
    body, devices = [], 0
    for line in text.split("\n")[1:-1]:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise spice.SimulationError("a continued line in rf_bitcell is not read here")
        drain, gate, source = words[1:4]
        if {drain, source} & {"Q", "QB"} and gate in ("Q", "QB"):
            words[2] = "IN_Q" if gate == "Q" else "IN_QB"
            devices += 1
        elif gate in ("Q", "QB"):
            continue  # read port: a gate load only
        body.append(" ".join(words))
    if devices != 4:
        raise spice.SimulationError(f"found {devices} storage devices in rf_bitcell, not 4")
    return "\n".join([".subckt rf_bitcell_opened Q QB IN_Q IN_QB RBL WBL WBLB WWL RWL VDD VVSS VSS", *body,
                      ".ends rf_bitcell_opened"])


def hold_snm(rail_volts, name):
    """(low lobe, high lobe) hold SNM in volts of one cell whose pull-downs sit on a rail at rail_volts."""
    level = bench.vdd()
    lines = [opened_halves(bitcell_text()), f"Vdd VDD 0 {level}", f"Vrail VVSS 0 {rail_volts:.4f}", "Vss VSS 0 0",
             f"Vin IN 0 {rail_volts:.4f}", f"Vwbl WBL 0 {level}", "Vrbl RBL 0 0",
             "XCELL Q QB IN IN RBL WBL WBL VSS VSS VDD VVSS VSS rf_bitcell_opened",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"dc vin {rail_volts:.4f} {level} 0.002", "wrdata vtc.txt v(qb) v(q)", ".endc"]
    where = bench.folder() / name
    spice.run(bench.deck("rf16x16 opened cell transfer curves", lines), where, "vtc")
    data = np.loadtxt(where / "vtc.txt")
    if data.ndim != 2 or data.shape[1] != 3:
        raise spice.SimulationError(f"unexpected transfer curve record in {where}")
    vin = data[:, 0] - rail_volts
    return snm.butterfly_snm(vin, data[:, 1] - rail_volts, data[:, 2] - rail_volts)
