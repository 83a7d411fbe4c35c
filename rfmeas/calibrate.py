"""The clamp-code search on transistors, as the calibration state machine runs it, one DC sweep a trial."""
import numpy as np

from rfmeas import bench, shared, spice, trim, waveform


SEARCHED = ("rf_replica", "rf_column", "rf_footslice", "rf_footdrv", "rf_bitcell")  # the blocks that the search simulates


def search(words, low=0.15, step=0.01):
    """search_here, made once for every bench at one corner on the same blocks, and kept (rfmeas.shared).

    The checkerboard, wake, replica_trim, model and sleep_leakage benches each searched on the same decks
    at the same corner, about a CPU-minute each."""
    key = shared.digest("search", spice.header(), shared.netlist_part(shared.netlist_text(), SEARCHED)
                        if shared.netlist_text() else "", list(words), low, step, bench.vdd(), shared.source_digest())
    return shared.cached("search", key, lambda: search_here(words, low, step))


def search_here(words, low=0.15, step=0.01):
    """Lowest clamp code that holds the replica over the sleeping array storing words, and its settled rail.

    Each trial is what the state machine sees: the replica, written 1, sleeps on the rail that the array and
    the footer settle to at the trial code, wakes, and DET is read. The settled rail comes from Kirchhoff's
    law at the rail, between the array's current on a grid of held rails (one column for each column pattern
    of words, weighted by its count, from one slow ramp) and the footer's current at the trial code (summed
    from bench.footer_units).
    The array's current is taken with the replica holding its 1, since that is what a trial asks.
    A code whose rail does not settle below the top of the grid loses the replica, and so does one whose rail
    lies above the replica's loss rail, or above the rail where it folded over in the array's ramp: there the
    replica's own supply has collapsed, and whichever state it wakes into is chance.
    """
    top = bench.vdd() - 0.05
    grid = np.round(np.arange(low, top + step / 2, step), 4)
    curve, _, fold, ramped = bench.cells_sweep(grid, "cells", words)
    loss = bench.replica_loss_rail()
    found = {"cells": (grid, curve), "units": bench.footer_units("footer_units"), "foot": {}, "rails": {}, "loss_rail": loss,
             "fold_rail": fold, "cells_ramped": (grid, ramped)}
    # The replica folded over in the array's slow ramp up to 1.9 mV below the loss rail of its own ramp (ss,
    # schematic), and the whole sleeping core, which sleeps as long as it likes, folds it there too
    # (doc/failures.md).
    limit = loss_limit(found)
    det = {}

    def hold(code):
        # The check step repeats the last code that held, whose trial deck would be the same one again.
        if code in det:
            return waveform.logic_value(det[code], bench.vdd()) == 1
        try:
            level = rail_at(found, code)
        except ValueError:
            found["rails"][code] = None
            return False
        found["rails"][code] = level
        if level >= limit:
            return False
        det[code] = bench.replica_after_sleep(level, f"trial_code{code}")
        return waveform.logic_value(det[code], bench.vdd()) == 1

    found |= trim.search(hold)
    found["rail"] = found["rails"][found["code"]]
    check_sum(found)
    return found


def loss_limit(found):
    """The rail from which a sleeping replica counts as lost without a trial: its loss rail, or the rail where
    it folded over in the array's ramp where that is lower."""
    fold = found["fold_rail"]
    return found["loss_rail"] if fold is None else min(found["loss_rail"], fold)


def rail_at(found, code, cells="cells"):
    """Settled rail at any code, from the array's current and the footer at that code (summed from its bits).

    cells="cells_ramped" takes the array's current as its ramp gave it, with the replica folded above the rail
    where it lost its 1 there, for comparison with a whole core whose replica has folded."""
    foot = found["foot"]
    if code not in foot:
        foot[code] = bench.footer_sum(found["units"], code)
    grid, curve = found[cells]
    return bench.settled_rail(grid, curve, foot[code], found["units"][0])


def check_sum(found, tolerance=1e-3):
    """The calibrated code's rail again from the footer simulated at that code, which must agree with the
    summed footer within 1 mV. The search fails otherwise, because its rails would not be the footer's."""
    code = found["code"]
    if found["rail"] is None:
        return
    grid, curve = found["cells"]
    direct = bench.settled_rail(grid, curve, bench.footer_current(code, f"footer_code{code}"), found["units"][0])
    if abs(direct - found["rail"]) > tolerance:
        raise ValueError(f"at code {code} the summed footer settles the rail at {found['rail']:.4f} V and the "
                         f"footer simulated at that code at {direct:.4f} V")


def report(found):
    """The figures every calibrated bench prints."""
    figures = {"cal_code": found["code"], "cal_err": int(found["err"]), "cal_floor": int(found["floor"]),
               "replica_loss_rail_v": found["loss_rail"]}
    if found["fold_rail"] is not None:
        figures["replica_fold_rail_v"] = found["fold_rail"]
    if found["rail"] is not None:
        figures["cal_rail_v"] = found["rail"]
        figures["loss_margin_mv"] = (found["loss_rail"] - found["rail"]) * 1e3
    return figures
