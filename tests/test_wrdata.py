import numpy as np
import pytest

from helpers import CASES, write_wrdata
from measure import wrdata
from measure.figures import MeasureError


def test_complex_columns():
    data = wrdata.read(CASES / "wrdata_complex.txt", ["frequency", "lp"])
    assert np.iscomplexobj(data["lp"])
    assert len(data["frequency"]) == 12
    assert abs(data["lp"][0]) == pytest.approx(1.0, abs=0.01)


def test_real_columns_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_wrdata(tmp_path / "run.txt", "time", time, {"v(en)": np.sin(time * 1e6), "lp": time * 2})
    data = wrdata.read(tmp_path / "run.txt", ["time", "v(en)", "lp"])
    assert not np.iscomplexobj(data["lp"])
    assert np.allclose(data["lp"], time * 2)


@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "not all numbers"),
    ("wrdata_short_row.txt", "values under a header"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_header_only.txt", "fewer than"),
    ("no_such_file.txt", "missing"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(CASES / case, ["frequency", "lp"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="lacks bp"):
        wrdata.read(CASES / "wrdata_complex.txt", ["frequency", "lp", "bp"])


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(f"{k}e-9 {k}e-6" for k in range(20)) + "\n")
    with pytest.raises(MeasureError, match="header"):
        wrdata.read(path, ["time", "lp"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        wrdata.read(tmp_path / "empty.txt", ["time"])


def test_falling_scale_fails(tmp_path):
    time = np.linspace(0, 1e-6, 20)[::-1]
    write_wrdata(tmp_path / "run.txt", "time", time, {"lp": time})
    with pytest.raises(MeasureError, match="does not rise"):
        wrdata.read(tmp_path / "run.txt", ["time", "lp"])
