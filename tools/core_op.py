"""The settled sleep rail of the whole sleeping core against the rail composed from one column and the footer."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rfmeas import bench, calibrate, macro, pattern, spice, stimulus, trim, waveform  # noqa: E402

SETTLE = {"tt": 3e-3, "ss": 30e-3, "ff": 1e-3, "sf": 30e-3, "fs": 3e-3}


def whole_core_rail(words, code, rail, settle, name):
    """Rail of the whole rf_core asleep at a code, the clock stopped, after settle from the composed rail.

    The run starts from an operating point with the array storing words (low sides on the composed rail), the
    replica as it settles there and the sleep path held, and then runs for about three rail time constants
    with steps that grow to a tenth of that. Returns the rail at the end and the number of array bits still
    in their written state.
    """
    level = bench.vdd()
    pins = stimulus.Pins(macro.INPUTS)
    pins.set_bus("CODE", trim.BITS, 0, code)
    pins.set("SLEEP", 0, 1)
    pins.set("REP_D", 0, 1)
    extra = bench.cell_states(words, level, rail, prefix="xcore.", tag=name) + [f".ic v(vvss)={rail:.4f}"]
    extra += macro.asleep(code, level)
    lines = bench.supplies(level) + pins.lines(level, buffered=lambda pin: pin) + macro.core_lines() + extra
    lines += [".option method=gear reltol=5e-4", ".control", "set num_threads=1",
              f"tran {settle / 1000:.4g} {settle:.4g} 0 {settle / 10:.4g}",
              f"meas tran rail_v find v(vvss) at={settle:.4g}", "let held = 0"]
    for row, word in enumerate(words):
        for column in range(16):
            high, low = ("q", "qb") if word >> column & 1 else ("qb", "q")
            high, low = (bench.cell_node(column, row, side, "xcore.") for side in (high, low))
            lines.append(f"let held = held + (v({high})[length(time) - 1] gt v({low})[length(time) - 1])")
    lines += ["print held", ".endc"]
    values, _ = spice.run(bench.deck(f"rf16x16 whole core asleep at code {code}", lines), bench.folder() / name, "tran", minutes=60)
    rail_v, held = spice.finite(values, "rail_v", "held")
    return rail_v, int(held)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    os.environ["RF_CORNER"] = args.corner
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        os.environ.pop(name, None)
    bench.folder = lambda: ROOT / "build/core_op" / args.corner
    words = pattern.checkerboard()
    level = bench.vdd()
    found = calibrate.search(words)
    print(f"{args.corner}: calibrated code {found['code']}, loss rail {found['loss_rail']:.4f} V")
    for code in (found["code"], found["code"] - 1):
        composed = calibrate.rail_at(found, code)
        whole, held = whole_core_rail(words, code, composed, SETTLE[args.corner], f"core_code{code}")
        det = bench.replica_after_sleep(whole, f"trial_whole_code{code}")
        print(f"  code {code}: composed rail {composed:.4f} V, whole core {whole:.4f} V "
              f"(difference {1e3 * (whole - composed):+.1f} mV), array bits held {held} of 256, "
              f"replica after a sleep on the whole-core rail reads {waveform.logic_value(det, level)}")


if __name__ == "__main__":
    main()
