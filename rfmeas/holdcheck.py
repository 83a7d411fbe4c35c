"""rf_cal_hold at transistor level against the RTL hold: vectors from Icarus replayed in ngspice."""
import re
import subprocess
from pathlib import Path

import numpy as np

from rfmeas import bench, cosim, spice, waveform

VECTORS_TB = bench.ROOT / "rtl/tb/rf_cal_hold_vectors_tb.sv"
PERIOD = 10e-9
FIRST_RISE = 5e-9
COMPARE_BEFORE = 2.5e-9  # outputs are compared this long before each rising edge, where every level has settled
EDGE = 50e-12
# After the vectors CLK stays low and the inputs hold until every internal node has settled: over 2 us the
# current still fell by 10% (tt and ss). A source of breakpoints every 1 ns keeps the steps short through the
# vectors, since with the 0.5 ms steps that the quiet stretch allows, the status latch took a wrong level where
# SEQ_READY fell (tt, 1365 ns) and a run at ss ended with CAL_DONE and SLEEP low.
QUIET = 10e-3
VECTOR_STEP = 1e-9
SETTLED = 0.05  # the supply current may move by at most this fraction over the last half of the quiet stretch


class HoldError(RuntimeError):
    pass


def expand(names):
    """Port names from the header, a bus NAME[7:0] giving NAME7 down to NAME0."""
    found = []
    for name in names:
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if match:
            high, low = int(match[2]), int(match[3])
            found += [f"{match[1]}{bit}" for bit in range(high, low - 1, -1)]
        else:
            found.append(name)
    return found


def read_vectors(text):
    """(input names, output names, [(time in s, {name: 0 or 1})]) from the vectors bench's output. A missing
    header, a short or unknown bit, or time that does not increase raises."""
    headers = [line.split()[1:] for line in text.splitlines() if line.startswith("HOLD_PORTS ")]
    if len(headers) != 1 or "|" not in headers[0]:
        raise HoldError("expected one HOLD_PORTS line with inputs | outputs")
    split = headers[0].index("|")
    inputs, outputs = expand(headers[0][:split]), expand(headers[0][split + 1:])
    rows = []
    for line in text.splitlines():
        if not line.startswith("V "):
            continue
        words = line.split()
        if len(words) != 4 or len(words[2]) != len(inputs) or len(words[3]) != len(outputs):
            raise HoldError(f"vector line of the wrong shape: {line!r}")
        if not set(words[2] + words[3]) <= {"0", "1"}:
            raise HoldError(f"unknown level in {line!r}")
        time = int(words[1]) * 1e-12
        if rows and time <= rows[-1][0]:
            raise HoldError(f"time does not increase at {line!r}")
        levels = dict(zip(inputs + outputs, map(int, words[2] + words[3])))
        rows.append((time, levels))
    if len(rows) < 2:
        raise HoldError("fewer than two vectors")
    return inputs, outputs, rows


def source_lines(inputs, rows, level):
    """A PWL source for every input but CLK, each change placed at its vector's time, and CLK from its own
    period, so that data always follows the clock edge as from a flop."""
    lines = []
    end = rows[-1][0]
    clock = ["0 0"]
    time = FIRST_RISE
    while time + PERIOD / 2 < end:
        clock += [f"{time:.5g} 0", f"{time + EDGE:.5g} {level}", f"{time + PERIOD / 2:.5g} {level}",
                  f"{time + PERIOD / 2 + EDGE:.5g} 0"]
        time += PERIOD
    lines.append(f"Vin_CLK in_CLK 0 PWL({' '.join(clock)})")
    for name in inputs:
        if name == "CLK":
            continue
        points = [f"0 {level * rows[0][1][name]}"]
        for (before, old), (at, new) in zip(rows, rows[1:]):
            if new[name] != old[name]:
                points += [f"{at - EDGE:.5g} {level * old[name]}", f"{at:.5g} {level * new[name]}"]
        lines.append(f"Vin_{name} in_{name} 0 PWL({' '.join(points)})")
    return lines


def step_lines(end, step=VECTOR_STEP):
    """A source with a corner every step up to end, each of them a breakpoint that bounds the time step."""
    count = int(round(end / step))
    points = " ".join(f"{index * step:.5g} {0.001 * (index % 2)}" for index in range(count + 1))
    return [f"Vsteps steps 0 PWL({points})"]


def compare_times(rows):
    """Vector times just ahead of each rising edge, where the outputs are compared."""
    times = {round(time * 1e12) for time, _ in rows}
    found = []
    edge = FIRST_RISE
    while edge < rows[-1][0]:
        at = round((edge - COMPARE_BEFORE) * 1e12)
        if at in times:
            found.append(at * 1e-12)
        edge += PERIOD
    if not found:
        raise HoldError("no vector falls before a rising edge")
    return found


def mismatches(outputs, rows, time, signals, level):
    """[(time, output, expected, seen)] where the transistor hold differs from the RTL at the compare times;
    a level between 0.3 and 0.7 of the supply counts as a mismatch."""
    by_time = {round(at * 1e12): levels for at, levels in rows}
    found = []
    for at in compare_times(rows):
        expected = by_time[round(at * 1e12)]
        for name in outputs:
            seen = waveform.logic_at(time, signals[name], at, level)
            if seen != expected[name]:
                found.append((at, name, expected[name], seen))
    return found


def settled_current(time, amps, start):
    """Current delivered at the end of the record, which must have moved by at most SETTLED since start."""
    time = np.asarray(time, dtype=float)
    amps = -np.asarray(amps, dtype=float)
    if not np.all(np.isfinite(amps)) or time[-1] <= start:
        raise HoldError("no current record over the quiet stretch")
    end, before = float(amps[-1]), float(np.interp(start, time, amps))
    if end <= 0:
        raise HoldError(f"the hold takes current back at the end ({end:.3g} A)")
    if abs(end - before) > SETTLED * end:
        raise HoldError(f"the hold's current moved from {before:.3g} to {end:.3g} A over the quiet stretch")
    return end


def hold_pins(text=None):
    """rf_cal_hold's pins in the order of its .subckt line."""
    if text is None:
        text = (bench.ROOT / "spice/rf_cal_hold.sp").read_text()
    order = [line for line in text.splitlines() if line.startswith(".subckt rf_cal_hold ")]
    if len(order) != 1:
        raise HoldError("spice/rf_cal_hold.sp holds no rf_cal_hold")
    return order[0].split()[2:]


def vectors(folder):
    """The vectors bench compiled and run in Icarus; its output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "rf_cal_hold_vectors_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", *cosim.cell_model_flags(), "-o", str(program),
                           *map(str, cosim.SOURCES), str(VECTORS_TB)], capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise HoldError(f"iverilog failed: {cosim.errors(done.stdout + done.stderr)[:300]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    (folder / "vectors.txt").write_text(done.stdout)
    if done.returncode != 0:
        raise HoldError("vvp failed on the vectors bench")
    return done.stdout


def run(folder=None):
    folder = Path(folder or bench.folder())
    level = bench.vdd()
    inputs, outputs, rows = read_vectors(vectors(folder))
    pins = hold_pins()
    nodes = {name: f"in_{name}" for name in inputs} | {name: name for name in outputs} | {"VDD": "VDDH", "VSS": "VSS"}
    missing = [pin for pin in pins if pin not in nodes]
    if missing:
        raise HoldError(f"no vector for the pins {', '.join(missing)}")
    saved = [f"v({name})" for name in outputs] + ["i(vhold)"]

    def simulate(name, stop, step):
        body = [f".include {bench.ROOT}/spice/rf_cal_keep.sp", f".include {bench.ROOT}/spice/rf_cal_hold.sp",
                "Vss VSS 0 0", f"Vhold VDDH 0 {level}", *source_lines(inputs, rows, level), *step_lines(rows[-1][0]),
                f"Xhold {' '.join(nodes[pin] for pin in pins)} rf_cal_hold", bench.GEAR,
                ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
                f"tran 20p {stop:.5g} 0 {step:.4g}", f"wrdata {name}.txt " + " ".join(saved), ".endc"]
        spice.run(bench.deck(f"rf_cal hold against the RTL's vectors, {name}", body), folder, name)
        return waveform.read_wrdata(folder / f"{name}.txt", outputs + ["i(vhold)"])

    stop = rows[-1][0] + QUIET
    time, signals = simulate("replay", stop, stop / 20)

    # VECTORS
    wrong = mismatches(outputs, rows, time, signals, level)
    for at, name, expected, seen in wrong[:20]:
        print(f"mismatch at {at * 1e9:.1f} ns: {name} is {seen}, the RTL gives {expected}")
    final = rows[-1][1]
    moved = [name for name in outputs if waveform.logic_at(time, signals[name], time[-1], level) != final[name]]
    if moved:
        print(f"after the quiet stretch {', '.join(moved)} differ from the vectors' last outputs")

    # LEAKAGE
    return {"hold_compared": len(compare_times(rows)) * len(outputs), "hold_mismatches": len(wrong) + len(moved),
            "hold_leakage_na": settled_current(time, signals["i(vhold)"], rows[-1][0] + QUIET / 2) * 1e9}
