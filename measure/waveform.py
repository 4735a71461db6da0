import numpy as np

from measure.figures import MeasureError


def checked(time, value, name="waveform", minimum_points=10):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError(f"time and {name} differ in shape")
    if len(time) < minimum_points:
        raise MeasureError(f"{name} has {len(time)} points, fewer than {minimum_points}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {name} does not rise throughout")
    return time, value


def window(time, value, start, stop, name="waveform"):
    """The samples from start to stop, with both ends interpolated."""
    time, value = checked(time, value, name)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the record of {name} ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]]))


def average(time, value, start, stop, name="waveform"):
    """Time average over a window, by the trapezoid rule."""
    time, value = window(time, value, start, stop, name)
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (stop - start))


def crossing(time, value, level, rising, after=None, name="waveform"):
    """Time of the first crossing of level in the given direction, after a given time."""
    time, value = checked(time, value, name)
    start = time[0] if after is None else after
    above = value > level
    edges = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))[0]
    edges = edges[time[edges + 1] > start]
    if len(edges) == 0:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'} through {level:.4g} after {start:.4g} s")
    k = edges[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def edge(time, value, rising, after=None, least_swing=0.5, name="waveform"):
    """The 50% crossing of a control pin's first edge in the given direction, after a given time."""
    time, value = checked(time, value, name)
    low, high = value.min(), value.max()
    if high - low < least_swing:
        raise MeasureError(f"{name} moves only from {low:.3g} to {high:.3g}, so it has no edge")
    return crossing(time, value, (low + high) / 2, rising, after, name)


def settling_time(time, value, start, rising, tolerance=0.01, final_share=0.05, name="waveform"):
    """Time from start to the last exit from a band of tolerance around the final value,
    and that final value.

    The final value is the time average over the last final_share of the record after
    start. The step from start to the final value must go in the stated direction and be
    larger than the band, so an inverted or missing step does not read as settled.
    """
    time, value = checked(time, value, name)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the record of {name}")
    tail = time[-1] - final_share * (time[-1] - start)
    final = average(time, value, tail, time[-1], name)
    band = tolerance * abs(final)
    initial = float(np.interp(start, time, value))
    step = final - initial
    if band == 0 or abs(step) <= band:
        raise MeasureError(f"{name} makes no step to settle from {initial:.4g} to {final:.4g}")
    if (step > 0) != rising:
        raise MeasureError(f"{name} {'falls' if step < 0 else 'rises'} from {initial:.4g} to {final:.4g} where a {'rise' if rising else 'fall'} was expected")

    after = time > start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    k = outside[-1]
    if k == len(time) - 1:
        raise MeasureError(f"{name} is still outside the {100 * tolerance:g}% band at the end of the record")
    edge = final + band if value[k] > final else final - band
    exit_time = time[k] + (edge - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
    return float(max(exit_time, start) - start), final
