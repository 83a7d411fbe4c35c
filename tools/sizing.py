"""Clamp and replica sizing runs at one corner or crossing, from operating points of the blocks (doc/sizing.md)."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rfmeas import bench, calibrate, holdsnm, pattern, spice, trim  # noqa: E402


def condition(args):
    """Name, header and supply of the run: a locked corner, or its process at another supply or temperature."""
    process, level, temp = spice.CORNERS[args.corner]
    level = level if args.vdd is None else args.vdd
    temp = temp if args.temp is None else args.temp
    name = args.corner
    if args.vdd is not None:
        name += f"_{level:.2f}v"
    if args.temp is not None:
        name += f"_{temp:g}c"
    header = "\n".join([f".lib {spice.MODELS}/cornerMOSlv.lib mos_{process}", f".temp {temp:g}", f".param vdd={level}"])
    return name, header + "\n", level


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--vdd", type=float, help="supply of a crossing, in volts")
    parser.add_argument("--temp", type=float, help="temperature of a crossing, in C")
    parser.add_argument("--codes", default="0,1,2,3,4,8,16,32,64,127,128,255")
    parser.add_argument("--folder", default=str(ROOT / "build/sizing"))
    args = parser.parse_args()
    name, header, level = condition(args)
    folder = Path(args.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    os.environ.pop("SIGNOFF_NETLIST", None)
    os.environ |= {"RF_CORNER": args.corner, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_VDD": f"{level}", "SIGNOFF_DIR": str(folder)}

    found = calibrate.search(pattern.checkerboard())
    loss, code = found["loss_rail"], found["code"]
    print(f"{name}: replica loses its 1 at rail {loss:.3f} V, array cell supply {level - loss:.3f} V, "
          f"array hold SNM there {min(holdsnm.hold_snm(loss, 'snm_at_loss')) * 1e3:.1f} mV")
    line = f"  calibrated code {code} (err {int(found['err'])}, floor {int(found['floor'])}, check held {int(found['held'])})"
    if found["rail"] is not None:
        line += (f", rail {found['rail']:.3f} V, loss rail minus rail {(loss - found['rail']) * 1e3:.1f} mV, "
                 f"array hold SNM there {min(holdsnm.hold_snm(found['rail'], 'snm_at_code')) * 1e3:.1f} mV")
    print(line)
    print("  trials: " + ", ".join(f"{trial} {'holds' if held else 'fails'}" for trial, held in found["trials"]))
    codes = sorted({int(text) for text in args.codes.split(",")} | {code, max(code - 1, 0), min(code + 1, trim.STRONGEST)})
    for trial in codes:
        try:
            print(f"  code {trial:3d}: rail {calibrate.rail_at(found, trial):.3f} V")
        except ValueError:
            grid = found["cells"][0]
            print(f"  code {trial:3d}: rail outside the solved span {grid[0]:.3f} to {grid[-1]:.3f} V")


if __name__ == "__main__":
    main()
