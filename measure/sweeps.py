import numpy as np

from measure import wrdata
from measure.figures import MeasureError


class Sweep:
    """Several ac sweeps of one circuit, read side by side.

    A figure is taken from the one part that holds all the frequencies it needs, or from parts
    that follow each other on one grid, and never interpolated across a gap between two parts.
    """

    def __init__(self, parts):
        self.parts = parts

    def holding(self, low, high):
        """The part whose frequencies reach from low to high, or parts that follow each other on one
        grid, with no point missing at their joint, joined into one."""
        for first in range(len(self.parts)):
            part = self.parts[first]
            for following in self.parts[first + 1:] + [None]:
                if part["frequency"][0] <= low and high <= part["frequency"][-1]:
                    return part
                if following is None or not contiguous(part, following):
                    break
                part = {name: np.concatenate([part[name], following[name]]) for name in part}
        spans = ", ".join(f"{part['frequency'][0]:.4g} to {part['frequency'][-1]:.4g} Hz" for part in self.parts)
        raise MeasureError(f"no sweep reaches from {low:.4g} to {high:.4g} Hz (the sweeps run {spans})")

    def largest(self, name):
        """The part in which the magnitude of name is largest."""
        return max(self.parts, key=lambda part: np.max(np.abs(part[name])))


def contiguous(part, following):
    """Whether following starts at the very next point of part's logarithmic grid."""
    frequency = part["frequency"]
    if len(frequency) < 2:
        return False
    step = np.log(frequency[-1] / frequency[-2])
    return abs(np.log(following["frequency"][0] / frequency[-1]) / step - 1) < 0.01


def join(paths, names):
    """Read the parts of a sweep, which must follow each other in frequency without overlap."""
    parts = [wrdata.read(path, ["frequency", *names]) for path in paths]
    for path, previous, part in zip(paths[1:], parts, parts[1:]):
        if part["frequency"][0] <= previous["frequency"][-1]:
            raise MeasureError(f"{path.name} starts at {part['frequency'][0]:.4g} Hz, inside or below the sweep before it")
    return Sweep(parts)
