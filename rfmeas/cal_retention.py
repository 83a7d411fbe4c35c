"""rf_cal's transistor-level parts that stay powered: the sequencer domain's header, the kept bits and the
whole hold asleep."""
from pathlib import Path

import numpy as np

from rfmeas import bench, holdcheck, spice, waveform

GROUPS = {"code": 8, "status": 3}  # kept bits by group, as rf_cal_hold.sv keeps them
# Kept flags, as rf_cal_flags.sv: flops for start_held, ready and the sleep register (cleared by the reset),
# one for start_pending (set by it), and the sleep_load latch (loaded during the reset).
FLAGS = 5
FLAGS_AFTER_RESET = 0b11000
FLAG_WORDS = (0b0101, 0b1010)  # D of the four flops at the first and the second clock edge
DOMAIN_CAP = 5e-12  # sequencer domain: about 2.5 pF switched each clock cycle (flow bench's clock power) and its wiring
DOMAIN_LOAD = 1e-3  # the current the header is sized for
EDGE = 50e-12

# One run: the power-on reset loads the first word, a store writes the second, the header is switched on for
# one window and off again, and the currents are read after a quiet stretch long enough for every internal
# node of the off stacks to settle. The domain's load resistor holds its supply at VSS once the header is off.
RESET_END = 5e-9
STORE_START, STORE_END = 10e-9, 20e-9
SEQ_ON_START, SEQ_ON_END = 25e-9, 45e-9
POWER_UP_LIMIT = 10e-9  # one clock cycle, which rf_cal_hold gives the domain before releasing its reset
EDGES = (50e-9, 70e-9)  # CLK rising, high for half of the 20 ns period, stopped low afterwards
FLAG_SWITCH = 62e-9
STOP = 10e-3
SAVED = ["vseq", "i(vhead)", "i(vkeep)"]

# WHOLE HOLD ASLEEP
# rf_cal_hold is taken through a power-on reset, a calibration whose sequencer is played by sources on the
# SEQ_ pins, and a sleep request. The clock then stops low, and the current is read after the same quiet
# stretch as in the cal_hold bench. The code and the override are those at the end of the vectors bench
# (rtl/tb/rf_cal_hold_vectors_tb.sv), so the kept state is the one whose leakage cal_hold reads.
HOLD_CODE = 7
HOLD_EVENTS = (  # (ns, inputs set then), the sequencer's outputs just after a rising edge as from its flops
    (0.0, {"RST_N": 0, "CAL_START": 0, "SLEEP_REQ": 0, "CODE_OVR_EN": 0, "CODE_OVR": 0x5A,
           "SEQ_CALIBRATING": 0, "SEQ_SLEEP": 0, "SEQ_TRIAL": 0xFF, "SEQ_REP_WE": 0, "SEQ_REP_D": 0,
           "SEQ_DET_EN": 0, "SEQ_STORE_STATUS": 0, "SEQ_STORE_CODE": 0, "SEQ_FAILED": 0, "SEQ_FLOOR": 0}),
    (20.0, {"RST_N": 1}),
    (35.5, {"SEQ_CALIBRATING": 1, "SEQ_STORE_STATUS": 1, "SEQ_TRIAL": 0x7F}),
    (45.5, {"SEQ_STORE_STATUS": 0, "SEQ_TRIAL": HOLD_CODE}),
    (55.5, {"SEQ_CALIBRATING": 0, "SEQ_STORE_STATUS": 1, "SEQ_STORE_CODE": 1}),
    (65.5, {"SEQ_STORE_STATUS": 0, "SEQ_STORE_CODE": 0}),
    (75.5, {"SEQ_TRIAL": 0xFF}),
    (80.0, {"SLEEP_REQ": 1}),
    # The header is off from 75 ns and the domain's supply settles near VSS, so its outputs end low.
    (150.0, {"SEQ_TRIAL": 0}),
)
HOLD_BUSES = {"CODE_OVR": 8, "SEQ_TRIAL": 8, "CODE": 8, "CODE_OUT": 8}
HOLD_EDGES = 10  # CLK rises at 5 ns and every 10 ns after, and stays low from 100 ns
HOLD_KEPT = {"SLEEP": 1, "CODE": HOLD_CODE, "CODE_OUT": HOLD_CODE, "CAL_DONE": 1, "CAL_ERR": 0, "CAL_FLOOR": 0,
             "REP_WE": 0, "REP_D": 0, "DET_EN": 0, "SEQ_ON": 0, "SEQ_READY": 0, "SEQ_START": 0, "SEQ_CLOCK_ON": 0}
HOLD_CHECKS = (  # (ns, outputs expected then), None for the end of the run
    (30.0, {"SEQ_READY": 1, "SEQ_ON": 1, "SEQ_START": 1, "CAL_DONE": 0, "CODE": 0xFF}),
    (50.0, {"CODE": HOLD_CODE, "CODE_OUT": 0xFF, "CAL_DONE": 0, "SEQ_START": 0}),
    (70.0, {"CODE_OUT": HOLD_CODE, "CAL_DONE": 1, "SEQ_READY": 1, "SEQ_CLOCK_ON": 0}),
    (90.0, {"SLEEP": 1, "SEQ_ON": 0}),
    (None, HOLD_KEPT),
)
HOLD_STEPS_END = 200e-9  # breakpoints every 1 ns up to here, as in cal_hold


class RetentionError(RuntimeError):
    pass


def patterns():
    """Two words for each group, every bit flipping between the reset load and the store."""
    return {name: (0b1010_0110 & ((1 << width) - 1), ~0b1010_0110 & ((1 << width) - 1)) for name, width in GROUPS.items()}


def bit_nodes(group, width):
    return [f"{group}_q{bit}" for bit in range(width)]


def pulse(name, node, level, start, end):
    return f"V{name} {node} 0 PWL(0 0 {start:.4g} 0 {start + EDGE:.4g} {level} {end:.4g} {level} {end + EDGE:.4g} 0)"


def flag_lines(level):
    """The kept flags on the bits' supply: four flops on CLK and the sleep_load latch, which loads a 1 while
    RST_N is low and is then offered a 0."""
    clock = " ".join(f"{edge:.4g} 0 {edge + EDGE:.4g} {level} {edge + 10e-9:.4g} {level} {edge + 10e-9 + EDGE:.4g} 0"
                     for edge in EDGES)
    lines = [f"Vclk CLK 0 PWL(0 0 {clock})", "Xflags_ctl CLK_N CLK_B RST CLK RST_N VDDK VSS rf_cal_flagctl"]
    first, second = FLAG_WORDS
    for bit in range(FLAGS - 1):
        start, end = level * (first >> bit & 1), level * (second >> bit & 1)
        lines.append(f"Vflags_d{bit} flags_d{bit} 0 PWL(0 {start} {FLAG_SWITCH:.4g} {start} {FLAG_SWITCH + EDGE:.4g} {end})")
        if bit == FLAGS - 2:
            lines.append(f"Xflags_bit{bit} flags_q{bit} flags_d{bit} CLK_N CLK_B RST_N VDDK VSS rf_cal_keepflop_set")
        else:
            lines.append(f"Xflags_bit{bit} flags_q{bit} flags_d{bit} CLK_N CLK_B RST VDDK VSS rf_cal_keepflop")
    latch = FLAGS - 1
    lines.append(f"Vflags_rd{latch} flags_rd{latch} 0 PWL(0 {level} {RESET_END + 2e-9:.4g} {level} "
                 f"{RESET_END + 2e-9 + EDGE:.4g} 0)")
    lines.append(f"Xflags_bit{latch} flags_q{latch} VSS flags_rd{latch} VSS VDDK RST RST_N RST_N RST VDDK VSS rf_cal_keepbit")
    return lines


def deck_lines(level, words):
    """The header and both groups of kept bits, each on its own supply (Vhead, Vkeep). RD holds the first
    word of each group and D the second."""
    lines = ["Vss VSS 0 0", f"Vhead VDDH 0 {level}", f"Vkeep VDDK 0 {level}",
             f"Vrst RST_N 0 PWL(0 0 {RESET_END:.4g} 0 {RESET_END + EDGE:.4g} {level})",
             pulse("store", "STORE", level, STORE_START, STORE_END),
             pulse("on", "SEQ_ON", level, SEQ_ON_START, SEQ_ON_END),
             "Xheader VSEQ SEQ_ON VDDH VSS rf_cal_header",
             f"Cdomain VSEQ 0 {DOMAIN_CAP:.4g}", f"Rdomain VSEQ 0 {level / DOMAIN_LOAD:.6g}"]
    for group, width in GROUPS.items():
        enables = " ".join(f"{group}_{name}" for name in ("ws", "ws_n", "wr", "wr_n", "keep", "keep_n"))
        first, second = words[group]
        lines.append(f"X{group}_ctl {enables} STORE RST_N VDDK VSS rf_cal_keepctl")
        for bit in range(width):
            lines.append(f"V{group}_rd{bit} {group}_rd{bit} 0 {level * (first >> bit & 1)}")
            lines.append(f"V{group}_d{bit} {group}_d{bit} 0 {level * (second >> bit & 1)}")
            lines.append(f"X{group}_bit{bit} {group}_q{bit} {group}_d{bit} {group}_rd{bit} {enables} VDDK VSS rf_cal_keepbit")
    return lines + flag_lines(level)


def bits_ok(expected, seen, widths=GROUPS | {"flags": FLAGS}):
    """Bits that match over every group and phase: expected and seen are {(group, phase): word}. A phase not
    seen, or a word that did not resolve (None), counts no bit."""
    count = 0
    for key, word in expected.items():
        found = seen.get(key)
        if found is None:
            continue
        count += sum(1 for bit in range(widths[key[0]]) if (word >> bit & 1) == (found >> bit & 1))
    return count


def power_up(time, volts, level, start=SEQ_ON_START, end=SEQ_ON_END):
    """Time from SEQ_ON rising to the domain's supply at 90% of its level just before SEQ_ON falls, and the
    drop across the header there (V)."""
    final = waveform.level_at(time, volts, end)
    if final < 0.5 * level:
        raise RetentionError(f"the domain's supply reaches only {final:.3g} V with the header on")
    return waveform.first_crossing(time, volts, 0.9 * final, start, "rise") - start, level - final


def current_at_end(time, amps, name):
    """Current (A) drawn from a supply at the end of the run, from its source's current, which ngspice gives
    negative for a source that delivers."""
    time = np.asarray(time, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if len(time) < 2 or len(amps) != len(time) or not np.all(np.isfinite(amps)):
        raise RetentionError(f"no current record for {name}")
    value = -float(amps[-1])
    if value < 0:
        raise RetentionError(f"{name} takes current back at the end ({value:.3g} A)")
    return value


def figures(time, signals, level, words):
    """The bench's figures from one run's record."""
    seen = {}
    for group, width in GROUPS.items():
        names = bit_nodes(group, width)
        seen[(group, "reset")] = waveform.word_at(time, signals, names, STORE_START - 1e-9, level)
        seen[(group, "store")] = waveform.word_at(time, signals, names, SEQ_ON_START - 1e-9, level)
        seen[(group, "kept")] = waveform.word_at(time, signals, names, time[-1], level)
    expected = {(group, phase): words[group][0 if phase == "reset" else 1]
                for group in GROUPS for phase in ("reset", "store", "kept")}
    latch = 1 << (FLAGS - 1)
    names = bit_nodes("flags", FLAGS)
    for phase, at, word in (("reset", STORE_START - 1e-9, FLAGS_AFTER_RESET), ("edge1", EDGES[0] + 5e-9, FLAG_WORDS[0] | latch),
                            ("edge2", EDGES[1] + 5e-9, FLAG_WORDS[1] | latch), ("kept", time[-1], FLAG_WORDS[1] | latch)):
        seen[("flags", phase)] = waveform.word_at(time, signals, names, at, level)
        expected[("flags", phase)] = word
    rise, drop = power_up(time, signals["vseq"], level)
    header = current_at_end(time, signals["i(vhead)"], "the header")
    keep = current_at_end(time, signals["i(vkeep)"], "the kept bits")
    return {
        "header_off_na": header * 1e9,
        "keep_leakage_na": keep * 1e9,
        "header_drop_mv": drop * 1e3,
        "header_power_up_ns": rise * 1e9,
        "keep_bits_ok": bits_ok(expected, seen),
    }


def bits(name, value):
    """{pin: 0 or 1} of one port, a bus of HOLD_BUSES giving NAME0 upwards."""
    if name not in HOLD_BUSES:
        return {name: int(value)}
    return {f"{name}{bit}": value >> bit & 1 for bit in range(HOLD_BUSES[name])}


def hold_sources(pins, level):
    """A PWL source on in_NAME for every input pin of rf_cal_hold from HOLD_EVENTS, and CLK. A pin that the
    events leave undriven, or an event on no pin, raises."""
    initial, levels, changes = {}, {}, {}
    for at, inputs in HOLD_EVENTS:
        for name, value in inputs.items():
            for pin, bit in bits(name, value).items():
                if pin not in pins:
                    raise RetentionError(f"rf_cal_hold has no pin {pin}")
                if at == 0:
                    initial[pin] = levels[pin] = bit
                elif pin not in levels:
                    raise RetentionError(f"{pin} has no level at time 0")
                elif bit != levels[pin]:
                    changes.setdefault(pin, []).append((at * 1e-9, levels[pin], bit))
                    levels[pin] = bit
    outputs = {pin for name, value in HOLD_KEPT.items() for pin in bits(name, value)}
    missing = [pin for pin in pins if pin not in levels and pin not in outputs and pin not in ("CLK", "VDD", "VSS")]
    if missing:
        raise RetentionError(f"no level for the pins {', '.join(missing)}")
    clock = ["0 0"]
    for edge in range(HOLD_EDGES):
        rise = (5 + 10 * edge) * 1e-9
        clock += [f"{rise:.5g} 0", f"{rise + EDGE:.5g} {level}", f"{rise + 5e-9:.5g} {level}",
                  f"{rise + 5e-9 + EDGE:.5g} 0"]
    lines = [f"Vin_CLK in_CLK 0 PWL({' '.join(clock)})"]
    for pin in sorted(levels):
        points = [f"0 {level * initial[pin]}"]
        for at, old, new in changes.get(pin, []):
            points += [f"{at - EDGE:.5g} {level * old}", f"{at:.5g} {level * new}"]
        lines.append(f"Vin_{pin} in_{pin} 0 PWL({' '.join(points)})")
    return lines


def hold_state_errors(time, signals, level, stop):
    """Outputs of the hold that differ from HOLD_CHECKS, as text; a level between 0.3 and 0.7 of the supply
    counts as wrong."""
    errors = []
    for at, expected in HOLD_CHECKS:
        when = stop if at is None else at * 1e-9
        for name, value in expected.items():
            for pin, bit in bits(name, value).items():
                seen = waveform.logic_at(time, signals[pin], when, level)
                if seen != bit:
                    errors.append(f"{pin} is {seen} at {when * 1e9:.6g} ns, {bit} expected")
    return errors


def hold_asleep(folder, level):
    """Current (A) drawn by the whole rf_cal_hold in the state it keeps asleep after a calibration."""
    pins = holdcheck.hold_pins()
    outputs = sorted({pin for name, value in HOLD_KEPT.items() for pin in bits(name, value)})
    nodes = {pin: pin if pin in outputs else f"in_{pin}" for pin in pins} | {"VDD": "VDDH", "VSS": "VSS"}
    saved = [f"v({pin})" for pin in outputs] + ["i(vhold)"]
    body = [f".include {bench.ROOT}/spice/rf_cal_keep.sp", f".include {bench.ROOT}/spice/rf_cal_hold.sp",
            "Vss VSS 0 0", f"Vhold VDDH 0 {level}", *hold_sources(pins, level), *holdcheck.step_lines(HOLD_STEPS_END),
            f"Xhold {' '.join(nodes[pin] for pin in pins)} rf_cal_hold", bench.GEAR,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
            f"tran 20p {STOP:.5g} 0 {STOP / 20:.4g}", "wrdata hold.txt " + " ".join(saved), ".endc"]
    spice.run(bench.deck("rf_cal hold asleep after a calibration, clock stopped", body), folder, "hold")
    time, signals = waveform.read_wrdata(folder / "hold.txt", outputs + ["i(vhold)"])
    errors = hold_state_errors(time, signals, level, time[-1])
    if errors:
        raise RetentionError("the hold did not reach its kept state: " + "; ".join(errors[:8]))
    return holdcheck.settled_current(time, signals["i(vhold)"], STOP / 2)


def rf_cal_asleep(found):
    """rf_cal's current asleep (nA): the hold's leakage and the header's off current."""
    parts = [found["hold_leakage_na"], found["header_off_na"]]
    if not all(np.isfinite(part) and part > 0 for part in parts):
        raise RetentionError(f"rf_cal's parts asleep are not currents drawn: {parts}")
    return sum(parts)


def run(folder=None):
    folder = Path(folder or bench.folder())
    level = bench.vdd()
    words = patterns()
    saved = SAVED + [node for group, width in (GROUPS | {"flags": FLAGS}).items() for node in bit_nodes(group, width)]
    vectors = [name if name.startswith("i(") else f"v({name})" for name in saved]
    body = [f".include {bench.ROOT}/spice/rf_cal_header.sp", f".include {bench.ROOT}/spice/rf_cal_keep.sp",
            *deck_lines(level, words), bench.GEAR,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
            f"tran 20p {STOP:.4g} 0 {STOP / 20:.4g}", "wrdata wave.txt " + " ".join(vectors), ".endc"]
    spice.run(bench.deck("rf_cal kept bits and the sequencer domain's header", body), folder, "retention")
    time, signals = waveform.read_wrdata(folder / "wave.txt", saved)
    found = figures(time, signals, level, words)

    # RF_CAL ASLEEP
    # Every part of rf_cal that stays powered: no kit cell of it stays on, so the hold and the header's off
    # current are the whole of it.
    found["hold_leakage_na"] = hold_asleep(folder, level) * 1e9
    found["rf_cal_asleep_na"] = rf_cal_asleep(found)
    return found
