import numpy as np
import pytest

from measure import spectrum
from measure.figures import MeasureError


def two_tones(step=0.25e-9, stop=3.1e-6):
    time = np.arange(0, stop + step / 2, step)
    value = 3e-7 + 1.03e-6 * np.sin(2 * np.pi * 2e6 * time + 0.3) + 0.056e-6 * np.cos(2 * np.pi * 32e6 * time - 1.1)
    return time, value


def test_tone_amplitudes():
    time, value = two_tones()
    low, high = spectrum.tone_amplitudes(time, value, [2e6, 32e6], 2.1e-6, 3.1e-6)
    assert low == pytest.approx(1.03e-6, rel=1e-3)
    assert high == pytest.approx(0.056e-6, rel=1e-3)


def test_window_of_broken_periods_fails():
    time, value = two_tones()
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum.tone_amplitudes(time, value, [2e6, 32e6], 2.1e-6, 3.0e-6)


def test_coarse_record_fails():
    time, value = two_tones(step=5e-9)
    with pytest.raises(MeasureError, match="too coarse"):
        spectrum.tone_amplitudes(time, value, [2e6, 32e6], 2.1e-6, 3.1e-6)


def distorted(step=1e-9, harmonics={2: 0.005, 3: 0.01, 10: 0.05}):
    time = np.arange(0, 7.1e-6 + step / 2, step)
    value = 10e-6 * np.sin(2 * np.pi * 1e6 * time)
    for order, share in harmonics.items():
        value += share * 10e-6 * np.sin(2 * np.pi * order * 1e6 * time + order)
    return time, value


def test_harmonic_distortion_over_two_to_nine():
    time, value = distorted()
    expected = 100 * np.hypot(0.005, 0.01)
    assert spectrum.harmonic_distortion(time, value, 1e6, 2.1e-6, 5) == pytest.approx(expected, rel=0.01)


def test_distortion_needs_five_periods():
    time, value = distorted()
    with pytest.raises(MeasureError, match="too few"):
        spectrum.harmonic_distortion(time, value, 1e6, 2.1e-6, 4)


def test_distortion_window_past_the_record_fails():
    time, value = distorted()
    with pytest.raises(MeasureError, match="not inside"):
        spectrum.harmonic_distortion(time, value, 1e6, 3.1e-6, 5)
