from pathlib import Path

import klayout.db as db

# layer and datatype of each layer, from the kit's klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class CannotRun(Exception):
    """The check could not measure the layout, which counts as a failure."""


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {name}")
    return layout, cell


def region(layout, cell, name):
    """All shapes of one layer in the cell and below it, flat and merged."""
    if name not in LAYERS:
        raise CannotRun(f"unknown layer {name}, known are {', '.join(LAYERS)}")
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def units(layout, microns):
    return round(microns / layout.dbu)


def place(layout, box):
    """A box of database units written in um."""
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def finish(check, violations, measured):
    """Print the violations and give the exit code: 0 clean, 1 violated."""
    for violation in violations:
        print(violation)
    if violations:
        print(f"{check}: {len(violations)} violations")
        return 1
    print(f"{check}: clean, {measured}")
    return 0
