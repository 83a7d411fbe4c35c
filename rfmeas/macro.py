"""Whole-macro transients: write and read a pattern, sleep at a clamp code from the settled rail, wake, read."""
import concurrent.futures

from rfmeas import bench, figures, pattern, spice, stimulus, trim, waveform

WORDS, BITS = 16, 16
FIRST_RISE = 5e-9
SAMPLE_AFTER = 9e-9
INPUTS = (["CLK", "WE", "RE", "SLEEP", "REP_WE", "REP_D", "DET_EN"] + [f"WA{bit}" for bit in range(4)]
          + [f"RA{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)] + [f"CODE{bit}" for bit in range(trim.BITS)])
OUTPUTS = [f"Q{bit}" for bit in range(BITS)]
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


def clock(pins, stop, first_cycle=0):
    time = rise(first_cycle)
    while time < stop:
        pins.set("CLK", time, 1)
        pins.set("CLK", time + bench.PERIOD / 2, 0)
        time += bench.PERIOD


def vector(node):
    return node if node.startswith("i(") else f"v({node})"


def transient(pins, stop, saved, extra=(), uic=False, careful=False):
    """A transient of the whole macro. With uic it starts from the initial conditions given, without an
    operating point, which suits a run that starts awake. A run that starts asleep takes its operating point
    with the initial conditions held (about two CPU-minutes of gmin stepping at tt): from uic, every node
    without a condition starts at 0 V and the first picoseconds kicked the rail by 130 mV."""
    level = bench.vdd()
    lines = bench.supplies(level) + pins.lines(level, buffered=lambda name: name) + core_lines() + list(extra)
    # Gear at reltol=5e-4: at 1e-3 the ss and sf runs stopped on their time step at the supply node. KLU
    # followed the same time points as the default solver here in three quarters of the time.
    lines += [".option method=gear klu reltol=" + ("1e-4" if careful else "5e-4"), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(map(vector, saved)), f"tran 100p {stop:.4g} 0 1n{' uic' if uic else ''}",
              "wrdata wave.txt " + " ".join(map(vector, saved)), ".endc"]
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


def asleep(code, level):
    """Initial conditions of the sleep path for a run that starts asleep, the clock low.

    Without them the operating point may wake the macro: the sleep latch is transparent while CLK is low, and
    in a start from uic FON rose for a moment and the active path pulled the rail 352 mV towards VSS (wake
    bench, tt), which leakage recharges only over tens of microseconds.
    """
    nodes = {"sleep": level, "xcore.xctrl.xlatch_sleep.store": level, "xcore.xctrl.xlatch_sleep.store_n": 0,
             "xcore.xctrl.sleep_l": level, "xcore.slp_n": 0, "xcore.slp": level,
             "xcore.xctrl.clkb": level, "xcore.xctrl.clki": 0,
             "xcore.xfoot.f1": 0, "xcore.xfoot.f2": level, "xcore.fon": 0}
    for bit in range(trim.BITS):
        selected = code >> bit & 1
        nodes |= {f"xcore.g{bit}": level * selected, f"xcore.xfoot.xs{bit}.gb": level * (1 - selected)}
    lines = [f"v({node})={volts:.4g}" for node, volts in nodes.items()]
    return [".ic " + " ".join(lines[index:index + 8]) for index in range(0, len(lines), 8)]


def sleep_then_read(code, sleep_cycles):
    """Asleep at time 0 on the settled rail, SLEEP falls while CLK is low, then every word is read."""
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", trim.BITS, 0, code)
    pins.set("SLEEP", 0, 1)
    pins.set("REP_D", 0, 1)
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
    clock(pins, stop, first_cycle=sleep_cycles)  # the clock is stopped, low, while the macro sleeps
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
    start = bench.cell_states(pattern.inverse(words, BITS), level, 0.0, prefix="xcore.", tag=f"{name}_active")
    simulate(f"rf16x16 {name} written and read", where, pins, stop, saved, start, uic=True)
    before, time, signals = sampled(where, reads, saved)
    active = (time, signals)

    saved_sleep = [f"q{bit}" for bit in range(BITS)] + ["vvss"]
    pins, reads, stop = sleep_then_read(code, sleep_cycles)
    extra = bench.cell_states(words, level, rail, prefix="xcore.", tag=f"{name}_sleep") + [f".ic v(vvss)={rail:.4f}"]
    extra += asleep(code, level)
    where = bench.folder() / f"{name}_sleep"
    simulate(f"rf16x16 {name} slept and read", where, pins, stop, saved_sleep, extra)
    after, time, signals = sampled(where, reads, saved_sleep)
    slept = (time, signals, figures.rail_drift(time, signals["v(vvss)"], rail, rise(sleep_cycles) - bench.PERIOD / 2))
    tagged = [(name, "before", word, value) for word, value in before] + [(name, "after", word, value) for word, value in after]
    return tagged, active, slept


def wden_after_wwl(time, signals, level):
    """Least time from a written word line falling to WDEN falling, over the write cycles (positive is safe)."""
    lines = [signals[f"v(xcore.wwl{row})"] for row in range(WORDS)]
    return figures.release_after_line(time, lines, signals["v(xcore.wden)"], [rise(row) for row in range(WORDS)], level)


def checkerboard_run(code, rail, sleep_cycles):
    board = pattern.checkerboard(WORDS, BITS)
    expected = {"checkerboard": board, "inverse": pattern.inverse(board, BITS)}
    reads, figures = [], {}
    level = bench.vdd()
    # The two patterns run side by side, each in its own folders, to halve the bench's wall time.
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(run_pattern, name, words, code, rail, sleep_cycles) for name, words in expected.items()}
    drifts = []
    for name in expected:
        tagged, active, slept = runs[name].result()
        reads += tagged
        drifts.append(slept[2])
        time, signals = active
        after_first = time >= rise(0)
        figures[f"wden_after_wwl_ps_{name}"] = wden_after_wwl(time, signals, level) * 1e12
        figures[f"vvss_peak_mv_{name}"] = float(signals["v(vvss)"][after_first].max()) * 1e3
    figures["bits_ok"] = pattern.bits_ok(expected, reads, WORDS, BITS)
    figures["wden_after_wwl_ps"] = min(figures.pop("wden_after_wwl_ps_checkerboard"), figures.pop("wden_after_wwl_ps_inverse"))
    figures["vvss_peak_mv"] = max(figures.pop("vvss_peak_mv_checkerboard"), figures.pop("vvss_peak_mv_inverse"))
    figures["rail_drift_mv"] = max(drifts, key=abs) * 1e3
    figures["transient_retries"] = len(RETRIED)
    figures["words_wrong"] = sum(1 for name, _, word, value in reads if value != expected[name][word])
    return figures, reads, expected


def simulate(title, where, pins, stop, saved, extra=(), uic=False):
    """A whole-macro transient. Where ngspice still stops with 'timestep too small', it is run once more at
    reltol=1e-4, at about twice the run time, and says so in the bench's log."""
    try:
        spice.run(bench.deck(title, transient(pins, stop, saved, extra, uic)), where, "tran")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{title}: the first run stopped on its time step, so it runs again at reltol=1e-4")
        RETRIED.append(title)
        spice.run(bench.deck(title, transient(pins, stop, saved, extra, uic, careful=True)), where, "tran")


def run(name, pins, stop, saved, extra=(), uic=False):
    where = bench.folder() / name
    simulate(f"rf16x16 {name}", where, pins, stop, saved, extra, uic)
    return waveform.read_wrdata(where / "wave.txt", [vector(node) for node in saved])


def power_up():
    """Initial conditions for a run that starts awake without an operating point: a checkerboard in the array."""
    return bench.cell_states(pattern.checkerboard(WORDS, BITS), bench.vdd(), 0.0, prefix="xcore.")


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
    """Asleep on the settled rail, SLEEP falls setup before the CLK edge of a read of word 0."""
    words = pattern.checkerboard(WORDS, BITS)
    level = bench.vdd()
    pins = stimulus.Pins(INPUTS)
    pins.set_bus("CODE", trim.BITS, 0, code)
    pins.set("REP_D", 0, 1)
    pins.set("SLEEP", 0, 1)
    pins.set("RE", 0, 1)
    falling = rise(sleep_cycles) - setup - stimulus.EDGE / 2
    pins.set("SLEEP", falling, 0)
    stop = rise(sleep_cycles + 1)
    clock(pins, stop)
    start_opposite = [f"v(xcore.xdout{bit}.store)={level * (words[0] >> bit & 1)}" for bit in range(BITS)]
    extra = bench.cell_states(words, level, rail, prefix="xcore.") + [f".ic v(vvss)={rail:.4f}"] + asleep(code, level)
    extra += [".ic " + " ".join(start_opposite[index:index + 8]) for index in range(0, BITS, 8)]
    saved = ["sleep", "vvss"] + [f"q{bit}" for bit in range(BITS)]
    time, signals = run("wake", pins, stop, saved, extra)
    drift = figures.rail_drift(time, signals["v(vvss)"], rail, falling)
    outputs = [signals[name] for name in q_names()]
    wake_after, released = figures.wake_time(time, signals["v(sleep)"], outputs, falling - 1e-9, stop - 0.1e-9, level)
    read = waveform.word_at(time, signals, q_names(), stop - 0.5e-9, level)
    return {"t_wake_ns": wake_after * 1e9, "wake_word_ok": int(read == words[0]), "t_ws_ns": (rise(sleep_cycles) - released) * 1e9,
            "rail_drift_mv": drift * 1e3}


def active_power(cycles=20):
    """Both ports every cycle on alternating addresses and data, then one write-only cycle in which Q must hold."""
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
