"""Read access from the CLK pin to Q, with the crossings of Q in a read and a write-only cycle counted."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, macro  # noqa: E402

bench.print_figures(macro.read_access())
