"""Wake to first valid read, and the whole core's current asleep and awake with CLK stopped around it: asleep at the calibrated code, SLEEP from rf_cal, SLEEP_REQ falls 1 ns before the CLK edge ahead of the read."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, calibrate, macro, pattern, retention  # noqa: E402


def main():
    found = calibrate.search(pattern.checkerboard())
    figures = calibrate.report(found)
    if not found["held"]:
        print("no clamp code holds the replica, so the array is not slept")
        bench.print_figures(figures)
        return 1
    wake, currents = macro.wake(found["code"], found["rail"])
    print(retention.table(currents))
    for name, run in currents.items():
        print(f"{name}: {run['total'] * 1e9:.4g} nA, {run['before'] * 1e9:.4g} nA earlier")
    figures |= wake | retention.figures(currents)
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
