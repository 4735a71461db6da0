import numpy as np
import pytest

from measure import waveform
from measure.figures import MeasureError

TAU = 50e-9
EDGE = 100e-9


def first_order_step(final=10e-6, stop=2e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time > EDGE, final * (1 - np.exp(-(time - EDGE) / TAU)), 0.0)
    return time, value


def test_first_order_step_settles_at_tau_ln100():
    time, value = first_order_step()
    delay, final = waveform.settling_time(time, value, EDGE, rising=True)
    assert delay == pytest.approx(TAU * np.log(100), rel=0.01)
    assert final == pytest.approx(10e-6, rel=1e-6)


def test_falling_step_settles_when_a_fall_is_expected():
    time, value = first_order_step()
    delay, _ = waveform.settling_time(time, 20e-6 - value, EDGE, rising=False)
    assert delay == pytest.approx(TAU * np.log(100), rel=0.01)


def test_inverted_waveform_is_caught():
    time, value = first_order_step()
    with pytest.raises(MeasureError, match="falls"):
        waveform.settling_time(time, -value, EDGE, rising=True)


def test_step_in_the_wrong_direction_is_caught():
    time, value = first_order_step()
    with pytest.raises(MeasureError, match="rises"):
        waveform.settling_time(time, value, EDGE, rising=False)


def test_ringing_step_reads_its_last_exit():
    time = np.linspace(0, 3e-6, 300001)
    after = np.clip(time - EDGE, 0, None)
    value = 1 - np.exp(-after / TAU) * np.cos(2 * np.pi * 20e6 * after)
    delay, _ = waveform.settling_time(time, value, EDGE, rising=True)
    outside = time[np.abs(value - 1) > 0.01]
    assert delay == pytest.approx(outside[-1] - EDGE, abs=2e-11)
    assert delay > TAU * np.log(100) * 0.9


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where(time > EDGE, 1 + 0.1 * np.sin(2 * np.pi * 3e6 * time), 0.0)
    with pytest.raises(MeasureError):
        waveform.settling_time(time, value, EDGE, rising=True)


def test_flat_record_has_no_step():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="no step"):
        waveform.settling_time(time, np.full(100, 5e-6), EDGE, rising=True)


def test_edge_is_the_half_swing_crossing():
    time = np.linspace(0, 1e-6, 1001)
    enable = np.interp(time, [0, 100e-9, 101e-9, 1e-6], [0, 0, 1.2, 1.2])
    assert waveform.edge(time, enable, rising=True) == pytest.approx(100.5e-9, abs=1e-12)


def test_swapped_edge_is_caught():
    time = np.linspace(0, 1e-6, 1001)
    enable = np.interp(time, [0, 100e-9, 101e-9, 1e-6], [0, 0, 1.2, 1.2])
    with pytest.raises(MeasureError, match="never falls"):
        waveform.edge(time, enable, rising=False)


def test_pin_that_never_moves_has_no_edge():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="no edge"):
        waveform.edge(time, np.full(1001, 0.02), rising=True)


def test_average_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    assert waveform.average(time, time * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not inside"):
        waveform.average(time, time, 0.8e-6, 1.2e-6)
