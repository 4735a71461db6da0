import pytest

from drawing import run_check, write_gds


def tie(left, bottom):
    """A substrate tie of 1 um square with one contact."""
    return {"Activ": [(left, bottom, left + 1, bottom + 1)],
            "pSD": [(left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)],
            "Cont": [(left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def test_tie_within_reach_passes(tmp_path):
    gds = write_gds(tmp_path / "near.gds", merge({"Activ": [(0, 0, 2, 2)]}, tie(15, 0)))
    code, output = run_check("latchup.py", gds)
    assert code == 0, output
    assert "clean" in output


def test_far_end_of_a_long_area_fails(tmp_path):
    # the kit's deck passes this area, since its near end is in reach
    gds = write_gds(tmp_path / "long.gds", merge({"Activ": [(0, 0, 30, 1)]}, tie(-3, 0)))
    code, output = run_check("latchup.py", gds)
    assert code == 1, output
    assert "LU.b" in output
    assert "to (30.000, 1.000) um" in output


@pytest.mark.parametrize("gap, code", [(13.9, 0), (14.3, 1)])
def test_reach_is_round(tmp_path, gap, code):
    # the far corner 19.94 um from the tie's corner, or the near corner 20.22 um from it
    corner = 1 + gap
    area = {"Activ": [(corner, corner, corner + 0.2, corner + 0.2)]}
    gds = write_gds(tmp_path / "diagonal.gds", merge(area, tie(0, 0)))
    assert run_check("latchup.py", gds)[0] == code


def test_p_active_in_nwell_is_no_tie(tmp_path):
    gds = write_gds(tmp_path / "nwell.gds", merge({"Activ": [(0, 0, 2, 2)], "NWell": [(4, -1, 7, 2)]}, tie(5, 0)))
    code, output = run_check("latchup.py", gds)
    assert code == 1, output


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = merge({"Activ": [(0, 0, 2, 2)]}, tie(5, 0))
    del shapes["Cont"]
    code, output = run_check("latchup.py", write_gds(tmp_path / "bare.gds", shapes))
    assert code == 1, output


def test_n_active_in_nwell_needs_no_tie(tmp_path):
    gds = write_gds(tmp_path / "ntap.gds", {"Activ": [(0, 0, 2, 2)], "NWell": [(-1, -1, 3, 3)]})
    assert run_check("latchup.py", gds)[0] == 0


def test_tie_in_a_subcell_counts(tmp_path):
    gds = write_gds(tmp_path / "hierarchy.gds", {"Activ": [(0, 0, 2, 2)]}, subcells=[(tie(0, 0), (10, 0))])
    assert run_check("latchup.py", gds)[0] == 0


def test_missing_file_fails(tmp_path):
    code, output = run_check("latchup.py", tmp_path / "absent.gds")
    assert code == 2
    assert "cannot run" in output


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "near.gds", merge({"Activ": [(0, 0, 2, 2)]}, tie(15, 0)))
    code, output = run_check("latchup.py", gds, "core")
    assert code == 2
    assert "no cell core" in output


def test_layout_without_active_fails(tmp_path):
    gds = write_gds(tmp_path / "metal.gds", {"Metal1": [(0, 0, 2, 2)]})
    code, output = run_check("latchup.py", gds)
    assert code == 2
    assert "no Activ" in output


def test_unreadable_file_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    code, output = run_check("latchup.py", garbage)
    assert code == 2
    assert "cannot read" in output
