import numpy as np

from measure.figures import MeasureError


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise MeasureError("frequency and response differ in shape")
    if len(frequency) < 5:
        raise MeasureError(f"a sweep of {len(frequency)} points is too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep's frequencies must be positive and rising")
    return frequency, response


def _level_crossing(log_frequency, log_magnitude, level, first, last):
    """Interpolated log frequency where the magnitude passes level between samples first and last."""
    y0, y1 = log_magnitude[first], log_magnitude[last]
    return log_frequency[first] + (level - y0) * (log_frequency[last] - log_frequency[first]) / (y1 - y0)


def band_pass_peak(frequency, response):
    """Centre frequency and Q of a band-pass response.

    The centre is the vertex of a parabola in log frequency and log magnitude through
    the largest sample and its neighbours, and Q is the centre over the -3 dB width.
    """
    frequency, response = _checked(frequency, response)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the band-pass response is zero at some frequency")
    log_frequency, log_magnitude = np.log(frequency), np.log(magnitude)

    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise MeasureError(f"the band-pass magnitude peaks at the end of the sweep ({frequency[peak]:.4g} Hz), so no peak is found")
    a, b, c = np.polyfit(log_frequency[peak - 1:peak + 2], log_magnitude[peak - 1:peak + 2], 2)
    if a >= 0:
        raise MeasureError(f"the band-pass magnitude near {frequency[peak]:.4g} Hz is not a peak")
    log_centre = -b / (2 * a)
    log_peak = c - b * b / (4 * a)
    level = log_peak - 0.5 * np.log(2.0)

    below = np.nonzero(log_magnitude[:peak] < level)[0]
    above = np.nonzero(log_magnitude[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        side = "below" if len(below) == 0 else "above"
        raise MeasureError(f"the band-pass response never falls 3 dB under its peak {side} the centre")
    low = below[-1]
    high = peak + above[0]
    log_low = _level_crossing(log_frequency, log_magnitude, level, low, low + 1)
    log_high = _level_crossing(log_frequency, log_magnitude, level, high - 1, high)

    centre = float(np.exp(log_centre))
    return centre, centre / float(np.exp(log_high) - np.exp(log_low))


def magnitude_at(frequency, response, target):
    """Magnitude at target, interpolated in log frequency and log magnitude."""
    frequency, response = _checked(frequency, response)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(magnitude))))


def phase_crossing(frequency, response, degrees):
    """First frequency where the unwrapped phase falls through degrees, interpolated in log frequency."""
    frequency, response = _checked(frequency, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    under = np.nonzero(phase < degrees)[0]
    if len(under) == 0 or under[0] == 0:
        raise MeasureError(f"the phase never falls through {degrees:g} degrees within the sweep")
    k = under[0]
    log_frequency = np.log(frequency)
    fraction = (degrees - phase[k - 1]) / (phase[k] - phase[k - 1])
    return float(np.exp(log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1])))


def largest_magnitude(frequency, response, low, high):
    """Largest magnitude from low to high, over the samples between them and the two ends interpolated."""
    frequency, response = _checked(frequency, response)
    if not low < high:
        raise MeasureError(f"the band from {low:.4g} to {high:.4g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    ends = [magnitude_at(frequency, response, edge) for edge in (low, high)]
    return float(max(ends + list(np.abs(response[inside]))))
