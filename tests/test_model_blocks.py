import numpy as np
import pytest

from rfmeas import spice
from rfmodel import blocks


def test_second_temperature_stays_in_range():
    assert blocks.second_temp(25) == 45
    assert blocks.second_temp(85) == 65
    assert blocks.second_temp(0) == 20


def test_load_reads_a_complete_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 1, 5), np.arange(5) * 1e-12]), header="v i", comments="")
    data = blocks.load(path, 2)
    assert data.shape == (5, 2)
    assert data[3, 1] == pytest.approx(3e-12)


def test_load_refuses_garbled_short_or_missing_records(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v i\n0.0 1e-12\n0.1 nan\n0.2 3e-12\n")
    short = tmp_path / "short.txt"
    short.write_text("v i\n0.0 1e-12\n0.1 2e-12\n")
    wide = tmp_path / "wide.txt"
    wide.write_text("v i j\n0 1 2\n1 2 3\n2 3 4\n")
    for path, columns in ((garbled, 2), (short, 2), (wide, 2), (tmp_path / "missing.txt", 2)):
        with pytest.raises(spice.SimulationError):
            blocks.load(path, columns)
