import pytest

from rfmeas.pattern import bits_ok, checkerboard, inverse

BOARD = checkerboard()
EXPECTED = {"checkerboard": BOARD, "inverse": inverse(BOARD)}


def all_reads(expected=EXPECTED):
    return [(name, phase, word, value) for name, pattern in expected.items()
            for phase in ("before", "after") for word, value in enumerate(pattern)]


# PATTERNS

def test_checkerboard_words():
    assert len(BOARD) == 16
    assert BOARD[0] == 0xAAAA
    assert BOARD[1] == 0x5555
    assert BOARD[:4] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    assert BOARD[15] == 0x5555


def test_checkerboard_bits():
    for word in range(16):
        for bit in range(16):
            assert (BOARD[word] >> bit) & 1 == (word + bit) % 2


def test_small_checkerboard():
    assert checkerboard(words=2, bits=4) == [0b1010, 0b0101]


def test_inverse():
    assert inverse(BOARD)[:2] == [0x5555, 0xAAAA]
    assert inverse([0x0000, 0xFFFF, 0x1234]) == [0xFFFF, 0x0000, 0xEDCB]
    assert inverse(inverse(BOARD)) == BOARD


@pytest.mark.parametrize("word", [-1, 0x10000, 1.5, None, "0xAAAA"])
def test_inverse_bad_word_raises(word):
    with pytest.raises(ValueError):
        inverse([0, word])


# BITS_OK

def test_every_bit_right():
    assert bits_ok(EXPECTED, all_reads()) == 512


def test_one_wrong_bit_costs_one():
    reads = all_reads()
    reads[3] = ("checkerboard", "before", 3, BOARD[3] ^ 0x0100)
    assert bits_ok(EXPECTED, reads) == 511


@pytest.mark.parametrize("phase", ["before", "after"])
def test_wrong_in_either_phase(phase):
    reads = [read for read in all_reads() if not (read[0] == "inverse" and read[1] == phase and read[2] == 7)]
    reads.append(("inverse", phase, 7, inverse(BOARD)[7] ^ 0x8001))
    assert bits_ok(EXPECTED, reads) == 510


@pytest.mark.parametrize("phase", ["before", "after"])
def test_unresolved_read_loses_the_word(phase):
    reads = all_reads()
    index = reads.index(("checkerboard", phase, 5, BOARD[5]))
    reads[index] = ("checkerboard", phase, 5, None)
    assert bits_ok(EXPECTED, reads) == 496


@pytest.mark.parametrize("phase", ["before", "after"])
def test_one_phase_alone_counts_nothing(phase):
    reads = [read for read in all_reads() if read[1] == phase]
    assert bits_ok(EXPECTED, reads) == 0


@pytest.mark.parametrize("phase", ["before", "after"])
def test_missing_word_in_one_phase(phase):
    reads = [read for read in all_reads() if not (read[0] == "checkerboard" and read[1] == phase and read[2] == 9)]
    assert bits_ok(EXPECTED, reads) == 496


@pytest.mark.parametrize("order", [0, 1])
def test_repeated_read_must_all_be_right(order):
    good = ("checkerboard", "after", 2, BOARD[2])
    bad = ("checkerboard", "after", 2, BOARD[2] ^ 0x0004)
    extra = [good, bad] if order == 0 else [bad, good]
    assert bits_ok(EXPECTED, all_reads() + extra) == 511


def test_swapped_patterns_count_nothing():
    swapped = {"checkerboard": inverse(BOARD), "inverse": BOARD}
    assert bits_ok(swapped, all_reads()) == 0


def test_no_reads():
    assert bits_ok(EXPECTED, []) == 0


@pytest.mark.parametrize("read", [
    ("march", "before", 0, 0),
    ("checkerboard", "during", 0, BOARD[0]),
    ("checkerboard", "before", 16, 0),
    ("checkerboard", "before", -1, 0),
    ("checkerboard", "before", 0, 0x10000),
    ("checkerboard", "before", 0, -1),
    ("checkerboard", "before", 0, 1.0),
])
def test_garbled_read_raises(read):
    with pytest.raises(ValueError):
        bits_ok(EXPECTED, all_reads() + [read])


def test_garbled_expected_raises():
    with pytest.raises(ValueError):
        bits_ok({"checkerboard": BOARD[:15]}, [])
    with pytest.raises(ValueError):
        bits_ok({"checkerboard": BOARD[:15] + [0x10000]}, [])


# PHASES NAMED PER PATTERN

AFTER_ONLY = {"checkerboard": ("before", "after"), "inverse": ("after",)}


def test_inverse_read_after_the_sleep_alone_counts():
    reads = [read for read in all_reads() if not (read[0] == "inverse" and read[1] == "before")]
    assert bits_ok(EXPECTED, reads, phases=AFTER_ONLY) == 512
    assert bits_ok(EXPECTED, reads) == 256


def test_inverse_before_its_sleep_alone_counts_nothing():
    reads = [read for read in all_reads() if not (read[0] == "inverse" and read[1] == "after")]
    assert bits_ok(EXPECTED, reads, phases=AFTER_ONLY) == 256


def test_wrong_read_in_a_phase_not_needed_still_loses_the_bit():
    reads = [read for read in all_reads() if not (read[0] == "inverse" and read[1] == "before" and read[2] == 3)]
    reads.append(("inverse", "before", 3, inverse(BOARD)[3] ^ 0x0100))
    assert bits_ok(EXPECTED, reads, phases=AFTER_ONLY) == 511


@pytest.mark.parametrize("phases", [{"inverse": ()}, {"inverse": ("during",)}, {"other": ("after",)}])
def test_phases_not_valid(phases):
    with pytest.raises(ValueError):
        bits_ok(EXPECTED, all_reads(), phases=phases)
