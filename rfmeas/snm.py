import numpy as np

ROOT2 = np.sqrt(2.0)

# Separations under a microvolt count as the curves touching. Rounding or solver
# noise where the curves run together would otherwise open a lobe of either sign.
TOUCH = 1e-6


def rotated(x, y):
    """(p, u) with p across the diagonal Q = QB and u along it."""
    return (x - y) / ROOT2, (x + y) / ROOT2


def checked(vin, vout_left, vout_right):
    curves = [np.asarray(values, dtype=float) for values in (vin, vout_left, vout_right)]
    if any(values.ndim != 1 for values in curves) or len({len(values) for values in curves}) != 1:
        raise ValueError("vin and both transfer curves must be 1-D and of one length")
    if len(curves[0]) < 3:
        raise ValueError("a transfer curve needs at least 3 points")
    if not all(np.all(np.isfinite(values)) for values in curves):
        raise ValueError("a transfer curve holds a value that is not finite")
    if np.any(np.diff(curves[0]) <= 0):
        raise ValueError("vin does not strictly increase")
    return curves


def separation(vin, vout_left, vout_right):
    """u of curve L minus u of curve R at every p both curves reach: positive in the Q-low lobe."""
    vin, vout_left, vout_right = checked(vin, vout_left, vout_right)

    # curve L is QB = f(Q), curve R is Q = g(QB)
    p_left, u_left = rotated(vin, vout_left)
    p_right, u_right = rotated(vout_right, vin)
    p_right, u_right = p_right[::-1], u_right[::-1]

    # An inverter's gain stays below +1, so p runs one way along each curve.
    if np.any(np.diff(p_left) <= 0) or np.any(np.diff(p_right) <= 0):
        raise ValueError("a transfer curve is not an inverter's (gain reaches +1)")

    # common grid of both curves' corners
    low = max(p_left[0], p_right[0])
    high = min(p_left[-1], p_right[-1])
    if not low < high:
        raise ValueError("the two transfer curves do not overlap")
    grid = np.union1d(p_left, p_right)
    grid = grid[(grid >= low) & (grid <= high)]
    return np.interp(grid, p_left, u_left) - np.interp(grid, p_right, u_right)


def butterfly_snm(vin, vout_left, vout_right):
    """(snm_low_lobe, snm_high_lobe) in volts, from QB = f(Q) and Q = g(QB) sampled on vin."""
    gap = separation(vin, vout_left, vout_right)
    side = np.where(gap > TOUCH, 1, np.where(gap < -TOUCH, -1, 0))

    # splits where the sign goes from the Q-low lobe to the Q-high lobe
    marked = np.flatnonzero(side)
    splits = [(marked[index], marked[index + 1]) for index in range(len(marked) - 1)
              if side[marked[index]] > 0 and side[marked[index + 1]] < 0]

    # Bistable: take the split with the larger smaller lobe. Extra splits only come
    # from curves that run together near the metastable point, and there every split
    # gives nearly the same lobes.
    if splits:
        lobes = [(gap[:last + 1].max(), -gap[first:].min()) for last, first in splits]
        low, high = max(lobes, key=min)
        return float(low / ROOT2), float(high / ROOT2)

    # Monostable: the surviving state keeps its largest square and the missing lobe
    # reports its most negative separation.
    if gap.max() >= -gap.min():
        return float(gap.max() / ROOT2), float(-gap.max() / ROOT2)
    return float(gap.min() / ROOT2), float(-gap.min() / ROOT2)


def hold_snm(vin, vout_left, vout_right):
    """The smaller lobe of the butterfly."""
    return min(butterfly_snm(vin, vout_left, vout_right))
