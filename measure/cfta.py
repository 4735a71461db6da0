import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, margins


def measure(folder):
    found = {}
    for (name, state), (margin, device, sign) in margins.smallest(margins.read(folder / "margins.txt")).items():
        print(f"smallest {name} margin, {state}, at {device}, input {sign} of full scale")
        found[f"margin_{name}_{state}_mv"] = margin * 1e3
    return found


if __name__ == "__main__":
    figures.main(measure)
