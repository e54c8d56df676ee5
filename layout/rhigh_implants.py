#!/usr/bin/env python3
"""Adds nSD and EXTBlock over the rhigh resistors of a Magic GDS, in place: rhigh_implants.py GDS TOPCELL."""
import sys

import klayout.db as db

import rules

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
ACTIV = (1, 0)


class ImplantError(Exception):
    pass


def add_implants(path, top_name):
    """Copies each pSD area that holds a PolyRes body onto nSD and EXTBlock; returns how many."""
    try:
        layout, top = rules.load(path, top_name)
    except rules.RuleError as error:
        raise ImplantError(str(error)) from None

    bodies = rules.shapes(layout, top, POLYRES)
    if bodies.is_empty():
        raise ImplantError(f"{path}: {top_name} holds no rhigh body (PolyRes)")

    # rhigh wants nSD identical to its pSD (Rhi.b) and EXTBlock 0.18 um around its poly (Rhi.e),
    # which is where Magic puts the pSD.
    implant = rules.shapes(layout, top, PSD).interacting(bodies)
    if bodies.not_inside(implant).count() > 0:
        raise ImplantError(f"{path}: a PolyRes body in {top_name} lies outside pSD")
    if not (implant & rules.shapes(layout, top, ACTIV)).is_empty():
        raise ImplantError(f"{path}: the pSD over a resistor in {top_name} also covers Activ")

    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(implant)
    layout.write(path)
    return implant.count()


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        count = add_implants(*sys.argv[1:])
    except ImplantError as error:
        sys.exit(f"rhigh_implants: {error}")
    print(f"rhigh_implants: nSD and EXTBlock over {count} resistor areas of {sys.argv[2]}")


if __name__ == "__main__":
    main()
