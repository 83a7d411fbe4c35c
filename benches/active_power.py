"""Active power with both ports working every cycle on alternating addresses and data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, macro  # noqa: E402

bench.print_figures(macro.active_power())
