import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, spectrum, wrdata

# schedule of benches/thd.sp: the tone starts at 1.1 us and is read one
# microsecond later, after its onset has settled
FREQUENCY = 1e6
AMPLITUDE = 10e-6
START = 2.1e-6
PERIODS = 5


def measure(folder):
    data = wrdata.read(folder / "thd.txt", ["time", "lp", "input"])
    stop = START + PERIODS / FREQUENCY
    applied = spectrum.tone_amplitudes(data["time"], data["input"], [FREQUENCY], START, stop)[0]
    if abs(applied / AMPLITUDE - 1) > 0.01:
        raise figures.MeasureError(f"the input tone is {applied:.4g} A, not {AMPLITUDE:g} A, so the deck's schedule differs from this script's")
    distortion = spectrum.harmonic_distortion(data["time"], data["lp"], FREQUENCY, START, PERIODS)
    fundamental = spectrum.tone_amplitudes(data["time"], data["lp"], [FREQUENCY], START, stop)[0]
    return {"thd_pct": distortion, "lp_tone_ua": fundamental * 1e6}


if __name__ == "__main__":
    figures.main(measure)
