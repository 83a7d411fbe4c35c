"""Clamp and replica sizing runs at one corner, from operating points of the blocks (doc/sizing.md)."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rfmeas import bench, calibrate, holdsnm, pattern, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--codes", default="0,1,2,4,8,16,32,63")
    args = parser.parse_args()
    os.environ["RF_CORNER"] = args.corner
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        os.environ.pop(name, None)
    level = bench.vdd()
    found = calibrate.search(pattern.checkerboard())
    loss = found["loss_rail"]
    print(f"{args.corner}: replica loses its 1 at rail {loss:.3f} V, array cell supply {level - loss:.3f} V, "
          f"array hold SNM there {min(holdsnm.hold_snm(loss, 'snm_at_loss')) * 1e3:.0f} mV")
    print(f"  calibrated code {found['code']} (err {int(found['err'])}, floor {int(found['floor'])}), rail "
          f"{found['rail']:.3f} V, array hold SNM there {min(holdsnm.hold_snm(found['rail'], 'snm_at_code')) * 1e3:.0f} mV")
    for code in map(int, args.codes.split(",")):
        try:
            print(f"  code {code:2d}: rail {calibrate.rail_at(found, code):.3f} V")
        except ValueError:
            grid = found["cells"][0]
            print(f"  code {code:2d}: rail outside the solved span {grid[0]:.3f} to {grid[-1]:.3f} V")


if __name__ == "__main__":
    main()
