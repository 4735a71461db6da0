import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import figures, wrdata
from measure.figures import MeasureError

CASES = ("wide_0p", "wide_10p", "narrow_0p", "narrow_10p")


def loop_gain(forward, returned, probe):
    """Loop gain from Tian's two runs at one break.

    The probe's voltage source is placed from the driven side of the break (forward,
    its positive node) to the driving side (returned), and the current is injected
    into the driving side. forward and returned come from the run with 1 V injected,
    probe is the source's current in the run with 1 A injected. The result is the
    return ratio, positive at low frequency for negative feedback.
    """
    forward, returned, probe = (np.asarray(value, dtype=complex) for value in (forward, returned, probe))
    if np.any(forward == 0) or np.any(probe == 0):
        raise MeasureError("a probe quantity is exactly zero, so the probe is not in the loop")
    voltage_ratio = -returned / forward
    current_ratio = -(probe + 1) / probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and the smallest phase margin over every unity crossing, in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 10:
        raise MeasureError("the loop gain needs at least 10 points on a common frequency scale")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency scale does not rise throughout")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at a phase of {phase[0]:.0f} degrees, so the loop is not negative feedback there")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, with no unity crossing to judge")

    above = magnitude > 1
    downward = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(downward) == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    margins = []
    for k in downward:
        decade = np.log(frequency[k:k + 2])
        level = np.log(magnitude[k:k + 2])
        crossing = decade[0] + (0 - level[0]) * (decade[1] - decade[0]) / (level[1] - level[0])
        margins.append((180 + np.interp(crossing, decade, phase[k:k + 2]), float(np.exp(crossing))))
    margin, unity = min(margins)
    return unity, float(margin)


def case_margin(folder, case):
    voltage = wrdata.read(folder / f"loop_{case}_voltage.txt", ["frequency", "forward", "returned"])
    current = wrdata.read(folder / f"loop_{case}_current.txt", ["frequency", "probe"])
    if voltage["frequency"].shape != current["frequency"].shape or not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"the two runs of {case} do not share a frequency scale")
    for name, values in (("forward", voltage["forward"]), ("returned", voltage["returned"]), ("probe", current["probe"])):
        if not np.iscomplexobj(values):
            raise MeasureError(f"{name} of {case} is not complex, so it is not an ac result")
    gain = loop_gain(voltage["forward"], voltage["returned"], current["probe"])
    return phase_margin(voltage["frequency"], gain)


def measure(folder):
    found = {}
    for case in CASES:
        unity, margin = case_margin(folder, case)
        found[f"pm_{case}_deg"] = margin
        found[f"unity_{case}_mhz"] = unity / 1e6
    found["pm_deg"] = figures.worst([found[f"pm_{case}_deg"] for case in CASES], lower_is_worse=True)
    return found


if __name__ == "__main__":
    figures.main(measure)
