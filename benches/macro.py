"""Whole-macro checkerboard: calibrate on transistors, then write, read, sleep at the code, wake and read again."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import calibrate, macro, pattern  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sleep-cycles", type=int, default=3)
    args = parser.parse_args()
    found = calibrate.search(pattern.checkerboard())
    figures = calibrate.report(found)
    for code, held in found["trials"]:
        print(f"trial code {code}: {'holds' if held else 'lost'} at rail {found['rails'][code]:.3f} V")
    if not found["held"]:
        print("no holding code was found, so the array is not slept")
        figures["bits_ok"] = 0
    else:
        result, reads, _ = macro.checkerboard_run(found["code"], figures["cal_rail_v"], args.sleep_cycles)
        figures |= result
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
