import pytest

from drawing import run_check, write_gds


def pair(layer, width, run, space, neighbour):
    """A line of the width and a neighbour of another width beside it over the run, in um."""
    return {layer: [(0, 0, run, width), (0, width + space, run, width + space + neighbour)]}


@pytest.mark.parametrize("layer, width, run, space, neighbour, rule", [
    ("Metal1", 0.4, 5, 0.20, 0.16, "M1.e"),
    ("Metal3", 0.5, 5, 0.23, 0.2, "M3.e"),
    ("Metal2", 12, 12, 0.5, 0.2, "M2.f"),
    ("TopMetal2", 6, 60, 4, 2, "TM2.bR"),
])
def test_space_beside_wide_line(tmp_path, layer, width, run, space, neighbour, rule):
    narrow = write_gds(tmp_path / "narrow.gds", pair(layer, width, run, space, neighbour))
    code, output = run_check("wide_spacing.py", narrow)
    assert code == 1, output
    assert rule in output
    assert "(0.000, " in output

    rules = {"M1.e": 0.22, "M3.e": 0.24, "M2.f": 0.6, "TM2.bR": 5}
    legal = write_gds(tmp_path / "legal.gds", pair(layer, width, run, rules[rule], neighbour))
    code, output = run_check("wide_spacing.py", legal)
    assert code == 0, output


@pytest.mark.parametrize("space, found", [(0.4, 1), (0.6, 0)])
def test_two_wide_lines_side_by_side(tmp_path, space, found):
    # two placed plates of 12 um, as the rows of a MIM array, each of them a wide line beside the other
    plate = {"Metal5": [(0, 0, 12, 12)]}
    gds = write_gds(tmp_path / "plates.gds", {}, [(plate, (0, 0)), (plate, (0, 12 + space))])
    code, output = run_check("wide_spacing.py", gds)
    assert code == found, output
    assert output.count("M5.f:") == found, output


@pytest.mark.parametrize("width, run", [(0.3, 5), (0.4, 1.0)])
def test_limits_are_exclusive(tmp_path, width, run):
    # a line of exactly 0.3 um, or a run of exactly 1 um, is held to M1.b alone
    gds = write_gds(tmp_path / "limit.gds", pair("Metal1", width, run, 0.2, 0.16))
    code, output = run_check("wide_spacing.py", gds)
    assert code == 0, output


def test_short_run_beside_wide_line_passes(tmp_path):
    gds = write_gds(tmp_path / "short.gds", {"Metal2": [(0, 0, 5, 0.5), (4.2, 0.72, 9, 0.92)]})
    code, output = run_check("wide_spacing.py", gds)
    assert code == 0, output


def test_layers_option_limits_the_check(tmp_path):
    shapes = {**pair("Metal3", 0.5, 5, 0.23, 0.2), "Metal1": [(0, 0, 1, 1)]}
    gds = write_gds(tmp_path / "layers.gds", shapes)
    assert run_check("wide_spacing.py", gds, "top", "--layers", "Metal1")[0] == 0
    assert run_check("wide_spacing.py", gds, "top", "--layers", "Metal1,Metal3")[0] == 1


def test_unknown_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "legal.gds", pair("Metal1", 0.4, 5, 0.22, 0.16))
    code, output = run_check("wide_spacing.py", gds, "top", "--layers", "Metal6")
    assert code == 2
    assert "unknown layer Metal6" in output


def test_missing_file_fails(tmp_path):
    code, output = run_check("wide_spacing.py", tmp_path / "absent.gds")
    assert code == 2
    assert "cannot run" in output


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "legal.gds", pair("Metal1", 0.4, 5, 0.22, 0.16))
    code, output = run_check("wide_spacing.py", gds, "core")
    assert code == 2
    assert "no cell core" in output


def test_layout_without_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "active.gds", {"Activ": [(0, 0, 2, 2)]})
    code, output = run_check("wide_spacing.py", gds)
    assert code == 2
    assert "nothing to check" in output
