import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_script():
    return load("layout/rf_column.py", "rf_column_layout")


def load_writer():
    return load("tools/write_column.py", "write_column")


def test_lvs_copy_holds_every_device_and_no_capacitor():
    names = ("rf_bitcell", "rf_footslice", "rf_column")
    source = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names).splitlines()
    copy = load_script().lvs_schematic().splitlines()
    assert [line for line in copy if line.startswith("X")] == [line for line in source if line.startswith("X")]
    assert not any(line.split()[0].upper().startswith("C") for line in copy if line.strip())
    for name in names:
        assert any(line.startswith(f".subckt {name}") for line in copy)


def test_footer_sizes_follow_the_schematic():
    writer = load_writer()
    text = writer.footslice()
    lines, fingers, nmos, pmos, active = load_script().footslice_sizes(text)
    assert lines == tuple(line for _, line, _ in writer.GROUPS)
    assert fingers == {line: weight for _, line, weight in writer.GROUPS}
    assert nmos == (writer.TOP,) + (writer.LOWER,) * (writer.NMOS_LEVELS - 1)
    assert pmos == (writer.PMOS,) * writer.PMOS_LEVELS
    assert active == float(re.search(r"^XACT1 .* w=([0-9.]+)u", text, re.M).group(1))


def test_footer_groups_of_unequal_fingers_are_refused():
    writer = load_writer()
    text = writer.footslice()
    last = text.rindex(f"X{writer.GROUPS[-1][0]}N1 ")
    end = text.index("\n", last)
    fields = text[last:end].split()
    garbled = text[:last] + " ".join(field if not field.startswith("w=") else "w=0.50u" for field in fields) + text[end:]
    with pytest.raises(ValueError):
        load_script().footslice_sizes(garbled)


def test_missing_footer_is_refused():
    text = load_writer().footslice()
    with pytest.raises(ValueError):
        load_script().footslice_sizes(text[:text.index(".subckt rf_footslice")])
