import numpy as np
import pytest

from helpers import CASES, run_post, write_wrdata
from test_response import biquad

EDGE = 100.5e-9


def low_pass(frequency, pole, quality=1.0):
    ratio = frequency / pole
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def enable(time, fall=None):
    rise = np.clip((time - 100e-9) / 1e-9, 0, 1)
    if fall is not None:
        rise = rise * np.clip(1 - (time - fall) / 1e-9, 0, 1)
    return 1.2 * rise


# the parts that benches/ac.inc sweeps, as spans of the grid at 200 points a decade from 10 kHz
AC_PARTS = {
    "wide": {"gain": (320, 430), "peak": (460, 700), "stop": (720, 900)},
    "narrow": {"gain": (200, 339), "peak": (340, 630), "stop": (631, 900)},
}


def write_ac_range(folder, name, frequency, lp, bp):
    for part, (first, last) in AC_PARTS[name].items():
        span = slice(first, last + 1)
        write_wrdata(folder / f"ac_{name}_{part}.txt", "frequency", frequency[span], {"lp": lp[span], "bp": bp[span]})


def write_ac(folder, wide_pole, narrow_pole):
    for name, pole in (("wide", wide_pole), ("narrow", narrow_pole)):
        write_ac_range(folder, name, *biquad(pole, 1.0))


def test_ac_reads_both_ranges(tmp_path):
    write_ac(tmp_path, 7.6e6, 2.0e6)
    code, found, message = run_post("ac.py", tmp_path)
    assert code == 0, message
    assert found["f0_wide_mhz"] == pytest.approx(7.6, rel=0.01)
    assert found["f0_narrow_mhz"] == pytest.approx(2.0, rel=0.01)
    assert found["q_wide"] == pytest.approx(1.0, rel=0.01)
    assert found["lp_gain_narrow_db"] == pytest.approx(0.043, abs=0.01)
    assert found["pole_ratio"] == pytest.approx(3.8, rel=0.01)
    assert found["lp_phase90_wide_mhz"] < found["f0_wide_mhz"]
    assert found["lp_stopband_wide_db"] == pytest.approx(-39.96, abs=0.02)
    assert found["lp_stopband_narrow_db"] == pytest.approx(-39.96, abs=0.02)


def test_ac_catches_a_narrow_pole_off_by_two(tmp_path):
    write_ac(tmp_path, 7.6e6, 4.0e6)
    code, found, message = run_post("ac.py", tmp_path)
    assert code == 0, message
    assert found["f0_narrow_mhz"] != pytest.approx(2.0, rel=0.01)
    assert found["pole_ratio"] < 3.6


def test_ac_stopband_starts_at_ten_times_the_band_pass_peak(tmp_path):
    write_ac(tmp_path, 7.6e6, 2.0e6)
    frequency, _, bp = biquad(2.0e6, 1.0)
    _, lp, _ = biquad(4.0e6, 1.0)
    write_ac_range(tmp_path, "narrow", frequency, lp, bp)
    code, found, message = run_post("ac.py", tmp_path)
    assert code == 0, message
    assert found["lp_stopband_narrow_db"] == pytest.approx(-27.79, abs=0.02)


def test_ac_fails_on_a_sweep_short_of_the_stopband(tmp_path):
    write_ac(tmp_path, 7.6e6, 2.0e6)
    frequency, lp, bp = biquad(7.6e6, 1.0)
    short = slice(720, 861)
    write_wrdata(tmp_path / "ac_wide_stop.txt", "frequency", frequency[short], {"lp": lp[short], "bp": bp[short]})
    code, found, message = run_post("ac.py", tmp_path)
    assert code != 0 and "no sweep reaches" in message
    assert "lp_stopband_wide_db" not in found


def test_ac_fails_without_the_narrow_run(tmp_path):
    write_ac(tmp_path, 7.6e6, 2.0e6)
    (tmp_path / "ac_narrow_peak.txt").unlink()
    code, found, message = run_post("ac.py", tmp_path)
    assert code != 0 and "ac_narrow_peak.txt is missing" in message


def test_ac_fails_on_garbled_data(tmp_path):
    write_ac(tmp_path, 7.6e6, 2.0e6)
    (tmp_path / "ac_wide_stop.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    code, _, message = run_post("ac.py", tmp_path)
    assert code != 0 and "not all numbers" in message


def write_burst(folder, name, pole, schedule_pole, stop, step, amplitude=1e-6):
    time = np.arange(0, stop + step / 2, step)
    tones = [schedule_pole / 4, 4 * schedule_pole]
    start = stop - 1 / tones[0] * 2
    lp, applied = np.zeros_like(time), np.zeros_like(time)
    for frequency in tones:
        gain = low_pass(frequency, pole)
        phase = 2 * np.pi * frequency * (time - start)
        applied += amplitude * np.sin(phase)
        lp += amplitude * abs(gain) * np.sin(phase + np.angle(gain))
    write_wrdata(folder / f"burst_{name}.txt", "time", time, {"lp": lp, "input": applied})


def expected_selectivity(pole, nominal):
    return 20 * np.log10(abs(low_pass(nominal / 4, pole)) / abs(low_pass(4 * nominal, pole)))


@pytest.mark.parametrize("wide_pole, narrow_pole", [(7.6e6, 2.3e6), (9.0e6, 1.9e6)])
def test_burst_takes_the_worse_range(tmp_path, wide_pole, narrow_pole):
    write_burst(tmp_path, "wide", wide_pole, 8e6, 3.1e-6, 0.25e-9)
    write_burst(tmp_path, "narrow", narrow_pole, 2e6, 9.1e-6, 1e-9)
    code, found, message = run_post("burst.py", tmp_path)
    assert code == 0, message
    wide, narrow = expected_selectivity(wide_pole, 8e6), expected_selectivity(narrow_pole, 2e6)
    assert found["lp_selectivity_wide_db"] == pytest.approx(wide, abs=0.05)
    assert found["lp_selectivity_narrow_db"] == pytest.approx(narrow, abs=0.05)
    assert found["lp_selectivity_db"] == pytest.approx(min(wide, narrow), abs=0.05)


def test_burst_refuses_a_schedule_it_does_not_know(tmp_path):
    write_burst(tmp_path, "wide", 7.6e6, 8e6, 3.1e-6, 0.25e-9)
    write_burst(tmp_path, "narrow", 2e6, 2e6, 9.1e-6, 1e-9, amplitude=0.5e-6)
    code, _, message = run_post("burst.py", tmp_path)
    assert code != 0 and "schedule" in message


def test_thd_of_a_known_tone(tmp_path):
    time = np.arange(0, 7.1e-6 + 0.5e-9, 1e-9)
    tone = np.where(time > 1.1e-6, np.sin(2 * np.pi * 1e6 * (time - 1.1e-6)), 0.0)
    lp = 9.9e-6 * tone + 0.08e-6 * np.where(time > 1.1e-6, np.sin(2 * np.pi * 3e6 * (time - 1.1e-6)), 0.0)
    write_wrdata(tmp_path / "thd.txt", "time", time, {"lp": lp, "input": 10e-6 * tone})
    code, found, message = run_post("thd.py", tmp_path)
    assert code == 0, message
    assert found["thd_pct"] == pytest.approx(100 * 0.08 / 9.9, rel=0.01)


def write_step(path, column, final, tau, stop, extra=None):
    time = np.linspace(0, stop, 20001)
    after = np.clip(time - EDGE, 0, None)
    step = np.where(time > EDGE, final * (1 - np.exp(-after / tau)), 0.0)
    columns = {"v(en)": enable(time), **(extra or {}), column: step}
    if extra is not None:
        columns["v(iin)"] = 0.45 + 0.15 * np.clip(after / 50e-9, 0, 1)
    write_wrdata(path, "time", time, columns)


def test_wakeup_of_first_order_steps(tmp_path):
    write_step(tmp_path / "wakeup_wide.txt", "lp", 10e-6, 60e-9, 3e-6, {})
    write_step(tmp_path / "wakeup_narrow.txt", "lp", 2.5e-6, 240e-9, 8e-6, {})
    code, found, message = run_post("wakeup.py", tmp_path)
    assert code == 0, message
    assert found["wake_wide_us"] == pytest.approx(60e-3 * np.log(100), rel=0.01)
    assert found["wake_narrow_us"] == pytest.approx(240e-3 * np.log(100), rel=0.01)
    assert found["iin_min_v"] == pytest.approx(0.45, abs=1e-3)
    assert found["iin_max_v"] == pytest.approx(0.60, abs=1e-3)


def test_wakeup_catches_an_inverted_output(tmp_path):
    write_step(tmp_path / "wakeup_wide.txt", "lp", -10e-6, 60e-9, 3e-6, {})
    write_step(tmp_path / "wakeup_narrow.txt", "lp", 2.5e-6, 240e-9, 8e-6, {})
    code, _, message = run_post("wakeup.py", tmp_path)
    assert code != 0 and "falls" in message


def test_wakeup_catches_a_level_off_the_dc_gain(tmp_path):
    write_step(tmp_path / "wakeup_wide.txt", "lp", 10e-6, 60e-9, 3e-6, {})
    write_step(tmp_path / "wakeup_narrow.txt", "lp", 1.25e-6, 240e-9, 8e-6, {})
    code, _, message = run_post("wakeup.py", tmp_path)
    assert code != 0
    assert "narrow LP output settles at 1.25 uA" in message


def test_startup_on_the_bias_current(tmp_path):
    write_step(tmp_path / "startup_wide.txt", "bias_supply", 60e-6, 40e-9, 2e-6)
    write_step(tmp_path / "startup_narrow.txt", "bias_supply", 30e-6, 120e-9, 4e-6)
    code, found, message = run_post("startup.py", tmp_path)
    assert code == 0, message
    assert found["start_wide_ns"] == pytest.approx(40 * np.log(100), rel=0.01)
    assert found["start_narrow_ns"] == pytest.approx(120 * np.log(100), rel=0.01)


def write_supply(path, fall, stop, active, idle, input_current):
    time = np.linspace(0, stop, 5001)
    supply = np.where((time > 100e-9) & (time < fall), active, idle)
    applied = np.where(time > fall, input_current, 0.0)
    columns = {"v(en)": enable(time, fall), "supply": supply, "power": 1.2 * supply, "input": applied}
    write_wrdata(path, "time", time, columns)


@pytest.mark.parametrize("wide_idle, narrow_idle", [(0.2e-6, 0.05e-6), (0.05e-6, 0.2e-6)])
def test_supply_states(tmp_path, wide_idle, narrow_idle):
    write_supply(tmp_path / "supply_wide.txt", 3e-6, 5e-6, 850e-6, wide_idle, 9.6e-6)
    write_supply(tmp_path / "supply_narrow.txt", 5e-6, 7e-6, 250e-6, narrow_idle, 9.5e-6)
    code, found, message = run_post("supply.py", tmp_path)
    assert code == 0, message
    assert found["power_wide_mw"] == pytest.approx(1.02, rel=1e-3)
    assert found["power_narrow_mw"] == pytest.approx(0.30, rel=1e-3)
    assert found["idd_off_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["iin_off_ua"] == pytest.approx(9.6, rel=1e-3)


def test_supply_needs_the_disabling_edge(tmp_path):
    write_supply(tmp_path / "supply_wide.txt", 6e-6, 5e-6, 850e-6, 0.2e-6, 9.6e-6)
    write_supply(tmp_path / "supply_narrow.txt", 5e-6, 7e-6, 250e-6, 0.05e-6, 9.5e-6)
    code, _, message = run_post("supply.py", tmp_path)
    assert code != 0 and "never falls" in message


def write_noise(folder, density, ngspice_density):
    frequency = np.logspace(5, 7, 101)
    gain = low_pass(frequency, 7.6e6)
    write_wrdata(folder / "noise_lp.txt", "frequency", frequency,
                 {"lp_noise": density * abs(gain), "inoise_spectrum": np.full_like(frequency, ngspice_density)})
    write_wrdata(folder / "noise_gain.txt", "frequency", frequency, {"lp": gain})


def test_noise_is_referred_by_the_low_pass_gain(tmp_path):
    write_noise(tmp_path, 12e-12, 12e-12)
    code, found, message = run_post("noise.py", tmp_path)
    assert code == 0, message
    assert found["in_noise_pa"] == pytest.approx(12, rel=1e-3)


def test_noise_disagreeing_with_ngspice_fails(tmp_path):
    write_noise(tmp_path, 12e-12, 24e-12)
    code, _, message = run_post("noise.py", tmp_path)
    assert code != 0 and "from ngspice" in message


def test_pole_supply_takes_the_larger_pole_over_the_smaller(tmp_path):
    for name, poles in (("wide", (7.2e6, 8.1e6)), ("narrow", (1.95e6, 1.8e6))):
        for supply, pole in zip(("1.08", "1.32"), poles):
            frequency, _, bp = biquad(pole, 1.0)
            write_wrdata(tmp_path / f"pole_supply_{name}_{supply}.txt", "frequency", frequency, {"bp": bp})
    code, found, message = run_post("pole_supply.py", tmp_path)
    assert code == 0, message
    assert found["pole_supply_ratio_wide"] == pytest.approx(8.1 / 7.2, rel=0.002)
    assert found["pole_supply_ratio_narrow"] == pytest.approx(1.95 / 1.8, rel=0.002)
    (tmp_path / "pole_supply_narrow_1.32.txt").unlink()
    code, _, message = run_post("pole_supply.py", tmp_path)
    assert code != 0 and "pole_supply_narrow_1.32.txt is missing" in message
