import numpy as np

BITS = 8
STRONGEST = (1 << BITS) - 1


def search(hold, bits=BITS):
    """Lowest holding clamp code by successive approximation from the strongest, then one check step (held)."""
    trials = []

    def held(code):
        try:
            answer = hold(code)
        except Exception as error:
            raise ValueError(f"hold({code}) failed: {error}") from error
        if not isinstance(answer, (bool, np.bool_)):
            raise ValueError(f"hold({code}) returned {answer!r}, not a bool")
        trials.append((code, bool(answer)))
        return bool(answer)

    # clear each bit that still holds, highest first
    strongest = (1 << bits) - 1
    code = strongest
    for bit in reversed(range(bits)):
        trial = code & ~(1 << bit)
        if held(trial):
            code = trial

    check = held(code)
    return {
        "code": code,
        "held": check,
        "trials": trials,
        "err": code == strongest and not check,
        "floor": code == 0 and check,
    }
