"""Deck parts shared by the command benches: corner, netlist, supplies and the sleeping-array sweep."""
import functools
import os
import re
import resource
from pathlib import Path

import numpy as np

from rfmeas import rail, spice, trim

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["rf_bitcell", "rf_footslice", "rf_column", "rf_replica", "rf_footdrv", "rf_predec", "rf_rowdec", "rf_ctrl", "rf_psupply", "rf_dout"]
CLAMP_GX = list(zip(["G7"] * 16, ["G6"] * 8 + ["G5"] * 4 + ["G4"] * 2 + ["VSS"] * 2,
                    ["G3"] * 8 + ["G2"] * 4 + ["G1"] * 2 + ["G0"] + ["VSS"]))  # pins GA, GB, GC of each slice
PERIOD = 10e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dev/bench" / os.environ.get("RF_CORNER", "tt"))


# Every slow sleep transient of the replica or the array integrates with Gear. With the trapezoidal rule at
# steps of microseconds to milliseconds, the replica's stored 0 rang by up to 50 mV about the rail in a 30 ms
# trial (mismatch sample 12 at tt), and the replica lost its 1 some 200 mV below its loss rail; the array's
# ramp stopped on its time step at the replica's fold (sample 22). With Gear the stored 0 stays within
# 0.1 mV of the rail in the same trial (doc/failures.md).
GEAR = ".option method=gear"


def print_figures(figures):
    """Each figure as 'name = value', then the CPU time of the bench and every simulation it ran."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


def column_extracted():
    """True when the netlist holds the drawn column's extraction, which is flat: x1/n becomes x1_n."""
    given = os.environ.get("SIGNOFF_NETLIST")
    return bool(given) and holds_flat_cells(given)


@functools.lru_cache(maxsize=4)
def holds_flat_cells(path):
    return re.search(r"\bxcell0_q\b", Path(path).read_text()) is not None


def cell_node(column, row, side, prefix=""):
    """Name of a stored node (q or qb) of one array cell, in the schematic or the extracted column."""
    joint = "_" if column_extracted() else "."
    return f"{prefix}xcol{column}.xcell{row}{joint}{side}"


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
    """The macro's VDD from an ideal source, whose current is the macro's, and a separate bench supply for the
    input buffers and output loads. The array supply pin VDDA is tied to VDD.

    Behind a 0.5 ohm feed, Newton failed at the feed node on large simultaneous events at ss and sf, and the
    whole-macro transients stopped on their time step (doc/failures.md)."""
    return [f"Vsupply VDD 0 {level}", "Vss VSS 0 0", f"Vbench VBENCH 0 {level}"]


def replica_state(rail_volts, name="replica_state", settle=10e-3):
    """The replica's node voltages, written 1 and asleep on a rail held at rail_volts.

    The stored nodes start from initial conditions and the replica alone then settles for 10 ms, which at
    its picoampere currents takes far longer than at any array node; an operating point of the replica can
    land on the other state at cold corners.
    """
    level = vdd()
    lines = [f"Vdd VDD 0 {level}", f"Vdda VDDA 0 {level}", "Vss VSS 0 0", f"Vforce VVSS 0 {rail_volts:.4f}",
             "XREP DET VSS VDD VSS VVSS VDDA VDD VSS rf_replica",
             f".ic v(xrep.q)={level - 0.25:.3f} v(xrep.qb)={rail_volts:.4f}",
             f".ic v(xrep.xdum0.q)={level} v(xrep.xdum0.qb)={rail_volts:.4f}",
             f".ic v(xrep.xdum1.qb)={level} v(xrep.xdum1.q)={rail_volts:.4f}",
             GEAR, ".control", "set num_threads=1", f"tran {settle / 1000:.6g} {settle:.6g}"]
    nodes = ["q", "qb", "vddr", "hm1", "xdum0.q", "xdum0.qb", "xdum1.q", "xdum1.qb"]
    lines += [f"meas tran node{index} find v(xrep.{node}) at={settle:.6g}" for index, node in enumerate(nodes)]
    lines += [".endc"]
    values, _ = spice.run(deck("rf16x16 replica asleep", lines), folder() / name, "tran")
    state = dict(zip(nodes, spice.finite(values, *(f"node{index}" for index in range(len(nodes))))))
    # A replica that calibration left just above its loss rail may settle to either state; only the dummies must hold.
    if not (state["xdum0.q"] > state["xdum0.qb"] and state["xdum1.qb"] > state["xdum1.q"]):
        raise spice.SimulationError(f"a dummy cell is not in its written state at rail {rail_volts:.3f} V")
    return state


def cell_states(words, level, rail_volts, prefix="", tag="state"):
    """Initial conditions of every stored node for a run that starts asleep without an operating point: the
    array's high sides at VDD and low sides on the rail, and the replica and its dummies as they settle there."""
    nodes = []
    for row, word in enumerate(words):
        for column in range(16):
            bit = word >> column & 1
            high, low = f"v({cell_node(column, row, 'q', prefix)})", f"v({cell_node(column, row, 'qb', prefix)})"
            if not bit:
                high, low = low, high
            nodes += [f"{high}={level}", f"{low}={rail_volts:.4f}"]
    nodes += [f"v({prefix}xrep.{node})={volts:.4f}" for node, volts in replica_state(rail_volts, f"replica_{tag}").items()]
    return [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def footer_lines(code, level):
    lines = [f"Vslp SLP 0 {level}"]
    lines += [f"Vcode{bit} CODE{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(trim.BITS)]
    selects = " ".join(f"G{bit}" for bit in range(trim.BITS))
    codes = " ".join(f"CODE{bit}" for bit in range(trim.BITS))
    lines.append(f"XFOOT FON {selects} {codes} SLP VVSS VDD VSS rf_footdrv")
    return lines


def footer_current(code, name):
    """Current that the footer sinks from a forced rail, over the rail, at one clamp code (rf_footdrv and 16 slices)."""
    level = vdd()
    where = folder() / name
    lines = [f"Vdd VDD 0 {level}", "Vss VSS 0 0", "Vforce VVSS 0 0"] + footer_lines(code, level)
    lines += [f"XSLICE{column} VVSS FON {' '.join(CLAMP_GX[column])} VSS rf_footslice" for column in range(16)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vforce 0 {level:.3f} 0.005", "let sunk = -i(vforce)", "wrdata sweep.txt sunk", ".endc"]
    spice.run(deck(f"rf16x16 footer at code {code}", lines), where, "sweep")
    data = np.loadtxt(where / "sweep.txt", skiprows=1)
    return data[:, 0], data[:, 1]


# Settings of the per-slice footer sweep, as codes: every group off, every A group on, every B group on,
# and every B and C group on.
SLICE_SWEEPS = {"off": 0x00, "groups_a": 0x80, "groups_b": 0x70, "groups_bc": 0x7F}


def footer_units(name):
    """The footer's current over a forced rail at code 0 and at each code bit alone, from one ngspice run.

    The clamp groups join the forced rail to VSS in parallel, and their gates sit at the rails, so the current
    at any code is the current at code 0 plus what each of its bits adds alone (footer_sum). Each slice hangs
    on the rail through an ammeter of its own, so four sweeps (SLICE_SWEEPS) give what every group of every
    slice adds, with its own mismatch, and bit_units sums them by the clamp's wiring. One run loads the
    netlist once for all four.
    """
    level = vdd()
    where = folder() / name
    lines = [f"Vdd VDD 0 {level}", "Vss VSS 0 0", "Vforce VVSS 0 0"] + footer_lines(0, level)
    for column in range(16):
        lines += [f"Vslice{column} VVSS VVSS{column} 0",
                  f"XSLICE{column} VVSS{column} FON {' '.join(CLAMP_GX[column])} VSS rf_footslice"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    meters = " ".join(f"i(vslice{column})" for column in range(16))
    for label, code in SLICE_SWEEPS.items():
        lines += [f"alter vcode{bit} = {level if code >> bit & 1 else 0}" for bit in range(trim.BITS)]
        lines += [f"dc vforce 0 {level:.3f} 0.005", f"wrdata {label}.txt {meters}"]
    lines.append(".endc")
    spice.run(deck("rf16x16 footer slices with every group off and on", lines), where, "sweep")
    volts, slices = None, {}
    for label in SLICE_SWEEPS:
        data = np.loadtxt(where / f"{label}.txt", skiprows=1, ndmin=2)
        if data.shape[1] != 17 or len(data) < 2 or not np.all(np.isfinite(data)):
            raise spice.SimulationError(f"the footer sweep {label} in {where} is not complete")
        if volts is None:
            volts = data[:, 0]
        elif len(data) != len(volts) or np.any(data[:, 0] != volts):
            raise spice.SimulationError(f"the footer sweeps in {where} do not share one rail grid")
        slices[label] = data[:, 1:]
    return bit_units(volts, slices)


def bit_units(volts, slices):
    """footer_units from the current of each slice (one column a slice) in the settings of SLICE_SWEEPS: code 0's
    total, and for each bit that total plus what the groups wired to the bit's select line add."""
    off = slices["off"]
    added = {"GA": slices["groups_a"] - off, "GB": slices["groups_b"] - off, "GC": slices["groups_bc"] - slices["groups_b"]}
    units = {0: (volts, off.sum(axis=1))}
    for bit in range(trim.BITS):
        wired = [(pin, column) for column, lines in enumerate(CLAMP_GX) for pin, line in zip(("GA", "GB", "GC"), lines)
                 if line == f"G{bit}"]
        if not wired:
            raise ValueError(f"no clamp group is wired to G{bit}")
        units[1 << bit] = (volts, units[0][1] + sum(added[pin][:, column] for pin, column in wired))
    return units


def footer_sum(units, code):
    """Footer current at a code from footer_units: code 0's current plus the part each set bit adds."""
    volts, sunk = units[0]
    total = np.array(sunk, float)
    for bit in range(trim.BITS):
        if code >> bit & 1:
            total += units[1 << bit][1] - sunk
    return volts, total


def column_groups(words):
    """The bit patterns that the sixteen columns store, each with the number of columns that store it."""
    if len(words) != 16:
        raise ValueError(f"{len(words)} words given, the array holds 16")
    groups = {}
    for column in range(16):
        bits = tuple(int(word) >> column & 1 for word in words)
        groups[bits] = groups.get(bits, 0) + 1
    return list(groups.items())


def sleeping_columns(words, rail, stored_rail=None):
    """Deck lines of one sleeping column for each pattern of column_groups(words), and the replica, on rail.

    A cell does not draw the same current whichever value it stores: the read device's gate hangs on QB alone,
    so one column storing zeros pushes about 60% more into the rail than one storing ones (tt, 0.645 V). Each
    column pattern of the stored words is therefore solved, and the array's currents are the patterns' sums
    weighted by the number of columns. Returns the lines, the initial node voltages and the groups.
    """
    level = vdd()
    low = rail if stored_rail is None else stored_rail
    grounded = " ".join(["VSS"] * 32)
    groups = column_groups(words)
    lines = [f"Vdd VDD 0 {level}", f"Vdda_replica VDDA_REPLICA 0 {level}", "Vss VSS 0 0", f"Vslp SLP 0 {level}",
             "Vfon FON 0 0", f"Vforce VVSS 0 {rail}", "Vreplica VVSS VVSS_REPLICA 0",
             "XREP DET VSS VDD VSS VVSS_REPLICA VDDA_REPLICA VDD VSS rf_replica"]
    nodes = []
    for column, (bits, _) in enumerate(groups):
        lines += [f"Vdda{column} VDDA{column} 0 {level}", f"Vcolumn{column} VVSS VVSS{column} 0",
                  f"XCOL{column} SO{column} {grounded} VSS VSS VDD SLP FON VSS VSS VSS VVSS{column} VDDA{column} VDD VSS rf_column"]
        for row, bit in enumerate(bits):
            high, low_side = ("q", "qb") if bit else ("qb", "q")
            nodes += [f"v({cell_node(column, row, high)})={level}", f"v({cell_node(column, row, low_side)})={low:.4f}"]
    return lines, nodes, groups


def written_cells(groups):
    """Control lines that count, as 'held', the array's cells (columns weighted) in their written state."""
    lines = ["let held = 0"]
    for column, (bits, count) in enumerate(groups):
        for row, bit in enumerate(bits):
            high, low = (cell_node(column, row, side) for side in (("q", "qb") if bit else ("qb", "q")))
            lines.append(f"let held = held + {count} * (v({high}) gt v({low}))")
    return lines


def sleeping_column(forced, name, words):
    """The sleeping array storing words and the replica, with the rail held at forced, every clamp unit
    deselected, from an operating point. Returns the current pushed into the rail and the current drawn
    from VDDA, each for the whole array and replica.

    The operating point may land on the inverse of the stored words, the state the solver's gmin stepping
    reaches even where it drops the nodesets. That is accepted only where every column stores as many ones
    as zeros, as in the checkerboard, so that the inverse draws the same currents.
    """
    level = vdd()
    lines, nodes, groups = sleeping_columns(words, f"{forced:.4f}", forced)
    nodes += [f"v(xrep.q)={level - 0.3:.3f}", f"v(xrep.qb)={forced:.4f}",
              f"v(xrep.xdum0.q)={level}", f"v(xrep.xdum0.qb)={forced:.4f}",
              f"v(xrep.xdum1.qb)={level}", f"v(xrep.xdum1.q)={forced:.4f}"]
    lines += [".nodeset " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    push = " + ".join(f"{count} * -i(vcolumn{column})" for column, (_, count) in enumerate(groups))
    supply = " + ".join(f"{count} * -i(vdda{column})" for column, (_, count) in enumerate(groups))
    lines += [".option itl1=1000", ".control", "set num_threads=1", "op",
              f"let array_push = {push}", "let replica_push = -i(vreplica)",
              f"let array_supply = {supply}", "let replica_supply = -i(vdda_replica)"]
    lines += written_cells(groups)
    lines += ["print array_push replica_push array_supply replica_supply held", ".endc"]
    values, _ = spice.run(deck("rf16x16 the sleeping array and the replica, clamp off", lines), folder() / name, "op")
    names = ("array_push", "replica_push", "array_supply", "replica_supply", "held")
    array_push, replica_push, array_supply, replica_supply, held = spice.finite(values, *names)
    balanced = all(2 * sum(bits) == len(bits) for bits, _ in groups)
    if int(held) != 256 and not (balanced and int(held) == 0):
        raise spice.SimulationError(f"the operating point holds {int(held)} of the 256 written bits")
    return array_push + replica_push, array_supply + replica_supply


def cells_sweep(grid, name, words, settle=10e-3, ramp=1.0):
    """The array's and replica's push into the rail over a grid of held rails, from one slow ramp.

    The array stores words (one column for each column pattern, see sleeping_columns) and the replica starts
    as it settles asleep, both on the grid's lowest rail, which is held for 10 ms and then ramped to the
    highest over one second, as the real rail rises at sleep. The cells follow their held state, and at
    1 V/s the displacement current of the nodes that follow the rail is some femtoamperes. Above the rail
    where the replica folds over in this ramp, the push is continued from below the fold (rail.holding_push).
    Operating points, with nodesets on the stored nodes or on every replica node, landed on states that draw
    0.2 to 11 uA (the replica at tt 0.4 V, the column at ss 0.15 V), and a DC sweep carries such a state along. Returns the push
    and the number of the 256 cells still in their written state, on the grid, the rail where the replica
    lost its 1 in the ramp (None if it held), and the push as the ramp gave it, with the replica folded above
    that rail.
    """
    low, high = grid[0], grid[-1]
    if len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("the rail grid must rise")
    lines, nodes, groups = sleeping_columns(words, f"PWL(0 {low:.4f} {settle:.6g} {low:.4f} {settle + ramp:.6g} {high:.4f})", low)
    nodes += [f"v(xrep.{node})={volts:.4f}" for node, volts in replica_state(low, f"{name}_replica").items()]
    lines += [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    push = " + ".join(f"{count} * -i(vcolumn{column})" for column, (_, count) in enumerate(groups))
    # Below the loss rail, Gear and the trapezoidal rule gave the same push within 8e-4 of its value.
    lines += [GEAR, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {ramp / 2000:.6g} {settle + ramp:.6g} 0 {ramp / 500:.6g}",
              f"let push = {push} - i(vreplica)"]
    lines += written_cells(groups)
    lines += ["let held = held + 0 * push", "wrdata ramp.txt v(vvss) push held v(xrep.q) v(xrep.qb)", ".endc"]
    where = folder() / name
    spice.run(deck("rf16x16 the sleeping array and the replica on a rising rail, clamp off", lines), where, "ramp")
    data = np.loadtxt(where / "ramp.txt", skiprows=1, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 6 or data[-1, 0] < settle + ramp * 0.999:
        raise spice.SimulationError(f"the rail ramp in {where} did not run to its end")
    rising = data[data[:, 0] >= settle]
    rails, push, held, q, qb = rising[:, 1:].T
    keep = np.concatenate([[True], np.diff(rails) > 0])
    # The trials ask whether the replica keeps its 1, so the rail is solved with the replica holding.
    holding, fold = rail.holding_push(rails[keep], push[keep], q[keep], qb[keep])
    return (np.interp(grid, rails[keep], holding), np.round(np.interp(grid, rails[keep], held[keep])), fold,
            np.interp(grid, rails[keep], push[keep]))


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
             GEAR, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {ramp / 2000:.6g} {ramp:.6g}", "wrdata ramp.txt v(vvss) v(xrep.q) v(xrep.qb)", ".endc"]
    spice.run(deck("rf16x16 replica loss rail", lines), where, "ramp")
    data = np.loadtxt(where / "ramp.txt", skiprows=1)
    _, volts, q, qb = data.T
    keep = np.concatenate([[True], np.diff(volts) > 0])
    loss = rail.replica_loss_rail(volts[keep], q[keep], qb[keep])
    return level if loss is None else loss  # a replica that never loses its 1 holds up to VDD


def settled_rail(grid, cells, foot_code, foot_off):
    """Rail where the cells' push, interpolated over a grid of held rails, meets what the selected units add.

    The search starts at the grid's lowest rail, where the cells must still push current into the rail.
    """
    volts, sunk = foot_code
    added = sunk - foot_off[1]
    inside = (volts >= grid[0]) & (volts <= grid[-1])
    net = np.interp(volts[inside], grid, cells) - added[inside]
    return rail.settled_rail(volts[inside], net)


def replica_after_sleep(rail_volts, name, ramp=30e-3):
    """DET after the replica, written 1, sleeps with its rail at rail_volts and wakes (see replica_sleep_run).

    Where ngspice stops on its time step, the run is repeated once with a ramp 30% shorter.
    """
    try:
        return replica_sleep_run(rail_volts, name, ramp)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        return replica_sleep_run(rail_volts, name, ramp * 0.7)


def replica_sleep_run(rail_volts, name, ramp):
    """DET after the replica, written 1, sleeps with its rail at rail_volts and wakes.

    The source on the replica's rail pin plays the settled rail of the array and footer, which comes from their
    own operating points. It rises over 30 ms, about three rail time constants at ss 0 C, holds, and falls back
    to VSS at wake; the detector is then enabled and DET is sampled 5 ns later.
    """
    level = vdd()
    wake = ramp + 20e-9
    stop = wake + 20e-9
    lines = [f"Vdd VDD 0 {level}", f"Vdda VDDA 0 {level}", "Vss VSS 0 0",
             f"Vwe WE_SRC 0 PWL(0 0 1n 0 1.05n {level} 4n {level} 4.05n 0)",
             f"Vd D_SRC 0 {level}",
             f"Ven EN_SRC 0 PWL(0 0 {wake + 5e-9:.15g} 0 {wake + 5.05e-9:.15g} {level})",
             f"Vforce VVSS 0 PWL(0 0 10n 0 {ramp:.15g} {rail_volts:.4f} {wake:.15g} {rail_volts:.4f} {wake + 1e-9:.15g} 0)",
             # The replica comes first: ngspice draws a mismatch sample's devices in the order of the deck, and
             # the loss-rail ramp and the array's ramp start with the replica too, so all three see one replica.
             "XREP DET REP_WE REP_D DET_EN VVSS VDDA VDD VSS rf_replica",
             "Xbuf_we REP_WE WE_SRC VDD VSS sg13g2_buf_1", "Xbuf_d REP_D D_SRC VDD VSS sg13g2_buf_1",
             "Xbuf_en DET_EN EN_SRC VDD VSS sg13g2_buf_1",
             "Xload DET_Q VSS DET VDD VDD VSS sg13g2_dfrbpq_1",
             # 500 steps, in a third of the time of 2000: the verdicts of 218 trial decks stayed the same, and
             # the rail where a trial first loses the replica moved about 1 mV lower at tt, which errs towards
             # a stronger code (doc/cpu.md).
             GEAR, ".control", "set num_threads=1", f"tran {ramp / 500:.6g} {stop:.15g}",
             f"meas tran det_v find v(det) at={stop - 1e-9:.15g}", f"meas tran rail_v find v(vvss) at={wake - 1e-9:.15g}",
             f"meas tran q_asleep find v(xrep.q) at={wake - 1e-9:.15g}", f"meas tran qb_asleep find v(xrep.qb) at={wake - 1e-9:.15g}",
             ".endc"]
    values, _ = spice.run(deck("rf16x16 replica through a sleep", lines), folder() / name, "tran")
    det, held_rail = spice.finite(values, "det_v", "rail_v")
    if abs(held_rail - rail_volts) > 0.01:
        raise spice.SimulationError(f"the replica's rail reached {held_rail:.3f} V, not {rail_volts:.3f} V")
    return det


def sleeping_supply(forced, name, words, settle=0.1e-3):
    """The current drawn from VDDA by the sleeping array storing words and the replica, with the rail held at
    forced and every clamp unit deselected, at the end of a short transient from their written states.

    sleeping_column takes the same figure from an operating point, which at tt landed on a state holding
    128 of the 256 written bits. Here every stored node and the replica start from initial conditions, as in
    cells_sweep, so the array stays in the state that was written. The run is kept to 0.1 ms, because at ss
    the calibrated rail lies within a millivolt of the replica's fold and the replica slid over it in 2 ms.
    Returns (push, supply) as sleeping_column.
    """
    lines, nodes, groups = sleeping_columns(words, f"{forced:.4f}", forced)
    nodes += [f"v(xrep.{node})={volts:.4f}" for node, volts in replica_state(forced, f"{name}_replica").items()]
    lines += [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    push = " + ".join(f"{count} * -i(vcolumn{column})" for column, (_, count) in enumerate(groups))
    supply = " + ".join(f"{count} * -i(vdda{column})" for column, (_, count) in enumerate(groups))
    lines += [GEAR, ".control", "set num_threads=1", f"tran {settle / 200:.6g} {settle:.6g}",
              f"let push = {push} - i(vreplica)", f"let supply = {supply} - i(vdda_replica)"]
    lines += written_cells(groups)
    lines += ["let held = held + 0 * push", f"meas tran push_end find push at={settle:.6g}",
              f"meas tran supply_end find supply at={settle:.6g}", f"meas tran held_end find held at={settle:.6g}",
              f"meas tran q_end find v(xrep.q) at={settle:.6g}", f"meas tran qb_end find v(xrep.qb) at={settle:.6g}",
              ".endc"]
    values, _ = spice.run(deck("rf16x16 the sleeping array and the replica, clamp off, from their written states",
                               lines), folder() / name, "tran")
    pushed, drawn, held, q, qb = spice.finite(values, "push_end", "supply_end", "held_end", "q_end", "qb_end")
    if int(round(held)) != 256 or not q > qb:
        raise spice.SimulationError(f"the sleeping array holds {int(round(held))} of the 256 written bits and the "
                                    f"replica {'its 1' if q > qb else 'no 1'} at the end of the run")
    return pushed, drawn
