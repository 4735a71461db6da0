import argparse
import sys

import klayout.db as db

from kit import CannotRun, finish, place, read_cell, region, units

# rule, layer, width and parallel run that a line must exceed, and the space it needs, in um
RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def check(path, name, layers):
    layout, cell = read_cell(path, name)
    metals = {layer: region(layout, cell, layer) for layer in layers}
    if all(metal.is_empty() for metal in metals.values()):
        raise CannotRun(f"cell {name} has no shapes on {', '.join(layers)}, so there is nothing to check")

    violations = []
    checked = 0
    for rule, layer, width, run, space in RULES:
        if layer not in metals:
            continue
        metal = metals[layer]
        # an opening by half the width keeps only the lines wider than it, as the kit's deck does
        half = units(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        checked += 1
        # the run must exceed its figure, so the projection needs one database unit more
        # Shielding stays off, since the wide line's own edge would otherwise hide a second wide line beside it.
        # Two wide lines then give each pair twice, once from either side, so each place is kept once.
        pairs = metal.separation_check(wide, units(layout, space), False, db.Metrics.Euclidian,
                                       None, units(layout, run) + 1, None, False)
        places = {}
        for pair in pairs.each():
            places.setdefault(pair.bbox(), pair)
        for pair in places.values():
            violations.append(f"{rule}: {layer} space {pair.distance() * layout.dbu:.3f} um under {space:g} um "
                              f"beside a line wider than {width:g} um over more than {run:g} um, "
                              f"in {place(layout, pair.bbox())}")
    measured = f"{checked} rules with wide lines on {', '.join(layers)}"
    return finish("wide-metal spacing", violations, measured)


def main():
    known = list(dict.fromkeys(layer for _, layer, *_ in RULES))
    parser = argparse.ArgumentParser(description="wide-metal spacing on Metal1 to Metal5 and TopMetal2",
                                     epilog="exit status: 0 clean, 1 violated, 2 the check cannot run")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layers", default=",".join(known),
                        help=f"comma-separated layers to check, default {','.join(known)}")
    arguments = parser.parse_args()
    layers = [layer.strip() for layer in arguments.layers.split(",") if layer.strip()]
    try:
        unknown = [layer for layer in layers if layer not in known]
        if unknown or not layers:
            raise CannotRun(f"unknown layer {', '.join(unknown) or '(none given)'}, known are {', '.join(known)}")
        return check(arguments.gds, arguments.cell, layers)
    except CannotRun as error:
        print(f"wide-metal spacing: cannot run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
