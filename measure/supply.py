import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, waveform, wrdata

SPAN = 0.5e-6
GUARD = 10e-9


def states(path):
    """Power just before en falls, and supply and input currents at the end of the disabled stretch."""
    data = wrdata.read(path, ["time", "v(en)", "supply", "power", "input"])
    time = data["time"]
    rise = waveform.edge(time, data["v(en)"], rising=True, name="v(en)")
    fall = waveform.edge(time, data["v(en)"], rising=False, after=rise, name="v(en)")
    if fall - rise < 2 * SPAN or time[-1] - fall < 2 * SPAN:
        raise figures.MeasureError(f"{path.name}: en is high from {rise:.4g} s to {fall:.4g} s of {time[-1]:.4g} s, too short to settle")
    power = waveform.average(time, data["power"], fall - SPAN - GUARD, fall - GUARD, "power")
    supply = waveform.average(time, data["supply"], time[-1] - SPAN, time[-1], "supply current")
    current = waveform.average(time, data["input"], time[-1] - SPAN, time[-1], "input current")
    return abs(power), abs(supply), abs(current)


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        power, supply, current = states(folder / f"supply_{name}.txt")
        found[f"power_{name}_mw"] = power * 1e3
        found[f"idd_off_{name}_ua"] = supply * 1e6
        found[f"iin_off_{name}_ua"] = current * 1e6
    found["idd_off_ua"] = figures.worst([found["idd_off_wide_ua"], found["idd_off_narrow_ua"]], lower_is_worse=False)
    found["iin_off_ua"] = figures.worst([found["iin_off_wide_ua"], found["iin_off_narrow_ua"]], lower_is_worse=False)
    return found


if __name__ == "__main__":
    figures.main(measure)
