"""Runs a deck outside signoff at one corner, for block development: python3 tools/ngdev.py DECK [--corner tt]."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import spice  # noqa: E402


def absolute_includes(text, base):
    def fix(match):
        target = Path(match[2])
        return f"{match[1]}{target if target.is_absolute() else (base / target).resolve()}"
    return re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?", fix, text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    lines = deck.read_text().split("\n")
    body = absolute_includes("\n".join(lines[1:]), deck.parent)
    text = "\n".join([lines[0], spice.dev_header(args.corner, args.mismatch), f".include {spice.STDCELLS}", body])
    folder = Path("build/dev") / deck.stem / args.corner
    try:
        values, log = spice.run(text, folder, deck.stem)
    except spice.SimulationError as error:
        print(f"failed: {error} (see {folder})")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
