import itertools
import math

import pytest

from helpers import run_post
from measure import figures
from measure.figures import MeasureError


@pytest.mark.parametrize("lower_is_worse, expected", [(True, 19.5), (False, 25.2)])
def test_worst_is_the_same_in_every_order(lower_is_worse, expected):
    values = [25.2, 19.5, 22.0]
    for order in itertools.permutations(values):
        assert figures.worst(order, lower_is_worse) == expected


@pytest.mark.parametrize("lower_is_worse", [True, False])
def test_worst_of_two_unequal_in_both_orders(lower_is_worse):
    assert figures.worst([0.3, 0.7], lower_is_worse) == figures.worst([0.7, 0.3], lower_is_worse)


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan], [math.inf, 1.0], []])
def test_worst_refuses_a_missing_result(values):
    with pytest.raises(MeasureError):
        figures.worst(values, lower_is_worse=True)


def test_report_refuses_nan(capsys):
    with pytest.raises(MeasureError, match="thd_pct"):
        figures.report({"f0_wide_mhz": 7.6, "thd_pct": math.nan})
    assert capsys.readouterr().out == ""


def test_post_without_run_folder_fails(tmp_path):
    code, found, message = run_post("ac.py", tmp_path / "absent")
    assert code != 0 and not found
    assert "does not exist" in message
