import numpy as np
import pytest

from helpers import CASES, write_wrdata
from measure import sweeps
from measure.figures import MeasureError


def write_parts(folder, spans):
    paths = []
    for number, (low, high) in enumerate(spans):
        frequency = np.logspace(np.log10(low), np.log10(high), 21)
        path = folder / f"part{number}.txt"
        write_wrdata(path, "frequency", frequency, {"lp": 1 / (1 + 1j * frequency / 1e6)})
        paths.append(path)
    return paths


def test_a_figure_comes_from_the_part_that_holds_it(tmp_path):
    sweep = sweeps.join(write_parts(tmp_path, [(1e4, 1e5), (1e6, 1e7)]), ["lp"])
    part = sweep.holding(2e6, 5e6)
    assert part["frequency"][0] == pytest.approx(1e6)
    assert abs(part["lp"][0]) == pytest.approx(2 ** -0.5)
    assert sweep.largest("lp")["frequency"][-1] == pytest.approx(1e5)


def test_a_band_across_the_gap_fails(tmp_path):
    sweep = sweeps.join(write_parts(tmp_path, [(1e4, 1e5), (1e6, 1e7)]), ["lp"])
    with pytest.raises(MeasureError, match="no sweep reaches"):
        sweep.holding(5e4, 2e6)


def test_overlapping_parts_fail(tmp_path):
    with pytest.raises(MeasureError, match="inside or below"):
        sweeps.join(write_parts(tmp_path, [(1e4, 1e6), (1e5, 1e7)]), ["lp"])


def test_a_missing_or_garbled_part_fails(tmp_path):
    paths = write_parts(tmp_path, [(1e4, 1e5), (1e6, 1e7)])
    paths[1].unlink()
    with pytest.raises(MeasureError, match="part1.txt is missing"):
        sweeps.join(paths, ["lp"])
    paths[1].write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not all numbers"):
        sweeps.join(paths, ["lp"])
