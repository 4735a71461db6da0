import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import figures, response, sweeps

STOPBAND_TOP = 300e6

# the parts that benches/ac.inc sweeps in each range, in rising frequency
PARTS = ("gain", "peak", "stop")


def range_figures(sweep):
    peak = sweep.largest("bp")
    centre, quality = response.band_pass_peak(peak["frequency"], peak["bp"])
    phase90 = response.phase_crossing(peak["frequency"], peak["lp"], -90.0)
    low = sweep.holding(centre / 10, centre / 10)
    gain = response.magnitude_at(low["frequency"], low["lp"], centre / 10)
    high = sweep.holding(10 * centre, STOPBAND_TOP)
    stopband = response.largest_magnitude(high["frequency"], high["lp"], 10 * centre, STOPBAND_TOP)
    return centre, quality, 20 * np.log10(gain), phase90, 20 * np.log10(stopband)


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        sweep = sweeps.join([folder / f"ac_{name}_{part}.txt" for part in PARTS], ["lp", "bp"])
        centre, quality, gain_db, phase90, stopband_db = range_figures(sweep)
        found |= {f"f0_{name}_mhz": centre / 1e6, f"q_{name}": quality, f"lp_gain_{name}_db": gain_db,
                  f"lp_phase90_{name}_mhz": phase90 / 1e6, f"lp_stopband_{name}_db": stopband_db}
    found["pole_ratio"] = found["f0_wide_mhz"] / found["f0_narrow_mhz"]
    return found


if __name__ == "__main__":
    figures.main(measure)
