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
