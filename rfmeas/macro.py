"""Whole-macro transients: write and read a pattern, sleep at a clamp code from the settled rail, wake, read."""
import concurrent.futures

from rfmeas import bench, cosim, figures, pattern, retention, spice, stimulus, trim, waveform

WORDS, BITS = 16, 16
FIRST_RISE = 5e-9
SAMPLE_AFTER = 9e-9
INPUTS = (["CLK", "WE", "RE", "SLEEP", "REP_WE", "REP_D", "DET_EN"] + [f"WA{bit}" for bit in range(4)]
          + [f"RA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)] + [f"CODE{bit}" for bit in range(trim.BITS)])
OUTPUTS = [f"Q{bit}" for bit in range(BITS)]
SLEEPING = [name for name in INPUTS if name not in cosim.TO_CORE] + cosim.PINS  # rf_cal drives the rest
TIMED = ["clk", "src_sleep_req", "sleep"] + [f"code{bit}" for bit in range(trim.BITS)]  # what sleep_timing reads
RETRIED = []  # titles of the transients that were run a second time


def rise(cycle):
    return FIRST_RISE + cycle * bench.PERIOD


def core_lines():
    """rf_core with every input from a kit buffer, each Q on a flop's D pin and 10 fF, DET on a flop."""
    ports = " ".join(OUTPUTS + ["DET", "CLK", "WE"] + [f"WA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
                     + ["RE"] + [f"RA{bit}" for bit in range(4)] + ["SLEEP"] + [f"CODE{bit}" for bit in range(trim.BITS)]
                     + ["REP_WE", "REP_D", "DET_EN", "VVSS", "VDD", "VDD", "VSS"])
    lines = [f".include {bench.ROOT}/spice/rf_core.sp", f"XCORE {ports} rf_core"]
    for name in OUTPUTS + ["DET"]:
        lines += [f"Xload_{name} load_{name} VSS {name} VBENCH VBENCH VSS sg13g2_dfrbpq_1", f"Cwire_{name} {name} VSS 10f"]
    return lines


def metered_core_lines(meters, split_path):
    """core_lines on rf_core with its supplies split (rfmeas.retention.split_supplies): each block on a
    zero-volt meter, and VDDA from a source of its own at the level of VDD."""
    ports = " ".join(OUTPUTS + ["DET", "CLK", "WE"] + [f"WA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
                     + ["RE"] + [f"RA{bit}" for bit in range(4)] + ["SLEEP"] + [f"CODE{bit}" for bit in range(trim.BITS)]
                     + ["REP_WE", "REP_D", "DET_EN", "VVSS", "VDDA", "VDD", "VSS"] + [meter[0] for meter in meters])
    lines = [f".include {split_path}", f"XCORE {ports} rf_core", f"Vdda VDDA 0 {bench.vdd()}"]
    for name in OUTPUTS + ["DET"]:
        lines += [f"Xload_{name} load_{name} VSS {name} VBENCH VBENCH VSS sg13g2_dfrbpq_1", f"Cwire_{name} {name} VSS 10f"]
    return lines + retention.meter_lines(meters)


def clock(pins, stop, first_cycle=0):
    time = rise(first_cycle)
    while time < stop:
        pins.set("CLK", time, 1)
        pins.set("CLK", time + bench.PERIOD / 2, 0)
        time += bench.PERIOD


def vector(node):
    return node if node.startswith("i(") else f"v({node})"


def transient(pins, stop, saved, extra=(), uic=False, careful=False, after=(), kept=(), cap=1e-9, unbuffered=(), core=None):
    """A transient of the whole macro. With uic it starts from the initial conditions given, without an
    operating point, which suits a run that starts awake. A run that starts asleep takes its operating point
    with the initial conditions held: from uic, every node without a condition starts at 0 V and the first
    picoseconds kicked the rail by 130 mV."""
    level = bench.vdd()
    core = core_lines() if core is None else list(core)
    lines = bench.supplies(level) + pins.lines(level, buffered=lambda name: name, unbuffered=unbuffered) + core + list(extra)
    # Gear at reltol=1e-3 from an ideal VDD source. Behind the 0.5 ohm feed the ss and sf runs stopped on
    # their time step at the feed node at 1e-3 and needed 5e-4, at about 1.3 times the time points. KLU
    # followed the same time points as the default solver here in three quarters of the time.
    # ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE A device (rf_cal's
    # bridges), which took the wake deck from 389 to 723 time points (wake bench at tt, extracted column).
    # xtrtol keeps the 7 of every other run: 396 time points on that deck.
    # A run that starts asleep finds its operating point by the transient op (spice.TRANSIENT_OP). rf_cal's
    # bridges give it the analog pass that holds the initial conditions; the decks that start awake have none.
    start = [] if uic else [spice.TRANSIENT_OP]
    lines += [".option method=gear klu reltol=" + ("1e-4" if careful else "1e-3"), ".control", "set num_threads=1", "set xtrtol=7",
              "set wr_singlescale", "set wr_vecnames", *start,
              "save " + " ".join(map(vector, [*saved, *kept])), f"tran 100p {stop:.4g} 0 {cap:.4g}{' uic' if uic else ''}",
              "wrdata wave.txt " + " ".join(map(vector, saved)), "rusage all", *after, ".endc"]
    return lines


def write_then_read(words, code):
    """Cycle k writes word k and reads word k-1, so the two ports work in the same cycle on different rows."""
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", trim.BITS, 0, code)
    pins.set("REP_D", 0, 1)  # write the replica, as calibration leaves it
    pins.set("REP_WE", 1e-9, 1)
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


# The enables' and addresses' input latches and the core nets they drive, and those of them on VDDP
INPUT_LATCHES = {"WE": "xcore.xctrl.we_l", "RE": "xcore.xctrl.re_l"}
INPUT_LATCHES |= {f"{port}{bit}": f"xcore.{port.lower()}_l{bit}" for port in ("WA", "RA") for bit in range(4)}
SWITCHED_LATCHES = ["RE", "RA0", "RA1", "RA2", "RA3"]


def asleep(code, level, high=()):
    """Initial conditions of the sleep path for a run that starts asleep, the clock low, with the input pins in
    high at VDD and the others at VSS.

    Without them the operating point may wake the macro: the sleep latch is transparent while CLK is low, and
    in a start from uic FON rose for a moment and the active path pulled the rail 352 mV towards VSS (wake
    bench, tt), which leakage recharges only over tens of microseconds. The switched periphery starts off:
    without VDDP and the nodes of the input latches set, the transient op of the sleeping core stopped on its
    time step (retention at tt, wake at ss), and so did that of the wake deck with every block on its own
    meter at tt, at WDEN, until the word-line enables, the dummy word lines and WDEN were set low. A latch on VDDP whose pin is high holds its input node at VDD
    through its gate, which sits in a VDD well.
    """
    unknown = set(high) - set(INPUTS)
    if unknown:
        raise ValueError(f"no input pin {', '.join(sorted(unknown))}")
    nodes = {"sleep": level, "xcore.xctrl.xlatch_sleep.store": level, "xcore.xctrl.xlatch_sleep.store_n": 0,
             "xcore.xctrl.sleep_l": level, "xcore.slp_n": 0, "xcore.slp": level,
             "xcore.xctrl.clkb": level, "xcore.xctrl.clki": 0,
             "xcore.xfoot.f1": 0, "xcore.xfoot.f2": level, "xcore.fon": 0,
             "xcore.vddp": 0, "xcore.xpsup.hdr_off": level, "xcore.pgood": 0, "xcore.wl_hold": level, "xcore.xctrl.awake": 0,
             "xcore.xpsup.vddp_low": level, "xcore.xpsup.det_1": 0, "xcore.xpsup.det_2": 0,
             "xcore.wwl_en": 0, "xcore.rwl_en": 0, "xcore.dwl_w": 0, "xcore.dwl_r": 0, "xcore.wden": 0}
    for bit in range(trim.BITS):
        selected = code >> bit & 1
        nodes |= {f"xcore.g{bit}": level * selected, f"xcore.xfoot.xs{bit}.gb": level * (1 - selected)}
    for pin, output in INPUT_LATCHES.items():
        latch, state = f"xcore.xctrl.xlatch_{pin.lower()}", pin in high
        if pin in SWITCHED_LATCHES:
            nodes |= {f"{latch}.store": level * state, f"{latch}.store_n": 0, f"{latch}.hold_p": 0, f"{latch}.hold_n": 0, output: 0}
        else:
            nodes |= {f"{latch}.store": level * state, f"{latch}.store_n": level * (not state), output: level * state}
    lines = [f"v({node})={volts:.4g}" for node, volts in nodes.items()]
    return [".ic " + " ".join(lines[index:index + 8]) for index in range(0, len(lines), 8)]


def sleep_then_access(code, sleep_cycles, written=None):
    """Asleep at time 0 on the settled rail, the core wakes while CLK is low, then every word is read. With
    written, cycle k after the wake also writes word k - 1 of it, the row read in the cycle before.

    rf_cal drives SLEEP and CODE on its override, so SLEEP_REQ falls a cycle ahead of the wake and the clock
    starts with the edge that samples it."""
    pins = stimulus.Pins(SLEEPING)
    cosim.override(pins, code)
    wake = rise(sleep_cycles) - bench.PERIOD / 2
    for time, level in cosim.request([(0, 1), (wake, 0)]):
        pins.set("SLEEP_REQ", time, level)
    reads = []
    cycles = WORDS + (written is not None)
    for index in range(cycles):
        cycle = sleep_cycles + index
        start = wake if index == 0 else rise(cycle) - bench.PERIOD / 2
        read, write = index < WORDS, written is not None and index > 0
        pins.set("RE", start, int(read))
        pins.set("WE", start, int(write))
        if read:
            pins.set_bus("RA", 4, start, index)
            reads.append((index, rise(cycle) + SAMPLE_AFTER))
        if write:
            pins.set_bus("WA", 4, start, index - 1)
            pins.set_bus("D", BITS, start, written[index - 1])
    stop = rise(sleep_cycles + cycles)
    clock(pins, stop, first_cycle=sleep_cycles - cosim.LATENCY)  # stopped, low, for the rest of the sleep
    return pins, reads, stop


def cell_vectors(prefix="xcore."):
    """Both stored nodes of every array cell, which stored_words reads and the run must therefore save."""
    return [bench.cell_node(column, row, side, prefix) for row in range(WORDS) for column in range(BITS) for side in ("q", "qb")]


def stored_words(prefix="xcore."):
    """Control lines that print the word each row stores at the end of a run, as w0 to w15."""
    lines = []
    for row in range(WORDS):
        lines.append(f"let w{row} = 0")
        for column in range(BITS):
            high, low = (f"v({bench.cell_node(column, row, side, prefix)})[length(time) - 1]" for side in ("q", "qb"))
            lines.append(f"let w{row} = w{row} + ({high} gt {low}) * {1 << column}")
    return lines + ["print " + " ".join(f"w{row}" for row in range(WORDS))]


def sampled(where, reads, saved):
    time, signals = waveform.read_wrdata(where / "wave.txt", [f"v({node})" for node in saved])
    names = [f"v(q{bit})" for bit in range(BITS)]
    return [(word, waveform.word_at(time, signals, names, at, bench.vdd())) for word, at in reads], time, signals


def write_run(words, code):
    """Awake from uic with the inverse stored: every word written over its inverse, each read a cycle later."""
    level = bench.vdd()
    saved = [f"q{bit}" for bit in range(BITS)] + ["vvss", "xcore.wden"] + [f"xcore.wwl{row}" for row in range(WORDS)]
    pins, reads, stop = write_then_read(words, code)
    where = bench.folder() / "checkerboard_active"
    start = bench.cell_states(pattern.inverse(words, BITS), level, 0.0, prefix="xcore.", tag="checkerboard_active")
    simulate("rf16x16 checkerboard written and read", where, pins, stop, saved, start, uic=True)
    read, time, signals = sampled(where, reads, saved)
    return read, time, signals


def sleep_run(name, stored, code, rail, sleep_cycles, written=None):
    """Asleep on the settled rail storing stored, woken and read; with written, that pattern is written
    behind the reads and the words the array holds at the end are returned as well."""
    level = bench.vdd()
    saved = [f"q{bit}" for bit in range(BITS)] + ["vvss"] + TIMED
    if written is not None:
        saved += ["xcore.wden"] + [f"xcore.wwl{row}" for row in range(WORDS)]
    pins, reads, stop = sleep_then_access(code, sleep_cycles, written)
    where = bench.folder() / name
    vvp, start = cosim.compile_rtl(where, code)
    extra = bench.cell_states(stored, level, rail, prefix="xcore.", tag=name) + [f".ic v(vvss)={rail:.4f}"]
    extra += asleep(code, level) + cosim.deck_lines(vvp, start, level)
    # A 5 ns cap on the step lets the quiet sleep, with the clock stopped, pass in fewer points. In the
    # write-and-read deck the 5 ns cap changed the number of points by 1%.
    values = simulate(f"rf16x16 {name} slept and read", where, pins, stop, saved, extra,
                      after=stored_words() if written is not None else (),
                      kept=cell_vectors() if written is not None else (), cap=5e-9, unbuffered=cosim.PINS)
    read, time, signals = sampled(where, reads, saved)
    held = [int(value) for value in spice.finite(values, *(f"w{row}" for row in range(WORDS)))] if written is not None else None
    drift = figures.rail_drift(time, signals["v(vvss)"], rail, rise(sleep_cycles) - bench.PERIOD / 2)
    timing = sleep_timing(time, signals, code, level, rise(sleep_cycles))
    return read, time, signals, drift, held, timing


def sleep_timing(time, signals, code, level, first_access):
    """rf_cal's SLEEP at the core against SLEEP_REQ and the clock (cosim.sleep_timing), with the time from
    SLEEP falling to the CLK edge of the first access. CODE at the core must be the code at the end."""
    timing = cosim.sleep_timing(time, signals["v(clk)"], signals["v(src_sleep_req)"], signals["v(sleep)"], level)
    names = [f"v(code{bit})" for bit in range(trim.BITS)]
    seen = waveform.word_at(time, signals, names, time[-1], level)
    if seen != code:
        raise spice.SimulationError(f"CODE at the core ends at {seen}, not at the override code {code}")
    return timing | {"ws": first_access - timing["fell"]}


def wden_after_wwl(time, signals, level, first_cycle=0):
    """Least time from a written word line falling to WDEN falling, over the write cycles (positive is safe).
    Row r is written in cycle first_cycle + r."""
    lines = [signals[f"v(xcore.wwl{row})"] for row in range(WORDS)]
    starts = [rise(first_cycle + row) for row in range(WORDS)]
    return figures.release_after_line(time, lines, signals["v(xcore.wden)"], starts, level)


def timing_figures(timings):
    """The SLEEP_REQ figures over the runs that slept: the worst of each."""
    return {"t_ws_ns": min(timing["ws"] for timing in timings) * 1e9,
            "sleep_req_cycles": max(timing["cycles"] for timing in timings),
            "t_clk_sleep_ps": max(timing["after_edge"] for timing in timings) * 1e12,
            "sleep_glitches": max(timing["glitches"] for timing in timings)}


def checkerboard_run(code, rail, sleep_cycles):
    """The checkerboard written over its inverse and read, slept and read again with the inverse written
    behind the reads, and the inverse, as the array holds it at the end of that run, slept and read.

    The first two runs are independent and run side by side. Every bit is written both ways, read after a
    write and read after a sleep in both states, in 50 cycles of the whole macro."""
    board = pattern.checkerboard(WORDS, BITS)
    expected = {"checkerboard": board, "inverse": pattern.inverse(board, BITS)}
    level = bench.vdd()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        active = pool.submit(write_run, board, code)
        first = pool.submit(sleep_run, "checkerboard_sleep", board, code, rail, sleep_cycles, expected["inverse"])
        written, time, signals = active.result()
        slept, sleep_time, sleep_signals, first_drift, held, first_timing = first.result()
    last, _, _, last_drift, _, last_timing = sleep_run("inverse_sleep", held, code, rail, sleep_cycles)

    reads = ([("checkerboard", "before", word, value) for word, value in written]
             + [("checkerboard", "after", word, value) for word, value in slept]
             + [("inverse", "after", word, value) for word, value in last])
    phases = {"checkerboard": ("before", "after"), "inverse": ("after",)}
    first_write = sleep_cycles + 1
    figures = {
        "bits_ok": pattern.bits_ok(expected, reads, WORDS, BITS, phases),
        "wden_after_wwl_ps": min(wden_after_wwl(time, signals, level),
                                 wden_after_wwl(sleep_time, sleep_signals, level, first_write)) * 1e12,
        "vvss_peak_mv": max(float(signals["v(vvss)"][time >= rise(0)].max()),
                            float(sleep_signals["v(vvss)"][sleep_time >= rise(first_write)].max())) * 1e3,
        "rail_drift_mv": max([first_drift, last_drift], key=abs) * 1e3,
        "transient_retries": len(RETRIED),
        "words_wrong": sum(1 for name, _, word, value in reads if value != expected[name][word]),
        "words_written_wrong": sum(1 for word, value in zip(expected["inverse"], held) if word != value),
    } | timing_figures([first_timing, last_timing])
    return figures, reads, expected


def simulate(title, where, pins, stop, saved, extra=(), uic=False, after=(), kept=(), cap=1e-9, unbuffered=(), core=None):
    """A whole-macro transient, returning the values that it prints. Where ngspice still stops with
    'timestep too small', it is run once more at reltol=1e-4, at about twice the run time, and says so in the
    bench's log."""
    try:
        values, _ = spice.run(bench.deck(title, transient(pins, stop, saved, extra, uic, after=after, kept=kept, cap=cap,
                                                          unbuffered=unbuffered, core=core)), where, "tran", transient_op=not uic)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{title}: the first run stopped on its time step, so it runs again at reltol=1e-4")
        RETRIED.append(title)
        values, _ = spice.run(bench.deck(title, transient(pins, stop, saved, extra, uic, careful=True, after=after, kept=kept,
                                                          cap=cap, unbuffered=unbuffered, core=core)), where, "tran", transient_op=not uic)
    return values


def run(name, pins, stop, saved, extra=(), uic=False, unbuffered=()):
    where = bench.folder() / name
    simulate(f"rf16x16 {name}", where, pins, stop, saved, extra, uic, unbuffered=unbuffered)
    return waveform.read_wrdata(where / "wave.txt", [vector(node) for node in saved])


def power_up():
    """Initial conditions for a run that starts awake without an operating point: a checkerboard in the array,
    and the switched periphery supply up, as it is in an awake macro, rather than charging from 0 V through
    its header at the start."""
    level = bench.vdd()
    nodes = {"xcore.vddp": level, "xcore.xpsup.hdr_off": 0, "xcore.xpsup.vddp_low": 0, "xcore.xpsup.det_1": 0,
             "xcore.xpsup.det_2": 0, "xcore.pgood": level, "xcore.wl_hold": 0, "xcore.xctrl.awake": level}
    lines = [f"v({node})={volts:.4g}" for node, volts in nodes.items()]
    return (bench.cell_states(pattern.checkerboard(WORDS, BITS), level, 0.0, prefix="xcore.")
            + [".ic " + " ".join(lines[index:index + 8]) for index in range(0, len(lines), 8)])


def q_names():
    return [f"v(q{bit})" for bit in range(BITS)]


def read_access():
    """Write two words of opposite bits, read both, then a write-only cycle. Every Q bit changes in the second read."""
    first, second = 0x5555, 0xAAAA
    pins = stimulus.Pins(INPUTS)
    pins.set("REP_D", 0, 1)
    steps = [(1, 0, 3, first, None), (1, 1, 5, second, 3), (0, 1, None, None, 5), (1, 0, 7, 0x0F0F, None)]
    for cycle, (write, read, waddr, data, raddr) in enumerate(steps):
        start = 0 if cycle == 0 else rise(cycle) - bench.PERIOD / 2
        pins.set("WE", start, write)
        pins.set("RE", start, read)
        if write:
            pins.set_bus("WA", 4, start, waddr)
            pins.set_bus("D", BITS, start, data)
        if read:
            pins.set_bus("RA", 4, start, raddr)
    stop = rise(len(steps))
    clock(pins, stop)
    saved = ["clk"] + [f"q{bit}" for bit in range(BITS)]
    time, signals = run("read_access", pins, stop, saved, power_up(), uic=True)
    level = bench.vdd()
    outputs = [signals[name] for name in q_names()]
    access, counts = figures.access_time(time, signals["v(clk)"], outputs, rise(2) - 0.5e-9, rise(3), level)
    held = [len(waveform.crossings(time, signals[name], level / 2, rise(3), stop - 0.1e-9)) for name in q_names()]
    first_read = waveform.word_at(time, signals, q_names(), rise(2) - 0.5e-9, level)
    second_read = waveform.word_at(time, signals, q_names(), rise(3) - 0.5e-9, level)
    return {
        "t_access_ns": access * 1e9,
        "q_crossings_max": max(counts), "q_crossings_min": min(counts),
        "q_moves_write_only": sum(held),
        "read_words_ok": int(first_read == first) + int(second_read == second),
    }


def wake(code, rail, sleep_cycles=3, setup=1e-9):
    """Asleep on the settled rail, SLEEP_REQ falls setup before the CLK edge a cycle ahead of a read of
    word 0, so rf_cal drops SLEEP just after that edge and the core wakes at its falling edge.

    The whole core asleep and awake with CLK stopped runs beside it (idle), each block on a meter of its own
    (rfmeas.retention). Returns the wake's figures and the currents in both states."""
    words = pattern.checkerboard(WORDS, BITS)
    level = bench.vdd()
    pins = stimulus.Pins(SLEEPING)
    cosim.override(pins, code)
    pins.set("RE", 0, 1)
    falling = rise(sleep_cycles) - setup - stimulus.EDGE / 2
    for time, value in cosim.request([(0, 1), (falling, 0)]):
        pins.set("SLEEP_REQ", time, value)
    stop = rise(sleep_cycles + 1)
    clock(pins, stop)

    where = bench.folder() / "wake"
    where.mkdir(parents=True, exist_ok=True)
    split, meters = retention.split_supplies(retention.core_text())
    split_path = where / "rf_core_split.sp"
    split_path.write_text(split)
    vvp, start = cosim.compile_rtl(where, code)
    start_opposite = [f"v(xcore.xdout{bit}.store)={level * (words[0] >> bit & 1)}" for bit in range(BITS)]
    extra = bench.cell_states(words, level, rail, prefix="xcore.") + [f".ic v(vvss)={rail:.4f}"] + asleep(code, level, {"RE"})
    extra += [".ic " + " ".join(start_opposite[index:index + 8]) for index in range(0, BITS, 8)]
    extra += cosim.deck_lines(vvp, start, level)
    saved = ["vvss"] + TIMED + [f"q{bit}" for bit in range(BITS)] + ["i(vsupply)"]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        states = {name: pool.submit(idle, name, code, rail, words, meters, split_path) for name in ("asleep", "awake")}
        time, signals = run("wake", pins, stop, saved, extra, unbuffered=cosim.PINS)
        currents = {name: job.result() for name, job in states.items()}

    timing = sleep_timing(time, signals, code, level, rise(sleep_cycles))
    drift = figures.rail_drift(time, signals["v(vvss)"], rail, rise(sleep_cycles) - bench.PERIOD / 2)  # the core wakes as CLK falls
    outputs = [signals[name] for name in q_names()]
    wake_after, released = figures.wake_time(time, signals["v(sleep)"], outputs, falling - bench.PERIOD, stop - 0.1e-9, level)
    read = waveform.word_at(time, signals, q_names(), stop - 0.5e-9, level)
    if abs(released - timing["fell"]) > 1e-12:
        raise spice.SimulationError(f"SLEEP fell at {released:g} s and at {timing['fell']:g} s in two readings of one run")
    # The window ends before the read's CLK edge, so it holds the wake and not the read.
    read_edge = waveform.first_crossing(time, signals["v(clk)"], level / 2, released, "rise")
    charge = figures.wake_charge(time, -signals["i(vsupply)"], released, bench.PERIOD, read_edge - 0.2e-9 - (released - 50e-12))
    result = {"t_wake_ns": wake_after * 1e9, "wake_word_ok": int(read == words[0]), "rail_drift_mv": drift * 1e3,
              "wake_charge_pc": charge * 1e12} | timing_figures([timing])
    return result, currents


def idle(name, code, rail, words, meters, split_path, at=100e-9):
    """The whole core asleep on rail or awake, with CLK stopped low and every input at its sleep level (no
    access, SLEEP as asked, CODE at code and REP_D high, as calibration leaves it), read at time at from an
    operating point with the array holding words and each output latch the last word, each block on its
    meter. name is "asleep" or "awake"."""
    if name not in ("asleep", "awake"):
        raise ValueError(f"no idle state {name}")
    sleeping = name == "asleep"
    level = bench.vdd()
    where = bench.folder() / f"{name}_idle"
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", trim.BITS, 0, code)
    pins.set("REP_D", 0, 1)
    pins.set("SLEEP", 0, int(sleeping))
    start = rail if sleeping else 0.0
    lines = bench.supplies(level) + pins.lines(level, buffered=lambda pin: pin) + metered_core_lines(meters, split_path)
    lines += bench.cell_states(words, level, start, prefix="xcore.", tag=name) + [f".ic v(vvss)={start:.4f}"]
    lines += asleep(code, level) if sleeping else []
    nodes = [f"v(xcore.xdout{bit}.store)={level * (words[-1] >> bit & 1)}" for bit in range(BITS)]
    lines += [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, BITS, 8)]
    saved = ["i(vsupply)", "i(vdda)", "v(vvss)"] + [retention.meter_vector(meter[0]) for meter in meters]
    saved += [f"v({node})" for node in cell_vectors()]
    # The idle bridge gives the transient op the analog pass that holds the initial conditions (spice.IDLE_BRIDGE).
    lines += spice.IDLE_BRIDGE
    lines += [".option method=gear klu reltol=1e-3", ".control", "set num_threads=1", "set xtrtol=7", spice.TRANSIENT_OP]
    lines += ["save " + " ".join(saved[index:index + 16]) for index in range(0, len(saved), 16)]
    lines += [f"tran 1n {at:.6g} 0 20n", "rusage all", *retention.supply_lines(),
              f"meas tran {name}_rail find v(vvss) at={at:.6g}",
              f"let {name}_stop_time = time[length(time) - 1]", f"print {name}_rail {name}_stop_time"]
    lines += retention.reading_lines(meters, f"{name}_", at, at / 2) + retention.written_lines(words, name) + [".endc"]
    values, _ = spice.run(bench.deck(f"rf16x16 whole core {name} with the clock stopped", lines), where, "tran", transient_op=True)
    return retention.state_currents(values, meters, name, at, rail if sleeping else None)


def active_power(cycles=8):
    """Both ports every cycle on alternating addresses and data, then one write-only cycle in which Q must hold.
    The data and addresses repeat every four cycles, so eight cycles average two whole periods."""
    pins = stimulus.Pins(INPUTS)
    pins.set("REP_D", 0, 1)
    words = {5: 0x5555, 10: 0xAAAA}
    for cycle in range(cycles + 2):
        start = 0 if cycle == 0 else rise(cycle) - bench.PERIOD / 2
        write_address = 5 if cycle % 2 else 10
        pins.set("WE", start, 1)
        pins.set("RE", start, int(0 < cycle <= cycles))
        pins.set_bus("WA", 4, start, write_address)
        pins.set_bus("D", BITS, start, words[write_address] ^ (0xFFFF if cycle >= 2 and cycle % 4 >= 2 else 0))
        pins.set_bus("RA", 4, start, 10 if cycle % 2 else 5)
    stop = rise(cycles + 2)
    clock(pins, stop)
    saved = [f"q{bit}" for bit in range(BITS)] + ["i(vsupply)"]
    time, signals = run("active_power", pins, stop, saved, power_up(), uic=True)
    level = bench.vdd()
    power = figures.average_power(time, -signals["i(vsupply)"], rise(1), rise(cycles + 1), level)
    moves = sum(len(waveform.crossings(time, signals[name], level / 2, rise(cycles + 1) + 0.2e-9, stop - 0.1e-9)) for name in q_names())
    return {"power_uw": power * 1e6, "q_moves_write_only": moves}
