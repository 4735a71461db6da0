import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def worst(values, lower_is_worse):
    """The worst of a set of results, the same for any order of them."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no results to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a result is not a finite number: {values}")
    return min(values) if lower_is_worse else max(values)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure, and exit non-zero with its message when anything is wrong."""
    try:
        report(measure(run_folder()))
    except MeasureError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
