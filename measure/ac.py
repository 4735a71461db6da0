import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import figures, response, wrdata

STOPBAND_TOP = 300e6


def range_figures(path):
    data = wrdata.read(path, ["frequency", "lp", "bp"])
    frequency = data["frequency"]
    centre, quality = response.band_pass_peak(frequency, data["bp"])
    gain = response.magnitude_at(frequency, data["lp"], centre / 10)
    phase90 = response.phase_crossing(frequency, data["lp"], -90.0)
    stopband = response.largest_magnitude(frequency, data["lp"], 10 * centre, STOPBAND_TOP)
    return centre, quality, 20 * np.log10(gain), phase90, 20 * np.log10(stopband)


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        centre, quality, gain_db, phase90, stopband_db = range_figures(folder / f"ac_{name}.txt")
        found |= {f"f0_{name}_mhz": centre / 1e6, f"q_{name}": quality, f"lp_gain_{name}_db": gain_db,
                  f"lp_phase90_{name}_mhz": phase90 / 1e6, f"lp_stopband_{name}_db": stopband_db}
    found["pole_ratio"] = found["f0_wide_mhz"] / found["f0_narrow_mhz"]
    return found


if __name__ == "__main__":
    figures.main(measure)
