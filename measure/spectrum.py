import numpy as np

from measure.figures import MeasureError
from measure.waveform import checked


def _whole_periods(start, stop, frequency):
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1.0) or round(periods) < 1:
        raise MeasureError(f"the window from {start:.6g} s to {stop:.6g} s holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
    return int(round(periods))


def _resampled(time, value, start, stop, highest, samples):
    """Uniform samples over [start, stop), after a check that the record resolves highest."""
    time, value = checked(time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if len(steps) == 0 or steps.max() > 1 / (16 * highest):
        coarsest = steps.max() if len(steps) else stop - start
        raise MeasureError(f"the record's step of up to {coarsest:.3g} s is too coarse for {highest:.4g} Hz")
    grid = start + (stop - start) * np.arange(samples) / samples
    return np.interp(grid, time, value)


def tone_amplitudes(time, value, frequencies, start, stop):
    """Peak amplitudes of tones at known frequencies, fitted by least squares over whole periods of each."""
    frequencies = [float(frequency) for frequency in frequencies]
    for frequency in frequencies:
        _whole_periods(start, stop, frequency)
    samples = max(4096, int(64 * (stop - start) * max(frequencies)))
    resampled = _resampled(time, value, start, stop, max(frequencies), samples)
    grid = (stop - start) * np.arange(samples) / samples
    basis = [np.ones(samples)]
    for frequency in frequencies:
        basis += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution = np.linalg.lstsq(np.array(basis).T, resampled, rcond=None)[0]
    return [float(np.hypot(solution[1 + 2 * k], solution[2 + 2 * k])) for k in range(len(frequencies))]


def harmonic_distortion(time, value, frequency, start, periods, harmonics=range(2, 10)):
    """Total harmonic distortion in percent over whole periods of the fundamental."""
    if periods < 5:
        raise MeasureError(f"{periods} periods are too few for distortion, at least 5 are needed")
    harmonics = list(harmonics)
    stop = start + periods / frequency
    per_period = 512
    resampled = _resampled(time, value, start, stop, max(harmonics) * frequency, periods * per_period)
    spectrum = np.abs(np.fft.rfft(resampled)) * 2 / len(resampled)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError(f"there is no fundamental at {frequency:.4g} Hz")
    distortion = np.sqrt(np.sum(spectrum[[h * periods for h in harmonics]] ** 2))
    return float(100 * distortion / fundamental)
