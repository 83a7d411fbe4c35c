from functools import partial

import numpy as np
import pytest

from rfmeas import trim

# The known sequences below are those of a six-bit search; the last test runs the product's width.
search = partial(trim.search, bits=6)


def threshold(lowest):
    """Predicate of a replica that holds at every code from lowest up."""
    return lambda code: code >= lowest


def recorder(lowest):
    calls = []

    def hold(code):
        calls.append(code)
        return code >= lowest
    return hold, calls


# RESULT

@pytest.mark.parametrize("lowest, code, err, floor", [
    (0, 0, False, True),
    (1, 1, False, False),
    (40, 40, False, False),
    (62, 62, False, False),
    (63, 63, False, False),
    (64, 63, True, False),
])
def test_threshold(lowest, code, err, floor):
    result = search(threshold(lowest))
    assert result["code"] == code
    assert result["err"] is err
    assert result["floor"] is floor
    assert result["trials"][-1] == (code, not err)


def test_every_threshold():
    for lowest in range(64):
        result = search(threshold(lowest))
        assert result["code"] == lowest
        assert not result["err"]


def test_never_holds():
    result = search(lambda code: False)
    assert result["code"] == 63
    assert result["err"] is True
    assert result["floor"] is False
    assert [held for _, held in result["trials"]] == [False] * 7


# TRIAL SEQUENCE

def test_trials_for_forty():
    hold, calls = recorder(40)
    result = search(hold)
    assert calls == [31, 47, 39, 43, 41, 40, 40]
    assert result["trials"] == [(31, False), (47, True), (39, False), (43, True), (41, True), (40, True), (40, True)]


@pytest.mark.parametrize("lowest, expected", [
    (0, [31, 15, 7, 3, 1, 0, 0]),
    (64, [31, 47, 55, 59, 61, 62, 63]),
    (32, [31, 47, 39, 35, 33, 32, 32]),
    (31, [31, 15, 23, 27, 29, 30, 31]),
])
def test_seven_calls(lowest, expected):
    hold, calls = recorder(lowest)
    search(hold)
    assert calls == expected


def test_numpy_bool_accepted():
    result = search(lambda code: np.int64(code) >= 40)
    assert result["code"] == 40


def test_failed_check_is_reported():
    # A replica that holds at 40 in the search and loses it in the check.
    answers = iter([False, True, False, True, True, True, False])
    result = search(lambda code: next(answers))
    assert result["code"] == 40
    assert result["held"] is False
    assert result["err"] is False
    assert result["trials"][-1] == (40, False)


@pytest.mark.parametrize("lowest", [0, 40, 64])
def test_held_is_the_check(lowest):
    result = search(threshold(lowest))
    assert result["held"] is (lowest < 64)


# BROKEN PREDICATE

def raises_at(bad):
    def hold(code):
        if code == bad:
            raise RuntimeError("ngspice exit code 1")
        return code >= 40
    return hold


@pytest.mark.parametrize("bad", [31, 40])
def test_predicate_raising(bad):
    with pytest.raises(ValueError):
        search(raises_at(bad))


@pytest.mark.parametrize("answer", [None, 1, 0, 1.0, "True", np.array([True, True])])
def test_predicate_not_bool(answer):
    with pytest.raises(ValueError):
        search(lambda code: answer)


def test_predicate_not_bool_at_check():
    calls = []

    def hold(code):
        calls.append(code)
        return None if len(calls) == 7 else code >= 40
    with pytest.raises(ValueError):
        search(hold)


def test_every_threshold_at_the_product_width():
    strongest = (1 << trim.BITS) - 1
    for lowest in range(strongest + 2):
        result = trim.search(threshold(lowest))
        assert result["code"] == min(lowest, strongest)
        assert result["err"] is (lowest > strongest)
        assert len(result["trials"]) == trim.BITS + 1
