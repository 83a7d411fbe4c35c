"""DC sizing runs of the footer clamp and the replica at the five corners (doc/sizing.md)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rfmeas import bench, pattern, snm, spice  # noqa: E402


def hold_snm(vc):
    """Nominal hold SNM of an array cell at a cell supply vc, from one half-cell's transfer curve."""
    level = bench.vdd()
    rail = level - vc
    lines = [f"Vdd VDD 0 {level}", f"Vr VVSS 0 {rail:.4f}", f"Vin IN 0 {rail:.4f}",
             "XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u", "XPD OUT IN VVSS 0 sg13_lv_nmos w=0.30u l=0.13u",
             "XPG VDD 0 OUT 0 sg13_lv_nmos w=0.20u l=0.13u",
             ".control", "set num_threads=1", "set wr_singlescale", f"dc vin {rail:.4f} {level} 0.002",
             "wrdata vtc.txt v(out)", ".endc"]
    where = bench.folder() / "snm"
    spice.run(bench.deck("rf16x16 half-cell transfer curve", lines), where, "vtc")
    data = np.loadtxt(where / "vtc.txt")
    vin, vout = data[:, 0] - rail, data[:, 1] - rail
    return min(snm.butterfly_snm(vin, vout, vout))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--codes", default="0,1,2,4,8,16,32,63")
    args = parser.parse_args()
    os.environ["RF_CORNER"] = args.corner
    os.environ.pop("SIGNOFF_HEADER", None)
    level = bench.vdd()
    words = pattern.checkerboard()
    loss = bench.replica_loss_rail()
    print(f"{args.corner}: replica loses its 1 at rail {loss:.3f} V, array cell supply {level - loss:.3f} V, "
          f"array hold SNM there {hold_snm(level - loss) * 1e3:.0f} mV")
    for code in map(int, args.codes.split(",")):
        settled, current, ungated = bench.settle(code, words, f"code{code}", step=0.02)
        verdict = "holds" if settled < loss else "lost"
        print(f"  code {code:2d}: rail {settled:.3f} V, replica {verdict}, array current {current * 1e9:.3f} nA "
              f"against {ungated * 1e9:.3f} nA ungated")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
