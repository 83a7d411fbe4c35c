import re

import pytest

from rfmeas import macro


def evaluate(lines, stored):
    """Run the 'let' lines on a dictionary of node voltages, as ngspice would on the last time point."""
    words = {}
    for line in lines[:-1]:
        name, expression = re.fullmatch(r"let (w\d+) = (.+)", line).groups()
        expression = re.sub(r"v\(([^)]+)\)\[length\(time\) - 1\]", lambda match: repr(stored[match[1]]), expression)
        expression = expression.replace(" gt ", " > ")
        words[name] = eval(expression, {}, dict(words))
    return words


@pytest.fixture
def schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def volts(words, high=1.2, low=0.6):
    nodes = {}
    for row, word in enumerate(words):
        for column in range(16):
            bit = word >> column & 1
            nodes[f"xcore.xcol{column}.xcell{row}.q"] = high if bit else low
            nodes[f"xcore.xcol{column}.xcell{row}.qb"] = low if bit else high
    return nodes


def test_words_read_back_with_their_bit_order(schematic):
    words = [0x0001, 0x8000, 0xAAAA, 0x5555] + [row * 4097 % 65536 for row in range(4, 16)]
    found = evaluate(macro.stored_words(), volts(words))
    assert [int(found[f"w{row}"]) for row in range(16)] == words


def test_one_flipped_cell_moves_one_bit(schematic):
    words = [0xFFFF] * 16
    nodes = volts(words)
    nodes["xcore.xcol3.xcell7.q"], nodes["xcore.xcol3.xcell7.qb"] = 0.5, 0.9
    found = evaluate(macro.stored_words(), nodes)
    assert int(found["w7"]) == 0xFFF7
    assert int(found["w6"]) == 0xFFFF


def test_every_word_is_printed(schematic):
    assert macro.stored_words()[-1] == "print " + " ".join(f"w{row}" for row in range(16))


def test_a_missing_node_fails(schematic):
    nodes = volts([0] * 16)
    del nodes["xcore.xcol15.xcell15.qb"]
    with pytest.raises(KeyError):
        evaluate(macro.stored_words(), nodes)


def test_every_node_read_is_saved(schematic):
    read = set(re.findall(r"v\(([^)]+)\)\[", " ".join(macro.stored_words())))
    assert read == set(macro.cell_vectors())
    assert len(read) == 512
