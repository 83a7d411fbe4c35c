import math

import pytest

from rfmeas.leakage import leak_ratio_pct, supply_current


# LEAK_RATIO_PCT

def test_ratio():
    assert leak_ratio_pct(2e-9, 10e-9) == pytest.approx(20.0)
    assert leak_ratio_pct(45e-9, 100e-9) == pytest.approx(45.0)
    assert leak_ratio_pct(1e-6, 1e-6) == pytest.approx(100.0)


def test_order_matters():
    assert leak_ratio_pct(3e-9, 12e-9) == pytest.approx(25.0)
    assert leak_ratio_pct(12e-9, 3e-9) == pytest.approx(400.0)


@pytest.mark.parametrize("sleep, ungated", [(110e-9, 10e-9), (1e-6, 1e-9)])
def test_swapped_pair_raises(sleep, ungated):
    with pytest.raises(ValueError):
        leak_ratio_pct(sleep, ungated)


@pytest.mark.parametrize("sleep, ungated", [
    (0.0, 1e-9), (1e-9, 0.0), (-2e-9, 10e-9), (2e-9, -10e-9), (-2e-9, -10e-9),
    (math.nan, 1e-9), (1e-9, math.nan), (math.inf, 1e-9), (1e-9, math.inf),
    (None, 1e-9), (1e-9, "10n"),
])
def test_bad_current_raises(sleep, ungated):
    with pytest.raises(ValueError):
        leak_ratio_pct(sleep, ungated)


# SUPPLY_CURRENT

def test_delivering_supply():
    values = {"i(vdd)": -1.2e-3, "i(vddarray)": -3.5e-9}
    assert supply_current(values, "vdd") == pytest.approx(1.2e-3)
    assert supply_current(values, "VddArray") == pytest.approx(3.5e-9)
    assert supply_current(values, "i(vdd)") == pytest.approx(1.2e-3)


def test_printed_names_without_case():
    assert supply_current({"I(Vdd)": -4e-9}, "vdd") == pytest.approx(4e-9)


def test_tiny_positive_is_tolerated():
    assert supply_current({"i(vdd)": 0.5e-12}, "vdd") == pytest.approx(-0.5e-12, abs=1e-18)


@pytest.mark.parametrize("values", [
    {},
    {"i(vss)": -1e-9},
    {"vdd": -1e-9},
    {"i(vdd)": 2e-12},
    {"i(vdd)": 1e-6},
    {"i(vdd)": math.nan},
    {"i(vdd)": -math.inf},
    {"i(vdd)": None},
])
def test_bad_supply_raises(values):
    with pytest.raises(ValueError):
        supply_current(values, "vdd")


def test_values_not_a_mapping_raises():
    with pytest.raises(ValueError):
        supply_current(None, "vdd")
    with pytest.raises(ValueError):
        supply_current([("i(vdd)", -1e-9)], "vdd")


def test_ratio_from_printed_currents():
    sleep = supply_current({"i(vdd)": -1.5e-9}, "vdd")
    ungated = supply_current({"i(vdd)": -6e-9}, "vdd")
    assert leak_ratio_pct(sleep, ungated) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        leak_ratio_pct(-1.5e-9, -6e-9)
