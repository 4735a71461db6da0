import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, waveform, wrdata
from measure.figures import MeasureError

# the DC input of each range in benches/wakeup.sp, and the LP gain window of the specification
INPUTS = {"wide": 10e-6, "narrow": 2.5e-6}
GAIN_WINDOW_DB = 1.0


def wake(path):
    data = wrdata.read(path, ["time", "v(en)", "v(iin)", "lp"])
    time = data["time"]
    edge = waveform.edge(time, data["v(en)"], rising=True, name="v(en)")
    delay, final = waveform.settling_time(time, data["lp"], edge, rising=True, name=f"LP output of {path.name}")
    after = time >= edge
    return delay, final, data["v(iin)"][after].min(), data["v(iin)"][after].max()


def measure(folder):
    found, lows, highs = {}, [], []
    for name in ("wide", "narrow"):
        delay, final, low, high = wake(folder / f"wakeup_{name}.txt")

        # a settled level off the DC gain is a wrong state, not a wake-up
        gain_db = 20 * np.log10(final / INPUTS[name])
        if abs(gain_db) > GAIN_WINDOW_DB:
            raise MeasureError(f"the {name} LP output settles at {final * 1e6:.4g} uA, {gain_db:+.2f} dB off its "
                               f"{INPUTS[name] * 1e6:g} uA input, outside the LP gain window")
        found[f"wake_{name}_us"] = delay * 1e6
        found[f"lp_final_{name}_ua"] = final * 1e6
        found[f"lp_final_gain_{name}_db"] = gain_db
        lows.append(low)
        highs.append(high)
    found["iin_min_v"] = figures.worst(lows, lower_is_worse=True)
    found["iin_max_v"] = figures.worst(highs, lower_is_worse=False)
    return found


if __name__ == "__main__":
    figures.main(measure)
