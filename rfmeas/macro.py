"""Whole-macro transients: write and read a pattern, sleep at a clamp code from the settled rail, wake, read."""
import math

from rfmeas import bench, pattern, spice, stimulus, waveform

WORDS, BITS = 16, 16
FIRST_RISE = 5e-9
SAMPLE_AFTER = 9e-9
INPUTS = (["CLK", "WE", "RE", "SLEEP", "REP_WE", "REP_D", "DET_EN"] + [f"WA{bit}" for bit in range(4)]
          + [f"RA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)] + [f"CODE{bit}" for bit in range(6)])
OUTPUTS = [f"Q{bit}" for bit in range(BITS)]


def rise(cycle):
    return FIRST_RISE + cycle * bench.PERIOD


def core_lines():
    """rf_core with every input from a kit buffer, each Q on a flop's D pin and 10 fF, DET on a flop."""
    ports = " ".join(OUTPUTS + ["DET", "CLK", "WE"] + [f"WA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
                     + ["RE"] + [f"RA{bit}" for bit in range(4)] + ["SLEEP"] + [f"CODE{bit}" for bit in range(6)]
                     + ["REP_WE", "REP_D", "DET_EN", "VVSS", "VDDA", "VDD", "VSS"])
    lines = [f".include {bench.ROOT}/spice/rf_core.sp", f"XCORE {ports} rf_core"]
    for name in OUTPUTS + ["DET"]:
        lines += [f"Xload_{name} load_{name} VSS {name} VDD VDD VSS sg13g2_dfrbpq_1", f"Cwire_{name} {name} VSS 10f"]
    return lines


def clock(pins, stop):
    time = FIRST_RISE
    while time < stop:
        pins.set("CLK", time, 1)
        pins.set("CLK", time + bench.PERIOD / 2, 0)
        time += bench.PERIOD


def cell_nodesets(words, level, replica_parked=True):
    nodes = []
    for row, word in enumerate(words):
        for column in range(BITS):
            bit = word >> column & 1
            nodes += [f"v(xcore.xcol{column}.xcell{row}.q)={level * bit}",
                      f"v(xcore.xcol{column}.xcell{row}.qb)={level * (1 - bit)}"]
    if replica_parked:
        nodes += ["v(xcore.xrep.q)=0", f"v(xcore.xrep.qb)={level}"]
    return [".nodeset " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def transient(pins, stop, saved, extra=()):
    level = bench.vdd()
    lines = bench.supplies(level) + pins.lines(level, buffered=lambda name: name) + core_lines() + list(extra)
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({node})" for node in saved), f"tran 20p {stop:.4g}",
              "wrdata wave.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
    return lines


def write_then_read(words, code):
    """Cycle k writes word k and reads word k-1, so the two ports work in the same cycle on different rows."""
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", 6, 0, code)
    pins.set("REP_WE", 1e-9, 1)  # park the replica in its strong state
    pins.set("REP_WE", 3e-9, 0)
    reads = []
    for cycle in range(WORDS + 1):
        start = 0 if cycle == 0 else rise(cycle) - bench.PERIOD / 2
        write, read = cycle < WORDS, cycle > 0
        pins.set("WE", start, int(write))
        pins.set("RE", start, int(read))
        if write:
            pins.set_bus("WA", 4, start, cycle)
            pins.set_bus("D", BITS, start, words[cycle])
        if read:
            pins.set_bus("RA", 4, start, cycle - 1)
            reads.append((cycle - 1, rise(cycle) + SAMPLE_AFTER))
    stop = rise(WORDS + 1)
    clock(pins, stop)
    return pins, reads, stop


def sleep_then_read(code, sleep_cycles):
    """Asleep at time 0 on the settled rail, SLEEP falls while CLK is low, then every word is read."""
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", 6, 0, code)
    pins.set("SLEEP", 0, 1)
    wake = rise(sleep_cycles) - bench.PERIOD / 2
    pins.set("SLEEP", wake, 0)
    reads = []
    for index in range(WORDS):
        cycle = sleep_cycles + index
        start = wake if index == 0 else rise(cycle) - bench.PERIOD / 2
        pins.set("RE", start, 1)
        pins.set_bus("RA", 4, start, index)
        reads.append((index, rise(cycle) + SAMPLE_AFTER))
    stop = rise(sleep_cycles + WORDS)
    clock(pins, stop)
    return pins, reads, stop


def sampled(where, reads, saved):
    time, signals = waveform.read_wrdata(where / "wave.txt", [f"v({node})" for node in saved])
    names = [f"v(q{bit})" for bit in range(BITS)]
    return [(word, waveform.word_at(time, signals, names, at, bench.vdd())) for word, at in reads], time, signals


def run_pattern(name, words, code, rail, sleep_cycles):
    """Both transients of one pattern. Returns the reads, tagged before and after the sleep, and the waveforms."""
    level = bench.vdd()
    saved = [f"q{bit}" for bit in range(BITS)] + ["vvss", "xcore.wden", "xcore.dwl_w"] + [f"xcore.wwl{row}" for row in range(WORDS)]
    pins, reads, stop = write_then_read(words, code)
    where = bench.folder() / f"{name}_active"
    spice.run(bench.deck(f"rf16x16 {name} written and read", transient(pins, stop, saved)), where, "tran")
    before, time, signals = sampled(where, reads, saved)
    active = (time, signals)

    saved_sleep = [f"q{bit}" for bit in range(BITS)] + ["vvss"]
    pins, reads, stop = sleep_then_read(code, sleep_cycles)
    extra = cell_nodesets(words, level) + [f".ic v(vvss)={rail:.4f}"]
    where = bench.folder() / f"{name}_sleep"
    spice.run(bench.deck(f"rf16x16 {name} slept and read", transient(pins, stop, saved_sleep, extra)), where, "tran")
    after, time, signals = sampled(where, reads, saved_sleep)
    slept = (time, signals)
    tagged = [(name, "before", word, value) for word, value in before] + [(name, "after", word, value) for word, value in after]
    return tagged, active, slept


def wden_after_wwl(time, signals, level):
    """Least time from a written word line falling to WDEN falling, over the write cycles (positive is safe)."""
    least = math.inf
    for row in range(WORDS):
        start = rise(row)
        line = waveform.first_crossing(time, signals[f"v(xcore.wwl{row})"], level / 2, start, "fall")
        release = waveform.first_crossing(time, signals["v(xcore.wden)"], level / 2, start, "fall")
        least = min(least, release - line)
    return least


def checkerboard_run(code, rail, sleep_cycles):
    board = pattern.checkerboard(WORDS, BITS)
    expected = {"checkerboard": board, "inverse": pattern.inverse(board, BITS)}
    reads, figures = [], {}
    level = bench.vdd()
    for name, words in expected.items():
        tagged, active, slept = run_pattern(name, words, code, rail, sleep_cycles)
        reads += tagged
        time, signals = active
        after_first = time >= rise(0)
        figures[f"wden_after_wwl_ps_{name}"] = wden_after_wwl(time, signals, level) * 1e12
        figures[f"vvss_peak_mv_{name}"] = float(signals["v(vvss)"][after_first].max()) * 1e3
    figures["bits_ok"] = pattern.bits_ok(expected, reads, WORDS, BITS)
    figures["wden_after_wwl_ps"] = min(figures.pop("wden_after_wwl_ps_checkerboard"), figures.pop("wden_after_wwl_ps_inverse"))
    figures["vvss_peak_mv"] = max(figures.pop("vvss_peak_mv_checkerboard"), figures.pop("vvss_peak_mv_inverse"))
    figures["words_wrong"] = sum(1 for name, _, word, value in reads if value != expected[name][word])
    return figures, reads, expected
