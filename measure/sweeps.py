import numpy as np

from measure import wrdata
from measure.figures import MeasureError


class Sweep:
    """Several ac sweeps of one circuit, read side by side.

    A figure is taken from the one part that holds all the frequencies it needs, and
    never interpolated across the gap between two parts.
    """

    def __init__(self, parts):
        self.parts = parts

    def holding(self, low, high):
        """The part whose frequencies reach from low to high."""
        for part in self.parts:
            if part["frequency"][0] <= low and high <= part["frequency"][-1]:
                return part
        spans = ", ".join(f"{part['frequency'][0]:.4g} to {part['frequency'][-1]:.4g} Hz" for part in self.parts)
        raise MeasureError(f"no sweep reaches from {low:.4g} to {high:.4g} Hz (the sweeps run {spans})")

    def largest(self, name):
        """The part in which the magnitude of name is largest."""
        return max(self.parts, key=lambda part: np.max(np.abs(part[name])))


def join(paths, names):
    """Read the parts of a sweep, which must follow each other in frequency without overlap."""
    parts = [wrdata.read(path, ["frequency", *names]) for path in paths]
    for path, previous, part in zip(paths[1:], parts, parts[1:]):
        if part["frequency"][0] <= previous["frequency"][-1]:
            raise MeasureError(f"{path.name} starts at {part['frequency'][0]:.4g} Hz, inside or below the sweep before it")
    return Sweep(parts)
