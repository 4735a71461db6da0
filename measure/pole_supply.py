import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, response, wrdata

# the two ends of the supply range that benches/pole_supply.sp steps
SUPPLIES = ("1.08", "1.32")


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        poles = []
        for supply in SUPPLIES:
            data = wrdata.read(folder / f"pole_supply_{name}_{supply}.txt", ["frequency", "bp"])
            centre, _ = response.band_pass_peak(data["frequency"], data["bp"])
            found[f"f0_{name}_{supply.replace('.', 'v')}_mhz"] = centre / 1e6
            poles.append(centre)
        found[f"pole_supply_ratio_{name}"] = max(poles) / min(poles)
    return found


if __name__ == "__main__":
    figures.main(measure)
