"""The settled sleep rail and the replica's state, from a DC sweep of a source that forces the rail."""
import numpy as np


def checked(volts, *curves):
    volts = np.asarray(volts, dtype=float)
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if volts.ndim != 1 or len(volts) < 2:
        raise ValueError("a rail sweep needs at least two points")
    if any(curve.shape != volts.shape for curve in curves):
        raise ValueError("every curve must have one value per rail voltage")
    if not np.all(np.isfinite(volts)) or any(not np.all(np.isfinite(curve)) for curve in curves):
        raise ValueError("a rail sweep holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the rail voltage must increase along the sweep")
    return volts, curves


def first_fall_through_zero(volts, values):
    """Rail voltage where values first falls from above zero to zero or below, linearly interpolated; None if never."""
    for index in range(1, len(volts)):
        if values[index - 1] > 0 >= values[index]:
            fraction = values[index - 1] / (values[index - 1] - values[index])
            return volts[index - 1] + fraction * (volts[index] - volts[index - 1])
    return None


def replica_loss_rail(volts, q, qb):
    """Rail at which the replica's written 1 is lost (Q first falls to QB); None if it holds over the sweep."""
    volts, (q, qb) = checked(volts, q, qb)
    if q[0] - qb[0] <= 0:
        raise ValueError("the replica does not hold its 1 at the start of the sweep")
    return first_fall_through_zero(volts, q - qb)


def holding_push(volts, pushed, q, qb, fit=(0.02, 0.002)):
    """The push of a sleeping circuit that holds the replica, with its written 1 kept above the replica's fold.

    Along a rising rail the replica loses its 1 where Q first falls to QB, and the push of the array and
    replica changes there by a fifth (tt). A settled rail solved across that step belongs to a replica that
    has already folded, so from fit[1] volts below the fold upwards (where the latch may already be sliding)
    the push is continued by a straight line fitted to the points between fit[0] and fit[1] volts below it.
    Returns the push and the fold rail (None, with the push unchanged, where the replica holds over the
    whole ramp).
    """
    volts, (pushed, q, qb) = checked(volts, pushed, q, qb)
    fold = replica_loss_rail(volts, q, qb)
    if fold is None:
        return pushed, None
    below = (volts >= fold - fit[0]) & (volts <= fold - fit[1])
    if np.count_nonzero(below) < 2:
        raise ValueError(f"the ramp holds fewer than two points between {fit[0]} and {fit[1]} V below the replica's fold")
    slope, offset = np.polyfit(volts[below], pushed[below], 1)
    return np.where(volts < fold - fit[1], pushed, slope * volts + offset), float(fold)


def settled_rail(volts, pushed):
    """The rail where the sleeping circuit stops pushing current into the forcing source."""
    volts, (pushed,) = checked(volts, pushed)
    if pushed[0] <= 0:
        raise ValueError("the circuit pushes no current into the rail at the start of the sweep")
    level = first_fall_through_zero(volts, pushed)
    if level is None:
        raise ValueError("the rail does not settle within the sweep")
    return float(level)


def settled(volts, pushed, q, qb):
    """The rail where the circuit stops pushing current into the forcing source, and whether the replica holds there.

    pushed is the current that the sleeping circuit drives into the rail node (positive while the leakage
    would still raise the rail). Returns (rail, held). Where the sweep ends before the rail settles, the
    answer is known only if the replica was already lost below that point.
    """
    volts, (pushed, q, qb) = checked(volts, pushed, q, qb)
    if pushed[0] <= 0:
        raise ValueError("the circuit pushes no current into the rail at the start of the sweep")
    rail = first_fall_through_zero(volts, pushed)
    loss = replica_loss_rail(volts, q, qb)
    if rail is None:
        if loss is None:
            raise ValueError("the rail does not settle within the sweep and the replica still holds at its end")
        return float(volts[-1]), False
    return float(rail), loss is None or loss > rail
