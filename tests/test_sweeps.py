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



def write_grid_parts(folder, pieces):
    paths = []
    for number, part in enumerate(pieces):
        path = folder / f"part{number}.txt"
        write_wrdata(path, "frequency", part, {"lp": 1 / (1 + 1j * part / 1e6)})
        paths.append(path)
    return paths


def test_parts_on_one_grid_join_at_their_joint(tmp_path):
    grid = np.logspace(4, 7, 61)
    sweep = sweeps.join(write_grid_parts(tmp_path, (grid[:30], grid[30:])), ["lp"])
    joined = sweep.holding(1e5, 5e6)
    assert len(joined["frequency"]) == 61
    assert joined["frequency"][0] == pytest.approx(1e4)
    assert joined["frequency"][-1] == pytest.approx(1e7)


def test_parts_with_a_missing_point_do_not_join(tmp_path):
    grid = np.logspace(4, 7, 61)
    sweep = sweeps.join(write_grid_parts(tmp_path, (grid[:30], grid[31:])), ["lp"])
    with pytest.raises(MeasureError, match="no sweep reaches"):
        sweep.holding(1e5, 5e6)
