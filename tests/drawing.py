import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# the kit's layer numbers, written out here apart from layout/kit.py so that a slip there shows
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def write_gds(path, shapes, subcells=(), name="top"):
    """Write a cell of boxes in um, {layer: [(left, bottom, right, top)]}, with subcells of the same form.

    Each subcell is a pair of its shapes and the (x, y) in um where it is placed.
    """
    layout = db.Layout()
    layout.dbu = 0.001

    def fill(cell, boxes):
        for layer, rectangles in boxes.items():
            index = layout.layer(*LAYERS[layer])
            for rectangle in rectangles:
                cell.shapes(index).insert(db.DBox(*rectangle))

    top = layout.create_cell(name)
    fill(top, shapes)
    for number, (boxes, (x, y)) in enumerate(subcells):
        child = layout.create_cell(f"part{number}")
        fill(child, boxes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def run_check(script, gds, cell="top", *options):
    """Run a check as CI does and give its exit code and all that it printed."""
    done = subprocess.run([sys.executable, str(ROOT / "layout" / script), str(gds), cell, *options],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr
