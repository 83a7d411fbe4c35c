import numpy as np
import pytest

from rfmeas import rail

VOLTS = np.linspace(0.0, 1.0, 101)


def pushed_settling_at(level):
    # leakage falling with the rail, clamp current rising: net current crosses zero at level
    return 1e-9 * (np.exp(-(VOLTS - level) / 0.1) - 1)


def replica_lost_at(loss):
    q = np.where(VOLTS < loss, 0.9, 0.3 + VOLTS * 0)
    qb = np.where(VOLTS < loss, 0.0 + VOLTS * 0.5, 1.0)
    return q, qb


def test_settles_where_pushed_current_crosses_zero():
    q, qb = replica_lost_at(2.0)
    level, held = rail.settled(VOLTS, pushed_settling_at(0.62), q, qb)
    assert level == pytest.approx(0.62, abs=0.002)
    assert held


def test_replica_lost_below_the_settled_rail_fails_the_trial():
    q, qb = replica_lost_at(0.55)
    level, held = rail.settled(VOLTS, pushed_settling_at(0.62), q, qb)
    assert level == pytest.approx(0.62, abs=0.002)
    assert not held


def test_replica_lost_above_the_settled_rail_holds():
    q, qb = replica_lost_at(0.70)
    assert rail.settled(VOLTS, pushed_settling_at(0.62), q, qb)[1]


def test_loss_rail_interpolated():
    q = 0.8 - VOLTS
    qb = 0.2 + 0 * VOLTS
    assert rail.replica_loss_rail(VOLTS, q, qb) == pytest.approx(0.6, abs=1e-9)


def test_a_sign_swapped_current_is_refused():
    q, qb = replica_lost_at(2.0)
    with pytest.raises(ValueError):
        rail.settled(VOLTS, -pushed_settling_at(0.62), q, qb)


def test_rail_beyond_the_sweep_with_a_lost_replica_is_a_loss():
    q, qb = replica_lost_at(0.5)
    level, held = rail.settled(VOLTS, pushed_settling_at(3.0), q, qb)
    assert level == 1.0 and not held


def test_rail_beyond_the_sweep_with_a_holding_replica_cannot_be_judged():
    q, qb = replica_lost_at(2.0)
    with pytest.raises(ValueError):
        rail.settled(VOLTS, pushed_settling_at(3.0), q, qb)


def test_replica_that_never_held_is_refused():
    with pytest.raises(ValueError):
        rail.replica_loss_rail(VOLTS, 0 * VOLTS, 1 + 0 * VOLTS)


@pytest.mark.parametrize("garble", ["short", "nan", "order"])
def test_garbled_sweeps_fail(garble):
    volts, pushed = VOLTS.copy(), pushed_settling_at(0.5)
    q, qb = replica_lost_at(2.0)
    if garble == "short":
        pushed = pushed[:-1]
    elif garble == "nan":
        pushed[40] = np.nan
    else:
        volts = volts[::-1]
    with pytest.raises(ValueError):
        rail.settled(volts, pushed, q, qb)
