import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, scale_name, scale, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, table = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.array(table).T]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    """Run a post script as signoff does, from the project root with the run folder in SIGNOFF_DIR."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, f"measure/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr
