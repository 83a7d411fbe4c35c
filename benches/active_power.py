"""Active power with both ports working every cycle on alternating addresses and data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import macro  # noqa: E402

for name, value in macro.active_power().items():
    print(f"{name} = {value:.6g}")
