#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 LAYERS (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 256

# WIDE-LINE SPACING (name, layer, line wider than, run above, space; um)
# TM2 is the kit's recommended TM2.bR, which it skips inside IND. We measure it
# everywhere as a plain rule.
WIDE_RULES = [
    ("space_metal1", "metal1", 0.3, 1.0, 0.22),
    ("space_metal1_10um", "metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"space_metal{number}", f"metal{number}", 0.39, 1.0, 0.24),
        (f"space_metal{number}_10um", f"metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("space_topmetal2", "topmetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if layout.cells() == 0:
        raise LayoutError(f"{path} holds no cells")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, give --cell")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


# LU.B
def pwell(layout, cell):
    return db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)


def nplus_areas(layout, cell):
    # N+ is Activ outside pSD in PWell, as the kit derives it
    nactiv = shapes(layout, cell, ACTIV) - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK)
    return nactiv & pwell(layout, cell)


def substrate_ties(layout, cell):
    # The kit counts any pSD Activ in PWell as a tie. Ours must hold a contact.
    ptap = shapes(layout, cell, ACTIV) & shapes(layout, cell, PSD) & pwell(layout, cell)
    return ptap.interacting(shapes(layout, cell, CONT))


def lub_violations(layout, cell):
    """Parts of N+ areas farther than 20 um from every substrate tie."""
    # The kit flags only N+ areas with no tie within 20 um at all (octagon
    # sizing). We flag every part beyond 20 um, Euclidean. The circle's points
    # lie on the radius, so the reach errs short by under 2 nm.
    radius = um(layout, TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = substrate_ties(layout, cell).minkowski_sum(circle)
    return (nplus_areas(layout, cell) - reach).merged()


# WIDE-LINE SPACING
def wide_space_markers(layout, metal, width, run, space):
    half = um(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    rest = metal - wide
    args = dict(metrics=db.Metrics.Projection, min_projection=um(layout, run) + 1)

    # The kit checks metal against its own wide part (M1.e, Mn.e), where each
    # line's coincident edge shields the gap between two wide lines, and two
    # 0.5 um Metal1 lines 0.2 um apart pass. Here the wide parts are checked
    # among themselves and the rest against them.
    pairs = wide.space_check(um(layout, space), **args)

    # the rest abuts its own wide part at zero distance
    pairs += rest.separation_check(
        wide, um(layout, space),
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance, **args)
    return pairs.polygons().merged()


def metal_space_violations(layout, cell):
    """Marker regions of every wide-line spacing rule, by rule name."""
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    return {
        name: wide_space_markers(layout, metals[metal], width, run, space)
        for name, metal, width, run, space in WIDE_RULES
    }


# PORT LABELS
def subckt_ports(path, name):
    """Ports of .subckt name in a SPICE netlist, continuation lines joined."""
    if not os.path.isfile(path):
        raise LayoutError(f"no such netlist: {path}")
    text = open(path, errors="replace").read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path} defines no subcircuit {name}")


def unlabelled_ports(layout, cell, ports):
    """Ports of the netlist that no text in the top cell names."""
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string.upper())
    return [port for port in ports if port.upper() not in labels]


def figures(layout, cell):
    lub = lub_violations(layout, cell)
    spacing = metal_space_violations(layout, cell)
    result = {
        "nplus_areas": nplus_areas(layout, cell).merged().count(),
        "substrate_ties": substrate_ties(layout, cell).merged().count(),
        "lub_violations": lub.count(),
    }
    for name, markers in spacing.items():
        result[f"{name}_violations"] = markers.count()
    result["metal_space_violations"] = sum(markers.count() for markers in spacing.values())
    markers = {"LU.b": lub, **spacing}
    return result, markers


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing counts of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose ports must be labelled in the top cell (default: $SIGNOFF_NETLIST)")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.cell)
        ports = subckt_ports(options.netlist, top.name) if options.netlist else None
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    result, markers = figures(layout, top)
    if ports is not None:
        missing = unlabelled_ports(layout, top, ports)
        result["ports"] = len(ports)
        result["unlabelled_ports"] = len(missing)
        for port in missing:
            print(f"unlabelled port: {port}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")

    # violation locations (um) go to stderr so that stdout stays one figure a line
    for rule, region in markers.items():
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"{rule}: {box.left:.3f},{box.bottom:.3f} {box.right:.3f},{box.top:.3f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
