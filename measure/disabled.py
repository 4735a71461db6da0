import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, waveform, wrdata

SPAN = 0.5e-6


def held(path):
    """Sum of the six output currents over the last stretch of the disabled state."""
    data = wrdata.read(path, ["time", "v(en)", "outputs"])
    time = data["time"]
    rise = waveform.edge(time, data["v(en)"], rising=True, name="v(en)")
    fall = waveform.edge(time, data["v(en)"], rising=False, after=rise, name="v(en)")
    if time[-1] - fall < 2 * SPAN:
        raise figures.MeasureError(f"{path.name}: the disabled stretch from {fall:.4g} s to {time[-1]:.4g} s is too short to settle")
    return waveform.average(time, data["outputs"], time[-1] - SPAN, time[-1], "output currents")


def measure(folder):
    found = {f"outputs_off_{name}_ua": held(folder / f"disabled_{name}.txt") * 1e6 for name in ("wide", "narrow")}
    found["outputs_off_ua"] = figures.worst(found.values(), lower_is_worse=False)
    return found


if __name__ == "__main__":
    figures.main(measure)
