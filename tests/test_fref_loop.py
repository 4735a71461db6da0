import math

import numpy as np
import pytest

from helpers import CASES, run_post, write_wrdata
from measure import fref_loop
from measure.figures import MeasureError

FREQUENCY = np.logspace(4, 9.5, 400)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    """Unity frequency and phase margin of gain/((1 + s/first)(1 + s/second)), solved in closed form."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def probe_runs(forward_gain, source, load):
    """What Tian's two runs read on a loop whose driving side has a Thevenin source of
    -forward_gain times the driven side's voltage behind the impedance source, and whose
    driven side is the impedance load. Its loop gain is forward_gain * load / (load + source)."""
    denominator = load * (1 + forward_gain) + source
    forward = load / denominator
    returned = -(forward_gain * load + source) / denominator
    probe = -source / denominator
    return forward, returned, probe


def write_case(folder, case, gain, first, second, source=300.0, load=1e4):
    # the driver's gain is raised so that the loop gain, after the divider, is exactly gain
    forward_gain = two_pole(FREQUENCY, gain * (load + source) / load, first, second)
    forward, returned, probe = probe_runs(forward_gain, source, load)
    write_wrdata(folder / f"loop_{case}_voltage.txt", "frequency", FREQUENCY, {"forward": forward, "returned": returned})
    write_wrdata(folder / f"loop_{case}_current.txt", "frequency", FREQUENCY, {"probe": probe})


def write_all(folder, worst_case, worst_second=30e6):
    for case in fref_loop.CASES:
        write_case(folder, case, 4.0, 2e6, worst_second if case == worst_case else 200e6)


def test_two_pole_margin_reads_back():
    unity, margin = fref_loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 10.0, 1e6, 20e6))
    known_unity, known_margin = two_pole_margin(10.0, 1e6, 20e6)
    assert margin == pytest.approx(known_margin, abs=1.0)
    assert unity == pytest.approx(known_unity, rel=0.01)


def test_second_pole_at_half_frequency_is_caught():
    _, margin = fref_loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 10.0, 1e6, 20e6))
    _, closer = fref_loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 10.0, 1e6, 10e6))
    assert margin - closer > 5


def test_probe_loading_is_removed():
    forward_gain = two_pole(FREQUENCY, 12.0, 2e6, 80e6)
    source, load = 2e3, 6e3
    gain = fref_loop.loop_gain(*probe_runs(forward_gain, source, load))
    assert np.allclose(gain, forward_gain * load / (load + source), rtol=1e-9)
    forward, returned, _ = probe_runs(forward_gain, source, load)
    assert abs(-returned[0] / forward[0]) > 1.2 * abs(gain[0])


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="no unity crossing"):
        fref_loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.8, 1e6, 20e6))


def test_loop_that_stays_above_unity_fails():
    with pytest.raises(MeasureError, match="stays above 1"):
        fref_loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 1e8, 1e12))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        fref_loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 10.0, 1e6, 20e6))


@pytest.mark.parametrize("worst_case", ["wide_0p", "narrow_10p"])
def test_post_reports_every_case_and_the_worst(tmp_path, worst_case):
    write_all(tmp_path, worst_case)
    code, found, message = run_post("fref_loop.py", tmp_path)
    assert code == 0, message
    _, low = two_pole_margin(4.0, 2e6, 30e6)
    _, high = two_pole_margin(4.0, 2e6, 200e6)
    for case in fref_loop.CASES:
        assert found[f"pm_{case}_deg"] == pytest.approx(low if case == worst_case else high, abs=1.0)
    assert found["pm_deg"] == pytest.approx(low, abs=1.0)


def test_post_fails_without_a_run(tmp_path):
    write_all(tmp_path, "wide_0p")
    (tmp_path / "loop_narrow_0p_current.txt").unlink()
    code, found, message = run_post("fref_loop.py", tmp_path)
    assert code != 0 and "loop_narrow_0p_current.txt is missing" in message
    assert "pm_deg" not in found


def test_post_fails_on_garbled_data(tmp_path):
    write_all(tmp_path, "wide_0p")
    (tmp_path / "loop_wide_10p_voltage.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    code, found, message = run_post("fref_loop.py", tmp_path)
    assert code != 0 and "not all numbers" in message
    assert "pm_deg" not in found


def test_post_fails_on_real_data(tmp_path):
    write_all(tmp_path, "wide_0p")
    write_wrdata(tmp_path / "loop_wide_0p_current.txt", "frequency", FREQUENCY, {"probe": np.ones_like(FREQUENCY)})
    code, _, message = run_post("fref_loop.py", tmp_path)
    assert code != 0 and "not complex" in message
