import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, waveform, wrdata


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
        found[f"wake_{name}_us"] = delay * 1e6
        found[f"lp_final_{name}_ua"] = final * 1e6
        lows.append(low)
        highs.append(high)
    found["iin_min_v"] = figures.worst(lows, lower_is_worse=True)
    found["iin_max_v"] = figures.worst(highs, lower_is_worse=False)
    return found


if __name__ == "__main__":
    figures.main(measure)
