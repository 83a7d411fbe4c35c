"""Wake to first valid read: asleep at the calibrated code, SLEEP from rf_cal, SLEEP_REQ falls 1 ns before the CLK edge ahead of the read."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, calibrate, macro, pattern  # noqa: E402


def main():
    found = calibrate.search(pattern.checkerboard())
    figures = calibrate.report(found)
    if found["held"]:
        figures |= macro.wake(found["code"], found["rail"])
    else:
        print("no clamp code holds the replica, so the array is not slept")
    bench.print_figures(figures)


if __name__ == "__main__":
    main()
