import pytest

from rfmodel import rail


def test_step_error_known_answer():
    composed = [0.70 - 0.01 * code for code in range(8)]
    modelled = [value - 0.03 for value in composed]  # a common offset cancels
    modelled[5] -= 0.02  # one step 20 mV too large, the next 20 mV too small
    assert rail.step_error(modelled, composed) == pytest.approx(0.02)


def test_step_error_either_side():
    composed = [0.70 - 0.01 * code for code in range(8)]
    larger, smaller = list(composed), list(composed)
    larger[3] += 0.004
    smaller[6] -= 0.009
    assert rail.step_error(larger, composed) == pytest.approx(0.004)
    assert rail.step_error(smaller, composed) == pytest.approx(0.009)
    assert rail.step_error(composed, smaller) == pytest.approx(0.009)


def test_step_error_skips_codes_that_do_not_settle():
    composed = [0.70 - 0.01 * code for code in range(8)]
    modelled = list(composed)
    modelled[7] = None
    assert rail.step_error(modelled, composed) == pytest.approx(0.0)


def test_step_error_needs_most_codes():
    composed = [0.70 - 0.01 * code for code in range(8)]
    with pytest.raises(ValueError):
        rail.step_error([None] * 6 + composed[6:], composed)


def test_step_error_from_a_first_code():
    composed = [0.70 - 0.01 * code for code in range(8)]
    modelled = list(composed)
    modelled[2] += 0.025
    assert rail.step_error(modelled, composed) == pytest.approx(0.025)
    assert rail.step_error(modelled, composed, first=4) == pytest.approx(0.0)


def test_step_error_garbled():
    composed = [0.70 - 0.01 * code for code in range(8)]
    with pytest.raises(ValueError):
        rail.step_error(composed[:-1], composed)
    with pytest.raises(ValueError):
        rail.step_error(composed, composed, first=8)
    with pytest.raises(TypeError):
        rail.step_error(["a"] * 8, composed)
