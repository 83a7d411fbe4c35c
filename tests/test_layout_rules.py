import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
         "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}


# LAYOUT HELPERS
def write_gds(path, boxes, cell="TOP"):
    """boxes: list of (layer, (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(tmp_path, boxes):
    layout, top = layout_rules.load(str(write_gds(tmp_path / "case.gds", boxes)))
    return layout_rules.figures(layout, top)[0]


def mirrored(boxes, orientation):
    """The same case turned: 'right' as drawn, 'left' mirrored in x, 'up' and 'down' transposed."""
    def turn(box):
        x1, y1, x2, y2 = box
        if orientation == "left":
            return (-x2, y1, -x1, y2)
        if orientation == "up":
            return (y1, x1, y2, x2)
        if orientation == "down":
            return (y1, -x2, y2, -x1)
        return box
    return [(layer, turn(box)) for layer, box in boxes]


def tie(x=0.0, y=0.0, contact=True):
    boxes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        boxes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return boxes


def only(result, name, count):
    """The named spacing rule has count violations and every other one none."""
    spacing = {key: value for key, value in result.items()
               if key.startswith("space_") and key.endswith("_violations")}
    assert spacing.pop(f"{name}_violations") == count
    assert set(spacing.values()) == {0}
    assert result["metal_space_violations"] == count


# LU.B
@pytest.mark.parametrize("orientation", ["right", "left", "up", "down"])
@pytest.mark.parametrize("far_edge, count", [(19.99, 0), (20.01, 1)])
def test_nplus_reach(tmp_path, orientation, far_edge, count):
    # N+ area 3 um long whose far edge sits far_edge from the tie edge (x = 1)
    nplus = [(ACTIV, (1 + far_edge - 3, 0, 1 + far_edge, 1))]
    result = check(tmp_path, mirrored(tie() + nplus, orientation))
    assert result["nplus_areas"] == 1
    assert result["substrate_ties"] == 1
    assert result["lub_violations"] == count


@pytest.mark.parametrize("offset, count", [(14.1, 0), (14.2, 1)])
def test_nplus_reach_is_euclidean(tmp_path, offset, count):
    # tie corner to far N+ corner: 14.1 * sqrt(2) = 19.94 um, 14.2 * sqrt(2) = 20.08 um
    corner = 1 + offset
    nplus = [(ACTIV, (corner - 1, corner - 1, corner, corner))]
    assert check(tmp_path, tie() + nplus)["lub_violations"] == count


def test_tie_needs_contact(tmp_path):
    nplus = [(ACTIV, (3, 0, 5, 1))]
    assert check(tmp_path, tie() + nplus)["lub_violations"] == 0
    result = check(tmp_path, tie(contact=False) + nplus)
    assert result["substrate_ties"] == 0
    assert result["lub_violations"] == 1


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    nplus = [(ACTIV, (0, 0, 2, 1))]
    assert check(tmp_path, nplus)["lub_violations"] == 1
    result = check(tmp_path, nplus + [(NWELL, (-1, -1, 3, 2))])
    assert result["nplus_areas"] == 0
    assert result["lub_violations"] == 0


def test_two_far_ends_of_one_strip(tmp_path):
    # tie in the middle of a 50 um strip, both ends beyond 20 um
    strip = [(ACTIV, (-25, 2, 25, 3))]
    result = check(tmp_path, tie(-0.5, 0) + strip)
    assert result["nplus_areas"] == 1
    assert result["lub_violations"] == 2


# WIDE-LINE SPACING
def line_pair(layer, width, gap, run, other_width=0.2, length=5.0, offset=0.0):
    """A line of the given width (x from 0) and another line gap to its right."""
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, offset, width + gap + other_width, offset + run))]


@pytest.mark.parametrize("orientation", ["right", "left", "up", "down"])
@pytest.mark.parametrize("gap, count", [(0.219, 1), (0.221, 0)])
def test_metal1_wide_space(tmp_path, orientation, gap, count):
    boxes = line_pair(METAL["metal1"], 0.5, gap, 3.0)
    only(check(tmp_path, mirrored(boxes, orientation)), "space_metal1", count)


@pytest.mark.parametrize("width, count", [(0.29, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, count):
    boxes = line_pair(METAL["metal1"], width, 0.2, 3.0)
    only(check(tmp_path, boxes), "space_metal1", count)


@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("orientation", ["right", "left", "up", "down"])
@pytest.mark.parametrize("gap, count", [(0.239, 1), (0.241, 0)])
def test_upper_metal_wide_space(tmp_path, metal, orientation, gap, count):
    boxes = line_pair(METAL[metal], 0.5, gap, 3.0)
    only(check(tmp_path, mirrored(boxes, orientation)), f"space_{metal}", count)


@pytest.mark.parametrize("width, count", [(0.38, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, width, count):
    boxes = line_pair(METAL["metal2"], width, 0.23, 3.0)
    only(check(tmp_path, boxes), "space_metal2", count)


@pytest.mark.parametrize("run, offset, count", [
    (0.99, 0.0, 0), (1.01, 0.0, 1),
    (3.0, 4.01, 0), (3.0, 3.99, 1),  # other line hangs over the end: run 0.99 and 1.01
])
def test_run_threshold(tmp_path, run, offset, count):
    boxes = line_pair(METAL["metal1"], 0.5, 0.2, run, offset=offset)
    only(check(tmp_path, boxes), "space_metal1", count)


@pytest.mark.parametrize("orientation", ["right", "left", "up"])
@pytest.mark.parametrize("metal", ["metal1", "metal2"])
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.61, 0)])
def test_ten_micron_space(tmp_path, orientation, metal, gap, count):
    boxes = line_pair(METAL[metal], 10.5, gap, 12.0, other_width=0.5, length=12.0)
    only(check(tmp_path, mirrored(boxes, orientation)), f"space_{metal}_10um", count)


@pytest.mark.parametrize("width, run, count", [
    (9.99, 12.0, 0), (10.01, 12.0, 1), (10.5, 9.99, 0), (10.5, 10.01, 1)])
def test_ten_micron_thresholds(tmp_path, width, run, count):
    boxes = line_pair(METAL["metal1"], width, 0.5, run, other_width=0.5, length=12.0)
    only(check(tmp_path, boxes), "space_metal1_10um", count)


def test_two_wide_lines_count_once(tmp_path):
    # Two wide lines face each other. A check of metal against its own wide
    # part finds nothing here (shielding), and a two-way check finds it twice.
    boxes = line_pair(METAL["metal1"], 0.5, 0.2, 5.0, other_width=0.5)
    only(check(tmp_path, boxes), "space_metal1", 1)
    boxes = line_pair(METAL["metal1"], 10.5, 0.5, 12.0, other_width=10.5, length=12.0)
    only(check(tmp_path, boxes), "space_metal1_10um", 1)


def test_jogged_neighbour_counts_once(tmp_path):
    # one neighbour facing the wide line with two edges, 0.2 and 0.21 um away
    metal = METAL["metal1"]
    boxes = [(metal, (0, 0, 0.5, 5)), (metal, (0.7, 0.5, 0.9, 2.5)), (metal, (0.71, 2.5, 0.91, 4.5))]
    only(check(tmp_path, boxes), "space_metal1", 1)


def test_line_that_narrows_is_clean(tmp_path):
    # wide line with a narrow tail and a narrow arm of its own, no neighbour
    metal = METAL["metal1"]
    boxes = [(metal, (0, 0, 1, 5)), (metal, (0.4, 5, 0.6, 9)), (metal, (1, 1, 4, 1.2))]
    only(check(tmp_path, boxes), "space_metal1", 0)


def test_notch_beside_wide_part(tmp_path):
    # narrow arm folded back along its own wide line at 0.2 um over 3 um
    metal = METAL["metal1"]
    boxes = [(metal, (0, 0, 1, 5)), (metal, (1, 4.8, 1.4, 5)), (metal, (1.2, 1, 1.4, 5))]
    only(check(tmp_path, boxes), "space_metal1", 1)


@pytest.mark.parametrize("gap, run, count", [(4.9, 50.5, 1), (5.1, 50.5, 0), (4.9, 49.5, 0)])
def test_topmetal2_space(tmp_path, gap, run, count):
    boxes = line_pair(METAL["topmetal2"], 5.5, gap, run, other_width=2.0, length=60.0)
    only(check(tmp_path, mirrored(boxes, "left")), "space_topmetal2", count)
    only(check(tmp_path, boxes), "space_topmetal2", count)


def test_shapes_in_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("WIRE")
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 0.5, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.7, 0)))
    only(layout_rules.figures(layout, top)[0], "space_metal1", 1)


# COMMAND LINE
def run(*args, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60, env=environment)


# PORT LABELS
def labelled(path, labels, cell="COLUMN"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*METAL["metal1"])).insert(db.DBox(0, 0, 10, 10))
    child = layout.create_cell("CHILD")
    child.shapes(layout.layer(8, 25)).insert(db.DText("VSS", 1.0, 1.0))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    for index, name in enumerate(labels):
        top.shapes(layout.layer(8, 25)).insert(db.DText(name, 1.0 + index, 5.0))
    layout.write(str(path))
    return path


def netlist(path, ports, cell="column"):
    head, tail = ports[:2], ports[2:]
    path.write_text(f"* extracted\n.subckt {cell} {' '.join(head)}\n+ {' '.join(tail)}\nX0 a b c d nmos w=1u\n.ends\n")
    return path


@pytest.mark.parametrize("labels, missing", [
    (["SO", "RBL", "VDD", "VSS"], 0),
    (["SO", "RBL", "VDD"], 1),  # VSS is labelled only in a subcell
    (["so", "VDD"], 2),
])
def test_unlabelled_ports(tmp_path, labels, missing):
    gds = labelled(tmp_path / "case.gds", labels)
    spice = netlist(tmp_path / "case.spice", ["SO", "RBL", "VDD", "VSS"])
    done = run(gds, "--cell", "COLUMN", netlist=spice)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["ports"] == "4"
    assert figures["unlabelled_ports"] == str(missing)


def test_netlist_without_the_cell_fails(tmp_path):
    gds = labelled(tmp_path / "case.gds", ["SO"])
    spice = netlist(tmp_path / "case.spice", ["SO", "VSS"], cell="other")
    done = run(gds, "--cell", "COLUMN", netlist=spice)
    assert done.returncode != 0 and "defines no subcircuit COLUMN" in done.stderr
    done = run(gds, "--cell", "COLUMN", netlist=tmp_path / "none.spice")
    assert done.returncode != 0 and "no such netlist" in done.stderr


def test_command_line_figures(tmp_path):
    boxes = tie() + [(ACTIV, (19, 0, 22, 1))] + line_pair(METAL["metal2"], 0.5, 0.23, 3.0)
    gds = write_gds(tmp_path / "case.gds", boxes, cell="COLUMN")
    done = run(gds, "--cell", "COLUMN")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["lub_violations"] == "1"
    assert figures["space_metal2_violations"] == "1"
    assert figures["metal_space_violations"] == "1"
    assert "LU.b:" in done.stderr and "space_metal2:" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("missing", "no such GDS file"), ("text", "cannot read"), ("truncated", "cannot read"),
    ("empty_file", "cannot read"), ("no_cells", "holds no cells"), ("empty_cell", "is empty"),
    ("wrong_cell", "no cell NOCELL"), ("two_tops", "2 top cells"),
])
def test_bad_input_fails(tmp_path, case, message):
    gds = tmp_path / "case.gds"
    args = [gds]
    if case == "text":
        gds.write_text("this is no layout\n")
    elif case == "truncated":
        write_gds(gds, line_pair(METAL["metal1"], 0.5, 0.2, 3.0) * 20)
        gds.write_bytes(gds.read_bytes()[:200])
    elif case == "empty_file":
        gds.write_bytes(b"")
    elif case == "no_cells":
        db.Layout().write(str(gds))
    elif case == "empty_cell":
        write_gds(gds, [])
    elif case == "wrong_cell":
        write_gds(gds, tie())
        args += ["--cell", "NOCELL"]
    elif case == "two_tops":
        layout = db.Layout()
        for name in ("A", "B"):
            layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 500))
        layout.write(str(gds))
    done = run(*args)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "layout_rules: " in done.stderr and message in done.stderr
