"""The clamp-code search on transistors, as the calibration state machine runs it, one DC sweep a trial."""
import numpy as np

from rfmeas import bench, trim


def search(words, below=0.3, step=0.05):
    """Lowest clamp code that holds the replica over the sleeping array storing words, and its settled rail.

    A trial holds exactly when the rail settles below the rail at which the replica loses its 1. The cells'
    current into the rail falls and the clamp's rises as the rail rises, so that is when, with the rail held
    at the loss point, the clamp sinks more than the cells push. By Kirchhoff's law at the rail, the cells
    (one operating point) and the footer at each trial code (one operating point each) are solved apart.
    The cells are also solved on a grid of rails, from which the settled rail of any code follows.
    """
    loss = bench.replica_loss_rail()
    cells = bench.cells_current(loss, "cells_at_loss")
    foot = {0: bench.footer_current(0, "footer_code0")}

    def hold(code):
        if code not in foot:
            foot[code] = bench.footer_current(code, f"footer_code{code}")
        return bench.pushed(cells, foot, code, loss) < 0

    found = trim.search(hold)
    top = bench.vdd() - 0.05
    grid = sorted({round(loss, 4), *np.round(np.arange(max(loss - below, 0.05), top, step), 4)})
    curve = [cells if rail == round(loss, 4) else bench.cells_current(rail, f"cells_{rail:.3f}") for rail in grid]
    found |= {"loss_rail": loss, "cells": (np.array(grid), np.array(curve)), "foot": foot}
    found["rail"] = rail_at(found, found["code"])
    return found


def rail_at(found, code):
    """Settled rail at any code, from the search's operating points and the footer at that code."""
    foot = found["foot"]
    if code not in foot:
        foot[code] = bench.footer_current(code, f"footer_code{code}")
    grid, curve = found["cells"]
    return bench.settled_rail(grid, curve, foot[code], foot[0])


def report(found):
    """The figures every calibrated bench prints."""
    return {"cal_code": found["code"], "cal_err": int(found["err"]), "cal_floor": int(found["floor"]),
            "cal_rail_v": found["rail"], "replica_loss_rail_v": found["loss_rail"]}
