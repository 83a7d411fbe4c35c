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


FINE = np.linspace(0.0, 1.0, 1001)


def replica_folding_at(fold, volts=FINE):
    q = np.where(volts < fold, 0.9, 0.3)
    qb = np.where(volts < fold, 0.1, 1.0)
    return q, qb


def test_holding_push_continues_the_line_above_the_fold():
    # a push falling 1 nA/V that loses a third of itself where the replica folds at 0.6 V
    line = 1e-9 * (1.0 - FINE)
    stepped = np.where(FINE < 0.6, line, line * 2 / 3)
    q, qb = replica_folding_at(0.6)
    holding, fold = rail.holding_push(FINE, stepped, q, qb)
    assert 0.599 <= fold <= 0.6
    assert holding[FINE > 0.6] == pytest.approx(line[FINE > 0.6], rel=1e-9)
    assert holding[FINE < 0.59] == pytest.approx(line[FINE < 0.59], rel=1e-12)


def test_holding_push_moves_the_settled_rail_past_the_fold():
    # Net of the clamp, the array pushes 1 nA/V down to zero at 0.65 V with the replica holding, and 0.1 nA
    # less once the replica has folded at 0.6 V. With the replica holding the rail settles at 0.65 V, past
    # the fold, so the replica is lost; the stepped curve would settle it at the fold instead.
    line = 1e-9 * (0.65 - FINE) + 0.3e-9
    stepped = np.where(FINE < 0.6, line, line - 0.1e-9)
    q, qb = replica_folding_at(0.6)
    holding, _ = rail.holding_push(FINE, stepped, q, qb)
    assert rail.settled_rail(FINE, holding - 0.3e-9) == pytest.approx(0.65, abs=1e-3)
    assert rail.settled_rail(FINE, stepped - 0.3e-9) == pytest.approx(0.6, abs=2e-3)


def test_holding_push_unchanged_where_the_replica_holds():
    push = 1e-9 * (1.0 - FINE)
    q, qb = replica_folding_at(2.0)
    holding, fold = rail.holding_push(FINE, push, q, qb)
    assert fold is None
    assert np.array_equal(holding, push)


def test_holding_push_needs_points_below_the_fold():
    push = 1e-9 * (1.0 - FINE)
    q, qb = replica_folding_at(0.6)
    with pytest.raises(ValueError):
        rail.holding_push(FINE, push, q, qb, fit=(0.0005, 0.0001))


@pytest.mark.parametrize("garble", ["short", "nan", "lost_at_start"])
def test_holding_push_refuses_garbled_ramps(garble):
    push = 1e-9 * (1.0 - FINE)
    q, qb = replica_folding_at(0.6)
    if garble == "short":
        push = push[:-1]
    elif garble == "nan":
        q = q.copy()
        q[10] = np.nan
    else:
        q, qb = qb, q
    with pytest.raises(ValueError):
        rail.holding_push(FINE, push, q, qb)
