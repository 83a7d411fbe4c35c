"""The datasheet's curves, drawn from the records of named runs into doc/.

usage: plot_datasheet.py MODEL_RUNS SPEC_RUN
MODEL_RUNS holds CORNER.csv, CORNER.json and CORNER.log of the model bench at each corner (`make cal-cases`),
SPEC_RUN is the spec folder of a `signoff run` of signoff/rf16x16.toml.
"""
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:green", "tab:orange"]))
FIGURE = (6.0, 3.6)


def figures(log):
    """The 'name = value' lines of a bench's log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def column(rows, name):
    return np.array([float(row[name]) if row[name] else np.nan for row in rows])


def rail_and_current(runs, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    for corner in CORNERS:
        with open(runs / f"{corner}.csv") as handle:
            rows = list(csv.DictReader(handle))
        code = column(rows, "code")
        found = figures(runs / f"{corner}.log")
        colour = COLOURS[corner]
        left.plot(code, column(rows, "model_rail_v"), "--", color=colour, lw=1)
        left.plot(code, column(rows, "transistor_rail_v"), "-", color=colour, lw=1, label=corner)
        left.plot(found["cal_code"], found["cal_rail_v"], "o", color=colour, ms=4)
        right.semilogy(code, column(rows, "model_sleep_current_a") * 1e9, "--", color=colour, lw=1, label=corner)
        right.semilogy(found["cal_code"], found["sleep_current_na"], "o", color=colour, ms=4)
    left.set_xscale("symlog", linthresh=1)
    right.set_xscale("symlog", linthresh=1)
    left.set(xlabel="clamp code", ylabel="sleep rail (V)", xlim=(0, 255))
    right.set(xlabel="clamp code", ylabel="sleep current from VDDA (nA)", xlim=(0, 255))
    left.legend(fontsize=7, frameon=False)
    left.set_title("rail: transistors solid, model dashed", fontsize=8)
    right.set_title("current: model dashed, transistors at the code (dots)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def butterfly(vtc, rail, out):
    # The opened cell drives both inverters from one swept input: QB against Q, and Q against QB.
    vin, qb, q = np.loadtxt(vtc).T
    fig, axis = plt.subplots(figsize=(3.8, 3.6))
    axis.plot(vin - rail, qb - rail, "k", lw=1)
    axis.plot(q - rail, vin - rail, "k", lw=1)
    axis.set(xlabel="Q - VVSS (V)", ylabel="QB - VVSS (V)", aspect="equal")
    axis.set_title(f"hold butterfly, tt, rail {rail:.3f} V", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def read_wave(wave, out):
    with open(wave) as handle:
        names = handle.readline().split()
    data = np.loadtxt(wave, skiprows=1)
    time = data[:, names.index("time")] * 1e9
    fig, axis = plt.subplots(figsize=FIGURE)
    axis.plot(time, data[:, names.index("v(clk)")], "k", lw=1, label="CLK")
    for bit in (0, 1):
        axis.plot(time, data[:, names.index(f"v(q{bit})")], lw=1, label=f"Q{bit}")
    axis.set(xlabel="time (ns)", ylabel="V")
    axis.legend(fontsize=7, frameon=False, loc="upper left")
    axis.set_title("read of 0x5555 then 0xAAAA, ss 0 C, extracted column", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def search_trace(runs, corner, out):
    record = json.loads((runs / f"{corner}.json").read_text())
    with open(runs / f"{corner}.csv") as handle:
        rails = column(list(csv.DictReader(handle)), "model_rail_v")
    loss = figures(runs / f"{corner}.log")["model_loss_rail_v"]
    trials = trim.search(lambda code: bool(record["holds"][code]))["trials"]
    fig, axis = plt.subplots(figsize=FIGURE)
    for index, (code, held) in enumerate(trials, 1):
        axis.plot(index, rails[code], "o" if held else "x", color="k", ms=6)
        axis.annotate(str(code), (index, rails[code]), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axis.axhline(loss, color="tab:red", lw=1, ls="--", label="replica loss rail")
    axis.set(xlabel="trial", ylabel="settled rail (V)", xticks=range(1, len(trials) + 1))
    axis.legend(fontsize=7, frameon=False)
    axis.set_title(f"model search at {corner}: o holds, x lost; result {record['code']}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, spec = Path(sys.argv[1]), Path(sys.argv[2])
    doc = ROOT / "doc"
    rail_and_current(runs, doc / "datasheet_rail_current.png")
    tt = figures(spec / "hold_margin/tt/command.log")
    butterfly(spec / "hold_margin/tt/snm/vtc.txt", tt["cal_rail_v"], doc / "datasheet_butterfly.png")
    read_wave(spec / "read_access/ss_temp_0/read_access/wave.txt", doc / "datasheet_read.png")
    search_trace(runs, "tt", doc / "datasheet_search.png")


if __name__ == "__main__":
    main()
