from numbers import Integral

PHASES = ("before", "after")


def checkerboard(words=16, bits=16):
    """Word w has bit b = (w + b) % 2, so word 0 reads 0xAAAA."""
    return [sum(((word + bit) % 2) << bit for bit in range(bits)) for word in range(words)]


def inverse(pattern, bits=16):
    """Every bit of every word flipped."""
    full = (1 << bits) - 1
    return [full ^ checked_word(word, bits) for word in pattern]


def checked_word(value, bits):
    if isinstance(value, bool) or not isinstance(value, Integral) or not 0 <= value < 1 << bits:
        raise ValueError(f"{value!r} is not a {bits}-bit word")
    return int(value)


def bits_ok(expected, reads, words=16, bits=16, phases=None):
    """Bits read correctly in every phase that their pattern needs (both, unless phases names fewer for a
    pattern), counted once per (pattern, word, bit). A wrong read in any phase loses the bit."""
    needed = {name: set(PHASES) for name in expected}
    for name, named in (phases or {}).items():
        if name not in expected or not named or not set(named) <= set(PHASES):
            raise ValueError(f"phases {named!r} for pattern {name!r} are not valid")
        needed[name] = set(named)
    for name, pattern in expected.items():
        if len(pattern) != words:
            raise ValueError(f"pattern {name} has {len(pattern)} words, expected {words}")
        for word in pattern:
            checked_word(word, bits)

    # tally every read
    tally = {}
    wrong = set()
    for name, phase, word, value in reads:
        if name not in expected:
            raise ValueError(f"read of unknown pattern {name!r}")
        if phase not in PHASES:
            raise ValueError(f"phase must be 'before' or 'after', not {phase!r}")
        if isinstance(word, bool) or not isinstance(word, Integral) or not 0 <= word < words:
            raise ValueError(f"word {word!r} is outside 0 to {words - 1}")
        if value is not None:
            value = checked_word(value, bits)

        # An unresolved read is wrong in every bit, whatever was written.
        for bit in range(bits):
            key = (name, int(word), bit)
            tally.setdefault(key, set()).add(phase)
            if value is None or (value >> bit) & 1 != (expected[name][word] >> bit) & 1:
                wrong.add(key)

    return sum(1 for key, seen in tally.items() if needed[key[0]] <= seen and key not in wrong)
