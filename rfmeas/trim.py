import numpy as np

BITS = 6
STRONGEST = (1 << BITS) - 1


def search(hold):
    """Lowest holding clamp code by successive approximation from 63, then one check step (held)."""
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
    code = STRONGEST
    for bit in reversed(range(BITS)):
        trial = code & ~(1 << bit)
        if held(trial):
            code = trial

    check = held(code)
    return {
        "code": code,
        "held": check,
        "trials": trials,
        "err": code == STRONGEST and not check,
        "floor": code == 0 and check,
    }
