"""Whole-macro checkerboard: calibrate on transistors, then write, read, sleep at the code with SLEEP from rf_cal, wake and read again."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, calibrate, macro, pattern  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sleep-cycles", type=int, default=30)
    args = parser.parse_args()
    found = calibrate.search(pattern.checkerboard())
    figures = calibrate.report(found)
    print("calibration trials: " + ", ".join(f"{code} {'holds' if held else 'lost'}" for code, held in found["trials"]))
    if not found["held"]:
        print("no clamp code holds the replica, so the array is not slept")
        figures["bits_ok"] = 0
    else:
        result, _, _ = macro.checkerboard_run(found["code"], found["rail"], args.sleep_cycles)
        figures |= result
    bench.print_figures(figures)


if __name__ == "__main__":
    main()
