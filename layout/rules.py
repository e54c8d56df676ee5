#!/usr/bin/env python3
"""Own check of LU.b and the wide-metal spacing of SG13G2 on one layout: rules.py GDS TOPCELL."""
import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers of the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}

# LU.b: farthest point of N+ outside a well from a substrate tie
LU_B_UM = 20.0

# wide-line spacing: line wider than, parallel run above, least space (um)
WIDE_METAL1 = (0.30, 1.0, 0.22)
WIDE_METALN = (0.39, 1.0, 0.24)
WIDE_HUGE = (10.0, 10.0, 0.60)

# The tie region is grown by a polygon whose corners lie on the circle, so a point it
# leaves out is farther than the radius. 128 corners keep that within 0.03% of it.
CIRCLE_CORNERS = 128


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path}: no cell {top_name}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    step = 2 * math.pi / CIRCLE_CORNERS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_CORNERS)])


def uncovered(nplus, ties, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    return nplus - ties.minkowski_sum(circle(radius))


def farthest(nplus, ties, resolution):
    """Largest distance (dbu) from a point of nplus to the nearest tie, to within resolution."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_CORNERS)) + 1
    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top, dbu):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    pwell = db.Region(top.bbox()) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ptap = activ & psd & pwell
    ties = ptap.overlapping(shapes(layout, top, CONT) & ptap)

    details = {"nplus_areas": nplus.count(), "substrate_ties": ties.count()}
    if nplus.is_empty():
        print(f"LU.b: {top.name} holds no N+ area outside a well, so the distance is given as 0")
        return 0.0, details
    if ties.is_empty():
        raise RuleError(f"LU.b: {top.name} holds N+ area outside a well but no contacted substrate tie")

    far = farthest(nplus, ties, resolution=max(1, round(0.002 / dbu))) * dbu
    beyond = uncovered(nplus, ties, round(LU_B_UM / dbu))
    details["nplus_areas_beyond_limit"] = nplus.interacting(beyond).count()
    return far, details


def wide_spacing(metal, dbu, rules):
    """Gaps that break any of the rules beside a wide part of metal; a gap that breaks two counts once."""
    markers = db.Region()
    for wider, run, space in rules:
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # Shielding stays off, because the wide line's own edge in metal lies on the edge
        # under test and would hide every gap. A line inside a gap then shields nothing,
        # which can only add errors.
        pairs = wide.separation_check(metal, round(space / dbu), metrics=db.Region.Projection,
                                      min_projection=round(run / dbu) + 1, shielded=False)
        markers += pairs.polygons()
    markers.merge()
    return markers.count()


def same_block(netlist, top_name):
    """A sign-off run names the netlist it judges; the layout must be of that block."""
    if not os.path.isfile(netlist):
        raise RuleError(f"{netlist}: no such file")
    with open(netlist, errors="replace") as text:
        names = [line.split()[1].lower() for line in text if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if top_name.lower() not in names:
        raise RuleError(f"{netlist} holds no subcircuit {top_name}, so the layout is not of the block being judged")


def check(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    expected = [ACTIV, CONT, PSD, NWELL, *METALS.values()]
    if all(shapes(layout, top, layer).is_empty() for layer in expected):
        raise RuleError(f"{path}: {top_name} holds none of the layers Activ, Cont, pSD, NWell, Metal1 to Metal5")

    figures = {}
    figures["lub_far_um"], details = latchup(layout, top, dbu)
    total = 0
    for name, layer in METALS.items():
        rules = [WIDE_METAL1 if name == "metal1" else WIDE_METALN, WIDE_HUGE]
        count = wide_spacing(shapes(layout, top, layer), dbu, rules)
        details[f"{name}_wide_space_errors"] = count
        total += count
    figures["wide_space_errors"] = total
    return figures, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="netlist that must define the top cell")
    arguments = parser.parse_args()
    try:
        if arguments.netlist:
            same_block(arguments.netlist, arguments.top)
        figures, details = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"lub_far_um = {figures['lub_far_um']:.3f}")
    print(f"wide_space_errors = {figures['wide_space_errors']}")
    for name, value in details.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
