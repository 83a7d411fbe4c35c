"""The calibration search of rf_cal on the model, with its trial sleep, and the ripple after it."""
import math
import re
from pathlib import Path

import numpy as np

from rfmeas import trim

PERIOD = 10e-9
WAIT_FACTOR = 3
TRIAL_OVERHEAD = 5  # cycles of a trial besides its sleep: replica write, wake, three with DET_EN high
TRIALS = trim.BITS + 1


def search(rail, wait):
    """rf_cal's search (clear each bit of 255 that still holds, highest first, then check) on a Rail."""
    return trim.search(lambda code: bool(rail.held(code, wait)))


def holds_table(rail, wait):
    return [int(rail.held(code, wait)) for code in range(1 << trim.BITS)]


def wait_log2_needed(settle):
    if not settle > 0 or not math.isfinite(settle):
        raise ValueError(f"settling time {settle!r} is not a positive number")
    return max(0, math.ceil(math.log2(WAIT_FACTOR * settle / PERIOD)))


def wait_seconds(wait_log2):
    return (1 << wait_log2) * PERIOD


def calibration_time(wait_log2):
    return TRIALS * ((1 << wait_log2) + TRIAL_OVERHEAD) * PERIOD


def declared_wait_log2(path):
    """The default of parameter WAIT_LOG2 in rf_cal's source."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, so the declared WAIT_LOG2 is unknown")
    found = re.findall(r"\bparameter\b[^;,)]*?\bWAIT_LOG2\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path} declares WAIT_LOG2 {len(found)} times, not once")
    return int(found[0])


def ripple(rails, snm, code, wait):
    """How a VDD step after calibration bears on the code: for each stepped supply in rails ({vdd: Rail}),
    the code the search would now find minus code, the rail at code, and the hold SNM there (snm(vdd, rail))."""
    found = {}
    for level, rail in rails.items():
        moved = search(rail, wait)["code"]
        settled = rail.settled(code)
        margin = snm(level, settled) if settled is not None else -np.inf
        found[level] = {"code_error": moved - code, "rail": settled, "snm": margin}
    return found
