import math
from collections.abc import Mapping

# Larger than this, a sleep current against its ungated one can only be a swapped pair.
SWAP_RATIO = 10

# A supply that delivers current reads at most this far above zero.
ABSORB_LIMIT = 1e-12


def current(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} = {value} is not finite")
    return value


def leak_ratio_pct(i_sleep, i_ungated):
    """Sleep current over ungated current from VDD, in percent."""
    i_sleep = current(i_sleep, "sleep current")
    i_ungated = current(i_ungated, "ungated current")
    if i_sleep <= 0 or i_ungated <= 0:
        raise ValueError(f"currents must be positive magnitudes: sleep {i_sleep}, ungated {i_ungated}")
    if i_sleep > SWAP_RATIO * i_ungated:
        raise ValueError(f"sleep current {i_sleep} exceeds {SWAP_RATIO} times the ungated {i_ungated}")
    return 100 * i_sleep / i_ungated


def supply_current(values, name):
    """Current drawn from supply source name, from its printed i(name)."""
    if not isinstance(values, Mapping):
        raise ValueError(f"values must map printed names to numbers, not {type(values).__name__}")
    bare = "".join(str(name).split()).lower()
    if bare.startswith("i(") and bare.endswith(")"):
        bare = bare[2:-1]
    key = f"i({bare})"
    found = {str(label).lower(): value for label, value in values.items()}
    if key not in found:
        raise ValueError(f"no value for {key}")
    value = current(found[key], key)

    # ngspice counts a source's branch current into its + terminal, so a delivering supply reads negative.
    if value > ABSORB_LIMIT:
        raise ValueError(f"{key} = {value} A, the source absorbs current")
    return -value
