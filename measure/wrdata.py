from pathlib import Path

import numpy as np

from measure.figures import MeasureError


def read(path, names, minimum_rows=10):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale is returned under its own name (time or frequency). A vector that is
    written twice in a row holds the real and imaginary parts of a complex one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} starts with numbers, not a header of vector names (wr_vecnames unset?)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under a header of {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not all numbers: {line.strip()}") from None
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, fewer than {minimum_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path} holds {name} in two places")
        if index + 1 < len(header) and header[index + 1] == name and index > 0:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1

    scale = header[0]
    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path}: the {scale} column does not rise throughout")
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (it holds {', '.join(columns)})")
    return columns
