import re

import pytest

from rfmeas import bench, pattern


@pytest.fixture(autouse=True)
def schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_checkerboard_has_two_column_patterns_of_eight():
    groups = dict(bench.column_groups(pattern.checkerboard()))
    assert len(groups) == 2
    assert groups[tuple((row + 0) % 2 for row in range(16))] == 8
    assert groups[tuple((row + 1) % 2 for row in range(16))] == 8


def test_all_ones_is_one_pattern_of_sixteen():
    assert bench.column_groups([0xFFFF] * 16) == [((1,) * 16, 16)]


def test_one_odd_column_stands_alone():
    words = [0x0000] * 16
    words[3] = 0x0004  # column 2 stores a 1 in row 3
    groups = dict(bench.column_groups(words))
    odd = tuple(int(row == 3) for row in range(16))
    assert groups == {(0,) * 16: 15, odd: 1}


def test_wrong_number_of_words_fails():
    with pytest.raises(ValueError):
        bench.column_groups([0] * 15)


def held_count(lines, volts):
    """Evaluate the 'held' lines on node voltages, as ngspice would."""
    held = 0.0
    for line in lines[1:]:
        count, high, low = re.fullmatch(r"let held = held \+ (\d+) \* \(v\(([^)]+)\) gt v\(([^)]+)\)\)", line).groups()
        held += int(count) * (volts[high] > volts[low])
    return held


def written(groups, flip=()):
    volts = {}
    for column, (bits, _) in enumerate(groups):
        for row, bit in enumerate(bits):
            bit ^= (column, row) in flip
            volts[bench.cell_node(column, row, "q")] = 1.2 if bit else 0.6
            volts[bench.cell_node(column, row, "qb")] = 0.6 if bit else 1.2
    return volts


def test_written_cells_count_every_cell_of_the_array():
    groups = bench.column_groups(pattern.checkerboard())
    assert held_count(bench.written_cells(groups), written(groups)) == 256


def test_one_flipped_cell_costs_its_column_count():
    words = [0x0000] * 16
    words[3] = 0x0004
    groups = bench.column_groups(words)
    single = next(column for column, (_, count) in enumerate(groups) if count == 1)
    many = 1 - single
    assert held_count(bench.written_cells(groups), written(groups, {(single, 3)})) == 255
    assert held_count(bench.written_cells(groups), written(groups, {(many, 3)})) == 241


def test_written_state_follows_the_stored_bit():
    groups = bench.column_groups([0xFFFF] * 16)
    volts = written(groups)
    inverse = {node: (0.6 if value > 1 else 1.2) for node, value in volts.items()}
    assert held_count(bench.written_cells(groups), inverse) == 0
