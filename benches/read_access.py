"""Read access from the CLK pin to Q, with the crossings of Q in a read and a write-only cycle counted."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import macro  # noqa: E402

for name, value in macro.read_access().items():
    print(f"{name} = {value:.6g}")
