import argparse
import math
import sys

import klayout.db as db

from kit import CannotRun, finish, place, read_cell, region, units

REACH = 20.0
CORNERS = 64


def disk(radius):
    # The polygon lies inside the circle, so the reach is short of the radius by at most
    # radius * (1 - cos(pi / CORNERS)), 24 nm at 20 um, and never long.
    points = []
    for step in range(CORNERS):
        angle = 2 * math.pi * step / CORNERS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check(path, name):
    layout, cell = read_cell(path, name)
    active = region(layout, cell, "Activ")
    if active.is_empty():
        raise CannotRun(f"cell {name} has no Activ, so there is nothing to check")
    wells = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")

    # n and p active outside NWell and PWell:block, as the kit's deck derives them
    n_active = (active - region(layout, cell, "pSD") - region(layout, cell, "nSD.block")) - wells
    p_active = (active & region(layout, cell, "pSD")) - wells

    # a tie counts only where a contact lands on it
    ties = p_active.interacting(region(layout, cell, "Cont"))
    reached = ties.minkowski_sum(disk(units(layout, REACH))).merged() if not ties.is_empty() else db.Region()

    # Every part of an area is held to the reach, where the kit's deck passes an area that touches it anywhere.
    violations = []
    for part in (n_active - reached).each():
        box = part.bbox()
        violations.append(f"LU.b: N+ active farther than {REACH:g} um from a substrate tie, "
                          f"{part.area() * layout.dbu ** 2:.2f} um2 in {place(layout, box)}")
    measured = f"{n_active.count()} N+ areas within {REACH:g} um of {ties.count()} substrate ties"
    return finish("LU.b", violations, measured)


def main():
    parser = argparse.ArgumentParser(
        description="LU.b: every part of an N+ active area outside an NWell within 20 um of a substrate tie",
        epilog="exit status: 0 clean, 1 violated, 2 the check cannot run")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args()
    try:
        return check(arguments.gds, arguments.cell)
    except CannotRun as error:
        print(f"LU.b: cannot run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
