import math

import numpy as np
import pytest

from rfmeas.snm import butterfly_snm, hold_snm


def step(vin, vdd, trip):
    """Ideal inverter with rails 0 and vdd."""
    return np.where(vin < trip, vdd, 0.0)


def linear(vin, vdd, gain, shift=0.0):
    """Inverter of gain -gain through (vdd/2 + shift, vdd/2), clipped at the rails."""
    return np.clip(vdd / 2 - gain * (vin - vdd / 2 - shift), 0.0, vdd)


def corner(vdd, gain):
    """Square side of a symmetric pair of linear inverters."""
    return vdd / 2 * (1 - 1 / gain)


# IDEAL INVERTERS

@pytest.mark.parametrize("vdd", [1.0, 1.2, 1.08])
def test_ideal_pair_gives_half_supply(vdd):
    vin = np.linspace(0.0, vdd, 1201)
    low, high = butterfly_snm(vin, step(vin, vdd, vdd / 2), step(vin, vdd, vdd / 2))
    assert low == pytest.approx(vdd / 2, abs=2e-3)
    assert high == pytest.approx(vdd / 2, abs=2e-3)


def test_ideal_pair_at_one_volt():
    vin = np.linspace(0.0, 1.0, 1001)
    curve = step(vin, 1.0, 0.5)
    assert hold_snm(vin, curve, curve) == pytest.approx(0.5, abs=2e-3)


# LINEAR-GAIN INVERTERS

@pytest.mark.parametrize("vdd, gain", [(1.2, 4.0), (1.2, 8.0), (1.0, 2.0), (1.08, 5.0)])
def test_linear_pair(vdd, gain):
    vin = np.linspace(0.0, vdd, 241)
    curve = linear(vin, vdd, gain)
    low, high = butterfly_snm(vin, curve, curve)
    assert low == pytest.approx(corner(vdd, gain), abs=1e-9)
    assert high == pytest.approx(corner(vdd, gain), abs=1e-9)


def test_grid_need_not_start_at_zero():
    vin = np.linspace(-0.12, 1.32, 289)
    curve = linear(vin, 1.2, 4.0)
    assert hold_snm(vin, curve, curve) == pytest.approx(0.45, abs=1e-9)


# ASYMMETRIC PAIRS

@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_ideal_shifted_trip(shift):
    vin = np.linspace(0.0, 1.2, 1201)
    shifted = step(vin, 1.2, 0.6 + shift)
    plain = step(vin, 1.2, 0.6)
    low, high = butterfly_snm(vin, shifted, plain)
    assert low == pytest.approx(0.6 - max(-shift, 0), abs=2e-3)
    assert high == pytest.approx(0.6 - max(shift, 0), abs=2e-3)
    assert hold_snm(vin, shifted, plain) == pytest.approx(0.5, abs=2e-3)


def test_linear_shift_in_both_orders():
    # Curve L shifted right by d: the Q-low lobe grows by d/(k+1), the Q-high lobe shrinks by kd/(k+1).
    vdd, gain, shift = 1.2, 4.0, 0.1
    vin = np.linspace(0.0, vdd, 241)
    shifted = linear(vin, vdd, gain, shift)
    plain = linear(vin, vdd, gain)
    larger = corner(vdd, gain) + shift / (gain + 1)
    smaller = corner(vdd, gain) - gain * shift / (gain + 1)
    assert (larger, smaller) == pytest.approx((0.47, 0.37))

    low, high = butterfly_snm(vin, shifted, plain)
    assert (low, high) == pytest.approx((larger, smaller), abs=1e-9)
    assert low - high == pytest.approx(shift, abs=1e-9)
    assert hold_snm(vin, shifted, plain) == pytest.approx(smaller, abs=1e-9)

    low, high = butterfly_snm(vin, plain, shifted)
    assert (low, high) == pytest.approx((smaller, larger), abs=1e-9)
    assert hold_snm(vin, plain, shifted) == pytest.approx(smaller, abs=1e-9)


# MONOSTABLE PAIRS

@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_monostable_pair(shift):
    vdd = 1.2
    vin = np.linspace(0.0, vdd, 241)
    shifted = linear(vin, vdd, 2.0, shift)
    plain = linear(vin, vdd, 2.0)
    low, high = butterfly_snm(vin, shifted, plain)
    surviving, missing = (low, high) if shift > 0 else (high, low)
    assert surviving > 0.1
    assert missing <= 0
    assert hold_snm(vin, shifted, plain) <= 0
    assert hold_snm(vin, plain, shifted) <= 0


@pytest.mark.parametrize("noise", [0.0, 5e-8])
def test_gain_one_pair_has_no_margin(noise):
    # Both curves lie on Q + QB = vdd. Rounding or solver noise must not open a lobe.
    vin = np.linspace(0.0, 1.2, 241)
    wobble = noise * np.where(np.arange(len(vin)) % 2, 1.0, -1.0)
    margin = hold_snm(vin, linear(vin, 1.2, 1.0) + wobble, linear(vin, 1.2, 1.0))
    assert -1e-6 < margin <= 0


def test_smooth_curves():
    # Rails are approached but never reached, so the curves do not meet at the corners.
    vdd = 1.2
    vin = np.linspace(0.0, vdd, 601)

    def smooth(shift):
        return vdd / 2 * (1 - np.tanh(8 * (vin - vdd / 2 - shift)))

    low, high = butterfly_snm(vin, smooth(0.0), smooth(0.0))
    assert low == pytest.approx(high, abs=1e-9)
    assert 0.3 < low < 0.6
    low, high = butterfly_snm(vin, smooth(0.05), smooth(0.0))
    assert 0 < high < low
    assert low - high == pytest.approx(0.05, abs=0.02)
    assert hold_snm(vin, smooth(0.6), smooth(0.0)) <= 0
    assert hold_snm(vin, smooth(0.0), smooth(-0.6)) <= 0


# GARBLED INPUT

def garbled():
    vin = np.linspace(0.0, 1.2, 241)
    curve = linear(vin, 1.2, 4.0)
    with_nan = curve.copy()
    with_nan[100] = math.nan
    with_inf = curve.copy()
    with_inf[3] = math.inf
    backwards = vin.copy()
    backwards[[50, 51]] = backwards[[51, 50]]
    flat = vin.copy()
    flat[51] = flat[50]
    return [
        (vin, curve, curve[:-1]),
        (vin[:-1], curve, curve),
        (vin[::-1], curve, curve),
        (backwards, curve, curve),
        (flat, curve, curve),
        (vin, with_nan, curve),
        (vin, curve, with_inf),
        (vin[:2], curve[:2], curve[:2]),
        (vin, vin, curve),
        (vin, curve, np.full_like(vin, 0.6) + vin),
        (vin, np.stack([curve, curve]), curve),
    ]


@pytest.mark.parametrize("case", range(len(garbled())))
def test_garbled_raises(case):
    with pytest.raises(ValueError):
        butterfly_snm(*garbled()[case])
    with pytest.raises(ValueError):
        hold_snm(*garbled()[case])
