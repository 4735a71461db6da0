import numpy as np
import pytest
from scipy import signal

from helpers import write_wrdata
from measure import response, wrdata
from measure.figures import MeasureError

DELAY = 3e-9


def biquad(pole, quality, delay=DELAY, start=1e4, stop=1e9, per_decade=200):
    """LP and BP responses of a biquad of known pole and Q, with an added pure delay."""
    frequency = np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)
    w0 = 2 * np.pi * pole
    denominator = [1, w0 / quality, w0 * w0]
    omega = 2 * np.pi * frequency
    lag = np.exp(-1j * omega * delay)
    lp = signal.freqs([w0 * w0], denominator, worN=omega)[1] * lag
    bp = signal.freqs([w0 / quality, 0], denominator, worN=omega)[1] * lag
    return frequency, lp, bp


@pytest.mark.parametrize("pole, quality", [(7.6e6, 1.0), (2.0e6, 1.0), (6.0e6, 0.85), (10e6, 1.2), (1.5e6, 1.2)])
def test_delayed_biquad_reads_back(tmp_path, pole, quality):
    frequency, lp, bp = biquad(pole, quality)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, {"lp": lp, "bp": bp})
    data = wrdata.read(tmp_path / "ac.txt", ["frequency", "lp", "bp"])
    centre, measured_quality = response.band_pass_peak(data["frequency"], data["bp"])
    assert centre == pytest.approx(pole, rel=0.01)
    assert measured_quality == pytest.approx(quality, rel=0.01)


def test_pole_off_by_two_is_caught():
    frequency, _, bp = biquad(2 * 7.6e6, 1.0)
    centre, _ = response.band_pass_peak(frequency, bp)
    assert centre != pytest.approx(7.6e6, rel=0.01)
    assert centre == pytest.approx(2 * 7.6e6, rel=0.01)


def test_quality_off_is_caught():
    frequency, _, bp = biquad(7.6e6, 2.0)
    assert response.band_pass_peak(frequency, bp)[1] != pytest.approx(1.0, rel=0.01)


def test_low_pass_gain_at_a_tenth():
    frequency, lp, _ = biquad(7.6e6, 1.0)
    gain = response.magnitude_at(frequency, lp, 0.76e6)
    expected = 1 / np.sqrt((1 - 0.01) ** 2 + 0.01)
    assert gain == pytest.approx(expected, rel=1e-3)
    assert 20 * np.log10(gain) == pytest.approx(0.0432, abs=0.002)


def test_phase_point_reads_low_with_delay():
    frequency, lp, _ = biquad(7.6e6, 1.0, delay=0.0)
    assert response.phase_crossing(frequency, lp, -90.0) == pytest.approx(7.6e6, rel=0.01)
    frequency, lp, _ = biquad(7.6e6, 1.0)
    assert response.phase_crossing(frequency, lp, -90.0) < 0.95 * 7.6e6


def test_low_pass_has_no_band_pass_peak():
    frequency, lp, _ = biquad(7.6e6, 0.5)
    with pytest.raises(MeasureError, match="no peak|not a peak"):
        response.band_pass_peak(frequency, lp)


def test_sweep_too_narrow_for_the_width_fails():
    frequency, _, bp = biquad(7.6e6, 1.0, start=6e6, stop=20e6)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        response.band_pass_peak(frequency, bp)


def test_gain_outside_the_sweep_fails():
    frequency, lp, _ = biquad(7.6e6, 1.0, start=1e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        response.magnitude_at(frequency, lp, 0.5e6)


def test_nan_in_response_fails():
    frequency, _, bp = biquad(7.6e6, 1.0)
    bp[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        response.band_pass_peak(frequency, bp)


def test_stopband_of_a_second_order_low_pass():
    frequency, lp, _ = biquad(7.6e6, 1.0)
    largest = response.largest_magnitude(frequency, lp, 76e6, 300e6)
    # a Q = 1 low pass falls monotonically, so the largest gain is at ten times the pole: 1/sqrt(99^2 + 10^2)
    assert 20 * np.log10(largest) == pytest.approx(-39.957, abs=0.01)


def test_stopband_from_half_the_frequency_is_caught():
    frequency, lp, _ = biquad(7.6e6, 1.0)
    largest = response.largest_magnitude(frequency, lp, 38e6, 300e6)
    assert 20 * np.log10(largest) == pytest.approx(-27.79, abs=0.01)


def test_stopband_finds_a_peak_inside_the_band():
    frequency, _, bump = biquad(80e6, 2.0)
    largest = response.largest_magnitude(frequency, 0.02 * bump, 20e6, 300e6)
    assert 20 * np.log10(largest) == pytest.approx(20 * np.log10(0.02), abs=0.01)


def test_stopband_reads_a_rising_response_at_its_top():
    frequency, _, _ = biquad(7.6e6, 1.0)
    rising = 1j * frequency / 1e9
    largest = response.largest_magnitude(frequency, rising, 76e6, 300e6)
    assert largest == pytest.approx(0.3, rel=1e-3)


def test_stopband_beyond_the_sweep_fails():
    frequency, lp, _ = biquad(7.6e6, 1.0, stop=2e8)
    with pytest.raises(MeasureError, match="outside the sweep"):
        response.largest_magnitude(frequency, lp, 76e6, 300e6)


def test_empty_stopband_fails():
    frequency, lp, _ = biquad(40e6, 1.0)
    with pytest.raises(MeasureError, match="is empty"):
        response.largest_magnitude(frequency, lp, 400e6, 300e6)
