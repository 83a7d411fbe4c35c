"""Deck parts shared by the command benches: corner, netlist, supplies and the sleeping-array sweep."""
import os
from pathlib import Path

import numpy as np

from rfmeas import rail, spice

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["rf_bitcell", "rf_column", "rf_replica", "rf_footdrv", "rf_predec", "rf_rowdec", "rf_ctrl", "rf_dout"]
CLAMP_GX = ["G3"] * 8 + ["G2"] * 4 + ["G1"] * 2 + ["G0"] + ["VSS"]
PERIOD = 10e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dev/bench" / os.environ.get("RF_CORNER", "tt"))


def vdd():
    return spice.corner_vdd()


def netlist_lines():
    """The blocks as signoff netlists them for this bench, or the schematics while developing."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        lines = [f".include {given}"]
    else:
        lines = [f".include {ROOT}/spice/{name}.sp" for name in BLOCKS]
    return lines + [f".include {spice.STDCELLS}"]


def deck(title, body):
    """A whole deck: title, the corner's header, the netlist and the body."""
    return "\n".join([title, spice.header(), *netlist_lines(), *body, ".end", ""])


def supplies(level):
    """VDD through 0.5 ohm; the array supply VDDA and the periphery VDD each behind an ammeter."""
    return [f"Vsupply SUPPLY 0 {level}", "Rsupply SUPPLY VFEED 0.5",
            "Vmeas_vdd VFEED VDD 0", "Vmeas_vdda VFEED VDDA 0", "Vss VSS 0 0"]


def sleeping_array(code, level, words, forced):
    """The sleeping array, footer and replica at a clamp code, the rail forced by Vforce. Lines without analysis."""
    lines = [f"Vdd VDD 0 {level}", f"Vdda VDDA 0 {level}", "Vss VSS 0 0", f"Vslp SLP 0 {level}"]
    lines += [f"Vcode{bit} CODE{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(6)]
    lines.append("XFOOT FON G0 G1 G2 G3 G4 G5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SLP VVSS VDD VSS rf_footdrv")
    grounded = " ".join(["VSS"] * 32)
    for column in range(16):
        lines.append(f"XCOL{column} SO{column} {grounded} VSS VSS VDD SLP FON G5 G4 {CLAMP_GX[column]} "
                     f"VVSS VDDA VDD VSS rf_column")
    lines.append("XREP DET VSS VDD VSS VVSS VDDA VDD VSS rf_replica")
    nodes = []
    for column in range(16):
        for row in range(16):
            bit = words[row] >> column & 1
            nodes += [f"v(xcol{column}.xcell{row}.q)={level * bit}", f"v(xcol{column}.xcell{row}.qb)={level * (1 - bit)}"]
    nodes += [f"v(xrep.q)={level - 0.3:.3f}", f"v(xrep.qb)={forced:.3f}"]
    lines += [".nodeset " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    lines.append(f"Vforce VVSS 0 {forced:.4f}")
    return lines


def replica_loss_rail(name="replica", ramp=1.0):
    """Rail at which the replica, written 1 and asleep, loses its 1. It does not depend on the clamp code.

    The rail is ramped from VSS slowly enough that the cell follows its own DC state, as it does while the
    real rail charges over milliseconds, until the held state folds over. A DC sweep would do the same, but
    its first operating point can land on the other state.
    """
    level = vdd()
    where = folder() / name
    lines = [f"Vdd VDD 0 {level}", f"Vdda VDDA 0 {level}", "Vss VSS 0 0",
             f"Vforce VVSS 0 PWL(0 0 {ramp:.6g} {level})",
             "XREP DET VSS VDD VSS VVSS VDDA VDD VSS rf_replica", f".ic v(xrep.q)={level - 0.3:.3f} v(xrep.qb)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {ramp / 2000:.6g} {ramp:.6g}", "wrdata ramp.txt v(vvss) v(xrep.q) v(xrep.qb)", ".endc"]
    spice.run(deck("rf16x16 replica loss rail", lines), where, "ramp")
    data = np.loadtxt(where / "ramp.txt", skiprows=1)
    _, volts, q, qb = data.T
    keep = np.concatenate([[True], np.diff(volts) > 0])
    loss = rail.replica_loss_rail(volts[keep], q[keep], qb[keep])
    if loss is None:
        raise spice.SimulationError("the replica holds its 1 up to a rail at VDD")
    return loss


def pushed_at(code, words, forced, name):
    """Current that the sleeping array at a code pushes into a rail held at forced (negative: the clamp wins)."""
    lines = sleeping_array(code, vdd(), words, forced)
    lines += [".control", "set num_threads=1", "op", "let pushed = i(vforce)", "print pushed", ".endc"]
    values, _ = spice.run(deck(f"rf16x16 trial at code {code}", lines), folder() / name, "op")
    return spice.finite(values, "pushed")[0]


def settle(code, words, name, start=0.0, step=0.01):
    """Settled rail at a code from a sweep of the forced rail, with the array supply current there and at start."""
    level = vdd()
    where = folder() / name
    lines = sleeping_array(code, level, words, start)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vforce {start:.3f} {level - 0.1:.3f} {step}", "let pushed = i(vforce)", "let array_current = -i(vdda)",
              "wrdata sweep.txt pushed array_current", ".endc"]
    spice.run(deck(f"rf16x16 sleeping array at code {code}", lines), where, "sweep")
    data = np.loadtxt(where / "sweep.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise spice.SimulationError(f"unexpected sweep record in {where}")
    volts, pushed, current = data.T
    level_settled = rail.settled_rail(volts, pushed)
    return level_settled, float(np.interp(level_settled, volts, current)), float(current[0])
