import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def vector_name(name):
    """Lower-case name with the v() that ngspice puts around a bare node."""
    name = "".join(str(name).split()).lower()
    return name if "(" in name else f"v({name})"


def checked(time, volts):
    """Both as float arrays, after checking that they form one waveform."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise ValueError(f"time and volts differ in shape: {time.shape} and {volts.shape}")
    if len(time) < 2:
        raise ValueError("a waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not strictly increase")
    return time, volts


def read_wrdata(path, names):
    """(time, {name: values}) from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # header
    header = [word.lower() for word in lines[0].split()]
    expected = ["time"] + [vector_name(name) for name in names]
    if [header[0]] + [vector_name(word) for word in header[1:]] != expected:
        raise ValueError(f"{path} has columns {header}, expected {expected}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} rows, at least 2 are needed")

    table = np.array(rows)
    time = table[:, 0]
    for column in table.T[1:]:
        checked(time, column)
    return time, {name: table[:, index] for index, name in enumerate(names, start=1)}


def level_at(time, volts, t):
    """Voltage at t, interpolated linearly between samples."""
    time, volts = checked(time, volts)
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"t = {t} lies outside the record {time[0]} to {time[-1]}")
    return float(np.interp(t, time, volts))


def logic_value(level, vdd):
    """1 above 0.7 vdd, 0 below 0.3 vdd, None in between."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd = {vdd} is not a supply voltage")
    if not math.isfinite(level):
        raise ValueError(f"{level} is not a voltage")
    if level > 0.7 * vdd:
        return 1
    if level < 0.3 * vdd:
        return 0
    return None


def logic_at(time, volts, t, vdd):
    """1 above 0.7 vdd, 0 below 0.3 vdd, None in between."""
    return logic_value(level_at(time, volts, t), vdd)


def crossings(time, volts, level, t0, t1):
    """[(time, 'rise' or 'fall')] of every crossing of level within [t0, t1]."""
    time, volts = checked(time, volts)
    if not t0 < t1:
        raise ValueError(f"empty window {t0} to {t1}")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0} to {t1} runs outside the record {time[0]} to {time[-1]}")
    if not math.isfinite(level):
        raise ValueError(f"level = {level} is not finite")

    # window with interpolated ends
    inside = (time > t0) & (time < t1)
    times = np.concatenate(([t0], time[inside], [t1]))
    values = np.concatenate(([np.interp(t0, time, volts)], volts[inside], [np.interp(t1, time, volts)]))

    # Skip samples exactly on the level. A waveform that only touches the level
    # does not cross it, and a flat run on the level counts once.
    side = np.sign(values - level)
    found = []
    last = None
    for index in range(len(times)):
        if side[index] == 0:
            continue
        if last is not None and side[index] != side[last]:
            start, end = last, last + 1
            at = times[start] + (level - values[start]) * (times[end] - times[start]) / (values[end] - values[start])
            found.append((float(at), "rise" if side[index] > 0 else "fall"))
        last = index
    return found


def first_crossing(time, volts, level, t0, edge):
    """Time of the first crossing of level on the given edge after t0."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, volts = checked(time, volts)
    for at, direction in crossings(time, volts, level, t0, time[-1]):
        if direction == edge and at > t0:
            return at
    raise ValueError(f"no {edge} through {level} after {t0}")


def word_at(time, signals, names, t, vdd):
    """Integer whose bit k is the logic level of signals[names[k]], or None if a bit is unresolved."""
    if not names:
        raise ValueError("a word needs at least one bit")
    word = 0
    for bit, name in enumerate(names):
        if name not in signals:
            raise ValueError(f"no signal {name}")
        value = logic_at(time, signals[name], t, vdd)
        if value is None:
            return None
        word |= value << bit
    return word
