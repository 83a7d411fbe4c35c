"""Hold SNM of one array cell at the calibrated code, with the replica-to-array offset beside it."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, calibrate, holdsnm, pattern  # noqa: E402


def main():
    found = calibrate.search(pattern.checkerboard())
    figures = calibrate.report(found)
    level = bench.vdd()
    if not found["held"]:
        print("no clamp code holds the replica, so the array is not slept")
        bench.print_figures(figures)
        return
    low, high = holdsnm.hold_snm(found["rail"], "snm")
    figures["snm_mv"] = min(low, high) * 1e3
    figures["array_supply_mv"] = (level - found["rail"]) * 1e3
    figures["replica_supply_mv"] = (level - found["loss_rail"]) * 1e3
    figures["replica_offset_mv"] = figures["array_supply_mv"] - figures["replica_supply_mv"]
    bench.print_figures(figures)


if __name__ == "__main__":
    main()
