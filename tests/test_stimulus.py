import pytest

from rfmeas import stimulus


def test_rising_edge_ramps_over_one_edge_after_its_time():
    points = stimulus.pwl([(0, 0), (1e-9, 1)], vdd=1.2)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 50e-12, 1.2)]


def test_falling_edge_is_a_fall_not_a_rise():
    points = stimulus.pwl([(0, 1), (2e-9, 0)], vdd=1.0)
    assert points[-2] == (2e-9, 1.0) and points[-1][1] == 0.0


def test_repeated_level_adds_no_edge():
    assert len(stimulus.pwl([(0, 1), (1e-9, 1), (2e-9, 0)], vdd=1.0)) == 3


def test_events_out_of_order_are_sorted():
    points = stimulus.pwl([(2e-9, 0), (0, 0), (1e-9, 1)], vdd=1.0)
    assert [v for _, v in points] == [0.0, 0.0, 1.0, 1.0, 0.0]


@pytest.mark.parametrize("events", [[], [(1e-9, 1)], [(0, 0), (1e-9, 2)], [(0, 0), (1e-9, 1), (1.01e-9, 0)]])
def test_bad_events_fail(events):
    with pytest.raises(ValueError):
        stimulus.pwl(events, vdd=1.0)


def test_bus_sets_each_bit():
    pins = stimulus.Pins(["A0", "A1", "A2"])
    pins.set_bus("A", 3, 1e-9, 0b101)
    assert [pins.events[f"A{bit}"][-1][1] for bit in range(3)] == [1, 0, 1]


def test_unknown_pin_fails():
    with pytest.raises(KeyError):
        stimulus.Pins(["A"]).set("B", 1e-9, 1)
