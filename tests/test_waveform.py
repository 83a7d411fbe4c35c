import math
from pathlib import Path

import numpy as np
import pytest

from rfmeas.waveform import crossings, first_crossing, level_at, logic_at, read_wrdata, word_at

CASES = Path(__file__).parent / "cases"

# triangle 0 -> 1 -> 0 -> 1 -> 0 at 1 s a side
TIME = np.arange(5.0)
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def rc_step():
    return read_wrdata(CASES / "rc_step.txt", ["v(in)", "v(out)"])


# READ_WRDATA

def test_read_ngspice_file():
    time, signals = rc_step()
    assert len(time) == 67
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert signals["v(in)"][-1] == pytest.approx(1.2)
    assert signals["v(out)"][-1] == pytest.approx(1.2 * (1 - math.exp(-(5 - 1.025))), abs=2e-3)


def test_names_match_without_case():
    time, signals = read_wrdata(CASES / "rc_step.txt", ["V(IN)", "out"])
    assert set(signals) == {"V(IN)", "out"}
    assert signals["out"][-1] < signals["V(IN)"][-1]


@pytest.mark.parametrize("names", [["v(out)", "v(in)"], ["v(in)"], ["v(in)", "v(out)", "v(x)"], ["v(in)", "v(net)"]])
def test_wrong_names_raise(names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "rc_step.txt", names)


@pytest.mark.parametrize("case", ["rc_step_scales.txt", "wrdata_nan.txt", "wrdata_time_back.txt",
                                  "wrdata_time_repeat.txt", "wrdata_one_row.txt", "wrdata_short_row.txt",
                                  "wrdata_no_header.txt", "wrdata_text.txt", "wrdata_empty.txt"])
def test_garbled_file_raises(case):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, ["v(in)", "v(out)"])


def test_missing_file_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "no_such_file.txt", ["v(in)", "v(out)"])


# LEVEL_AT AND LOGIC_AT

def test_level_interpolates():
    assert level_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    assert level_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 0.25) == pytest.approx(0.25)
    assert level_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 2.0) == pytest.approx(3.0)


@pytest.mark.parametrize("t", [-0.1, 2.1, math.nan])
def test_level_outside_record_raises(t):
    with pytest.raises(ValueError):
        level_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], t)


@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 3.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 3.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 3.0]),
    ([0.0, 1.0, 2.0], [0.0, math.inf, 3.0]),
    ([1.0], [0.0]),
])
def test_garbled_waveform_raises(time, volts):
    with pytest.raises(ValueError):
        level_at(time, volts, 0.5)
    with pytest.raises(ValueError):
        crossings(time, volts, 0.5, 0.0, 1.0)


@pytest.mark.parametrize("level, bit", [(0.85, 1), (0.83, None), (0.6, None), (0.37, None), (0.35, 0), (0.0, 0),
                                        (1.2, 1)])
def test_logic_thresholds(level, bit):
    assert logic_at([0.0, 1.0], [level, level], 0.5, 1.2) == bit


@pytest.mark.parametrize("vdd", [0.0, -1.2, math.nan])
def test_logic_bad_vdd_raises(vdd):
    with pytest.raises(ValueError):
        logic_at([0.0, 1.0], [1.0, 1.0], 0.5, vdd)


# CROSSINGS

def test_crossings_of_triangle():
    found = crossings(TIME, TRIANGLE, 0.25, 0.0, 4.0)
    assert [edge for _, edge in found] == ["rise", "fall", "rise", "fall"]
    assert [at for at, _ in found] == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_crossings_in_window():
    found = crossings(TIME, TRIANGLE, 0.25, 0.5, 2.1)
    assert found == [(pytest.approx(1.75), "fall")]
    found = crossings(TIME, TRIANGLE, 0.25, 1.0, 3.0)
    assert found == [(pytest.approx(1.75), "fall"), (pytest.approx(2.25), "rise")]


def test_touch_is_not_a_crossing():
    assert crossings(TIME, [0.0, 0.5, 0.0, 0.5, 0.0], 0.5, 0.0, 4.0) == []
    assert crossings(TIME, [0.0, 0.5, 0.5, 1.0, 1.0], 0.5, 0.0, 4.0) == [(1.0, "rise")]
    assert crossings(TIME, [1.0, 0.5, 0.5, 0.5, 0.0], 0.5, 0.0, 4.0) == [(1.0, "fall")]


@pytest.mark.parametrize("t0, t1", [(2.0, 2.0), (3.0, 1.0), (-1.0, 2.0), (1.0, 4.5), (5.0, 6.0)])
def test_bad_window_raises(t0, t1):
    with pytest.raises(ValueError):
        crossings(TIME, TRIANGLE, 0.25, t0, t1)


def test_rc_step_crossings():
    time, signals = rc_step()
    assert first_crossing(time, signals["v(in)"], 0.6, 0.0, "rise") == pytest.approx(1.025e-9, abs=1e-15)

    # 50% of a 1 ns RC driven by a 50 ps ramp from 1 ns: 1 ns + tau ln(2 (exp(0.05) - 1) / 0.05)
    expected = 1e-9 + 1e-9 * math.log(2 * (math.exp(0.05) - 1) / 0.05)
    assert first_crossing(time, signals["v(out)"], 0.6, 0.0, "rise") == pytest.approx(expected, abs=10e-12)
    assert crossings(time, signals["v(out)"], 0.6, 0.0, 5e-9) == [(pytest.approx(expected, abs=10e-12), "rise")]
    with pytest.raises(ValueError):
        first_crossing(time, signals["v(out)"], 0.6, 0.0, "fall")


# FIRST_CROSSING

def test_first_crossing_by_edge():
    assert first_crossing(TIME, TRIANGLE, 0.25, 0.0, "rise") == pytest.approx(0.25)
    assert first_crossing(TIME, TRIANGLE, 0.25, 0.0, "fall") == pytest.approx(1.75)
    assert first_crossing(TIME, TRIANGLE, 0.25, 2.0, "fall") == pytest.approx(3.75)
    assert first_crossing(TIME, TRIANGLE, 0.25, 1.8, "rise") == pytest.approx(2.25)


def test_first_crossing_none_raises():
    with pytest.raises(ValueError):
        first_crossing(TIME, TRIANGLE, 0.25, 3.8, "rise")
    with pytest.raises(ValueError):
        first_crossing(TIME, TRIANGLE, 2.0, 0.0, "rise")
    with pytest.raises(ValueError):
        first_crossing(TIME, TRIANGLE, 0.25, 0.0, "up")


# WORD_AT

def test_word_bit_order():
    time = [0.0, 1.0]
    signals = {"d0": [1.2, 1.2], "d1": [0.0, 0.0], "d2": [0.0, 0.0], "d3": [1.1, 1.1]}
    assert word_at(time, signals, ["d0", "d1", "d2", "d3"], 0.5, 1.2) == 0b1001
    signals["d3"] = [0.1, 0.1]
    assert word_at(time, signals, ["d0", "d1", "d2", "d3"], 0.5, 1.2) == 0b0001
    assert word_at(time, signals, ["d3", "d2", "d1", "d0"], 0.5, 1.2) == 0b1000


def test_word_reads_at_its_time():
    time = [0.0, 1.0, 2.0]
    signals = {"d0": [0.0, 0.0, 1.2], "d1": [1.2, 1.2, 0.0]}
    assert word_at(time, signals, ["d0", "d1"], 0.5, 1.2) == 0b10
    assert word_at(time, signals, ["d0", "d1"], 1.9, 1.2) == 0b01


def test_word_unresolved_bit():
    signals = {"d0": [1.2, 1.2], "d1": [0.6, 0.6]}
    assert word_at([0.0, 1.0], signals, ["d0", "d1"], 0.5, 1.2) is None


def test_word_bad_input_raises():
    signals = {"d0": [1.2, 1.2]}
    with pytest.raises(ValueError):
        word_at([0.0, 1.0], signals, ["d0", "d1"], 0.5, 1.2)
    with pytest.raises(ValueError):
        word_at([0.0, 1.0], signals, [], 0.5, 1.2)
    with pytest.raises(ValueError):
        word_at([0.0, 1.0], signals, ["d0"], 1.5, 1.2)
