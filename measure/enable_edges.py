import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import figures, waveform, wrdata

OUTPUTS = ("lp", "bp", "bpn", "hp", "br", "ap")
# the band that ends a transient is 1% of the range's full-scale input
BAND = {"wide": 0.1e-6, "narrow": 0.025e-6}
# the window ends this long before the next edge, and its last tenth gives the settled value
MARGIN = 20e-9


def transient(time, currents, start, stop, band):
    """Largest output current from an edge to stop, and the time after the edge until every
    output stays within band of its settled value."""
    stop -= MARGIN
    inside = (time >= start) & (time <= stop)
    peak, duration = 0.0, 0.0
    for current in currents:
        final = waveform.average(time, current, stop - 0.1 * (stop - start), stop)
        peak = max(peak, float(np.max(np.abs(current[inside]))))
        outside = np.nonzero(inside & (np.abs(current - final) > band))[0]
        if len(outside):
            if outside[-1] == np.nonzero(inside)[0][-1]:
                raise figures.MeasureError(f"an output is still outside the band at {stop:.4g} s")
            duration = max(duration, float(time[outside[-1] + 1]) - start)
    return peak, duration


def measure(folder):
    found = {}
    for name in ("wide", "narrow"):
        data = wrdata.read(folder / f"edges_{name}.txt", ["time", "v(en)"] + [f"i(v{output})" for output in OUTPUTS])
        time = data["time"]
        currents = [data[f"i(v{output})"] for output in OUTPUTS]
        rise = waveform.edge(time, data["v(en)"], rising=True, name="v(en)")
        fall = waveform.edge(time, data["v(en)"], rising=False, after=rise, name="v(en)")
        for edge, stop, label in ((rise, fall, "on"), (fall, time[-1], "off")):
            peak, duration = transient(time, currents, edge, stop, BAND[name])
            found[f"edge_{label}_{name}_peak_ua"] = peak * 1e6
            found[f"edge_{label}_{name}_duration_ns"] = duration * 1e9
    return found


if __name__ == "__main__":
    figures.main(measure)
