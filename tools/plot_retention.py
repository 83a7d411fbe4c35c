"""The datasheet's curve of the IP's average current against the sleep interval, from the figures of one run.

usage: plot_retention.py SPEC_RUN
SPEC_RUN is the spec folder of a `signoff run` of signoff/rf16x16.toml; the model and wake benches give
each corner's figures, and the cal_retention bench rf_cal's part (its hold and header, simulated).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmodel import average  # noqa: E402
from tools.plot_datasheet import COLOURS, CORNERS, FIGURE, figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def corner_means(spec, corner):
    """(intervals in s, IP average in A) at one corner."""
    model = figures(spec / f"model/{corner}/command.log")
    wake = figures(spec / f"wake/{corner}/command.log")
    cal = figures(spec / f"cal_retention/{corner}/command.log")["rf_cal_asleep_na"] * 1e-9
    means = [average.ip_mean(wake["core_asleep_na"] * 1e-9, model["model_sleep_current_na"] * 1e-9,
                             model[f"array_mean_{interval * 1e3:g}ms_na"] * 1e-9, wake["wake_charge_pc"] * 1e-12,
                             interval, cal)
             for interval in average.INTERVALS]
    return average.INTERVALS, means


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(sys.argv[1])
    fig, axis = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        intervals, means = corner_means(spec, corner)
        axis.loglog([interval * 1e3 for interval in intervals], [mean * 1e9 for mean in means], "o-",
                    color=COLOURS[corner], lw=1, ms=3, label=corner)
    axis.set(xlabel="sleep interval (ms)", ylabel="average current (nA)")
    axis.legend(fontsize=7, frameon=False)
    axis.set_title("IP average over a sleep and its wake, model with the benches' figures", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/datasheet_retention.png", dpi=110)


if __name__ == "__main__":
    main()
