import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, spectrum, wrdata

# schedule of benches/thd_levels.sp, each tone read a microsecond after its onset in the wide
# range and three microseconds after it in the narrow range
SCHEDULE = {"wide": {"frequency": 1e6, "start": 2.1e-6}, "narrow": {"frequency": 500e3, "start": 6.1e-6}}
PERIODS = 5


def measure(folder):
    found = {}
    for name, schedule in SCHEDULE.items():
        frequency, start = schedule["frequency"], schedule["start"]
        stop = start + PERIODS / frequency
        data = wrdata.read(folder / f"thd_{name}.txt", ["time", "lp", "input"])
        found[f"tone_{name}_ua"] = spectrum.tone_amplitudes(data["time"], data["input"], [frequency], start, stop)[0] * 1e6
        found[f"thd_{name}_pct"] = spectrum.harmonic_distortion(data["time"], data["lp"], frequency, start, PERIODS)
        found[f"lp_tone_{name}_ua"] = spectrum.tone_amplitudes(data["time"], data["lp"], [frequency], start, stop)[0] * 1e6
    return found


if __name__ == "__main__":
    figures.main(measure)
