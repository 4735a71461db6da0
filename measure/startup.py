import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, waveform, wrdata


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        path = folder / f"startup_{name}.txt"
        data = wrdata.read(path, ["time", "v(en)", "bias_supply"])
        edge = waveform.edge(data["time"], data["v(en)"], rising=True, name="v(en)")
        delay, final = waveform.settling_time(data["time"], data["bias_supply"], edge, rising=True, name=f"vddb current of {path.name}")
        found[f"start_{name}_ns"] = delay * 1e9
        found[f"vddb_{name}_ua"] = final * 1e6
    return found


if __name__ == "__main__":
    figures.main(measure)
