#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import klayout.db as db

# layer and datatype, from the kit's KLayout layer table
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# width above which a line is wide, parallel run above which the rule applies, least space
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in (2, 3, 4, 5):
    WIDE_RULES += [
        (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    """The layout cannot be measured, so no count must be printed."""


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, dbu, points=128):
    # inscribed, so a point counted as reached is never farther than the radius
    return db.Polygon([db.Point(round(radius / dbu * math.cos(2 * math.pi * k / points)),
                                round(radius / dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_distance(layout, cell):
    """Parts of N+ active outside any well that lie farther than TIE_REACH from every substrate tie."""
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    substrate = active.bbox()
    outside_wells = db.Region(substrate) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_plus = (active - psd - region(layout, cell, NSD_BLOCK)) & outside_wells
    ties = active & psd & outside_wells
    reached = ties.minkowski_sum(circle(TIE_REACH, layout.dbu))
    far = n_plus - reached
    far.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]


def wide_spacing(layout, cell, layer, width, run, space):
    """Places where a line wider than width faces other metal closer than space over more than run."""
    metal = region(layout, cell, METALS[layer])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return []
    # unshielded, because the wide part lies on its own line's edges and would shield every neighbour
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
                                   round(run / layout.dbu) + 1, None, False)
    markers = pairs.polygons()
    markers.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in markers.each()]


def check_netlist(path, cell_name):
    """The netlist simulated beside this layout must define the cell measured here."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s", text, re.I | re.M):
        raise RuleError(f"{path}: no subcircuit {cell_name}, so the layout is not the one simulated")


def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    if netlist:
        check_netlist(netlist, cell.name)
    found = {"LU.b": tie_distance(layout, cell)}
    for name, layer, width, run, space in WIDE_RULES:
        found[name] = wide_spacing(layout, cell, layer, width, run, space)
    return found


def main():
    parser = argparse.ArgumentParser(description="count LU.b and wide-line spacing violations in a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="netlist that must define the measured cell")
    arguments = parser.parse_args()
    try:
        found = measure(arguments.gds, arguments.cell, arguments.netlist)
    except RuleError as error:
        sys.exit(f"rules: {error}")
    for rule, places in found.items():
        for box in places:
            print(f"{rule} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})", file=sys.stderr)
    print(f"violations = {sum(len(places) for places in found.values())}")


if __name__ == "__main__":
    main()
