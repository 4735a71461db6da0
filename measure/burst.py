import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import figures, spectrum, wrdata

# tone schedule of benches/burst.sp: tones at a quarter and four times the nominal
# pole, applied after the wake-up allowance and read after their own onset settles
RANGES = {
    "wide": {"pole": 8e6, "start": 2.1e-6, "stop": 3.1e-6},
    "narrow": {"pole": 2e6, "start": 5.1e-6, "stop": 9.1e-6},
}
TONE_AMPLITUDE = 1e-6


def selectivity(path, pole, start, stop):
    data = wrdata.read(path, ["time", "lp", "input"])
    tones = [pole / 4, 4 * pole]
    applied = spectrum.tone_amplitudes(data["time"], data["input"], tones, start, stop)
    for frequency, amplitude in zip(tones, applied):
        if abs(amplitude / TONE_AMPLITUDE - 1) > 0.01:
            raise figures.MeasureError(f"{path.name}: the input tone at {frequency:.4g} Hz is {amplitude:.4g} A, not {TONE_AMPLITUDE:g} A, so the deck's schedule differs from this script's")
    in_band, out_of_band = spectrum.tone_amplitudes(data["time"], data["lp"], tones, start, stop)
    if out_of_band <= 0:
        raise figures.MeasureError(f"{path.name}: no out-of-band tone at the LP output")
    return 20 * np.log10(in_band / out_of_band)


def measure(folder):
    found = {f"lp_selectivity_{name}_db": selectivity(folder / f"burst_{name}.txt", **schedule)
             for name, schedule in RANGES.items()}
    found["lp_selectivity_db"] = figures.worst(found.values(), lower_is_worse=True)
    return found


if __name__ == "__main__":
    figures.main(measure)
