import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import CASES
from measure import response
from model import biquad, blocks, extraction, parameters
from model.parameters import ParameterError

GM = 480e-6
C1 = 10.2e-12
C2 = 6.4e-12
FREQUENCY = np.logspace(4, 9, 5 * 1000 + 1)


def pole_and_q(model):
    return response.band_pass_peak(FREQUENCY, model.responses(FREQUENCY)["bp"])


def lp_gain_db(model, at):
    return 20 * math.log10(response.magnitude_at(FREQUENCY, model.responses(FREQUENCY)["lp"], at))


def with_follower(model, number, **changes):
    followers = list(model.followers)
    followers[number - 1] = dataclasses.replace(followers[number - 1], **changes)
    return dataclasses.replace(model, followers=tuple(followers))


def test_ideal_parameters_give_the_ideal_biquad():
    model = biquad.ideal(GM, GM, C1, C2)
    centre, quality = pole_and_q(model)
    assert centre == pytest.approx(math.sqrt(GM * GM / (C1 * C2)) / (2 * math.pi), rel=1e-3)
    assert quality == pytest.approx(math.sqrt(C2 * GM / (C1 * GM)), rel=1e-3)


def test_ideal_responses_follow_the_papers_transfer_functions():
    model = biquad.ideal(GM, 1.3 * GM, C1, C2)
    s = 2j * np.pi * FREQUENCY
    gm1, gm2 = GM, 1.3 * GM
    d = s * s * C1 * C2 + s * gm2 * C1 + gm1 * gm2
    expected = {"lp": gm1 * gm2 / d, "hp": s * s * C1 * C2 / d, "bp": s * gm2 * C1 / d, "bpn": -s * gm2 * C1 / d,
                "br": -(s * s * C1 * C2 + gm1 * gm2) / d, "ap": -(s * s * C1 * C2 - s * gm2 * C1 + gm1 * gm2) / d}
    found = model.responses(FREQUENCY)
    for name, value in expected.items():
        assert np.allclose(found[name], value, rtol=1e-3, atol=1e-9), name


def test_doubled_gm_moves_the_pole_by_root_two():
    centre, _ = pole_and_q(biquad.ideal(GM, GM, C1, C2))
    doubled, _ = pole_and_q(biquad.ideal(2 * GM, GM, C1, C2))
    assert doubled / centre == pytest.approx(math.sqrt(2), rel=1e-3)


def test_alpha3_lowers_the_hp_gain_and_leaves_the_lp_gain():
    # CFTA1 feeds back at iin ahead of CFTA3 in this connection, so alpha3 scales HP and drops out of LP
    model = biquad.ideal(GM, GM, C1, C2)
    lowered = with_follower(model, 3, alpha=0.9)
    centre, _ = pole_and_q(model)
    for name, ratio in (("hp", 0.9), ("lp", 1.0)):
        at = centre * 50 if name == "hp" else centre / 10
        before = response.magnitude_at(FREQUENCY, model.responses(FREQUENCY)[name], at)
        after = response.magnitude_at(FREQUENCY, lowered.responses(FREQUENCY)[name], at)
        assert 20 * math.log10(after / before) == pytest.approx(20 * math.log10(ratio), abs=0.01), name


def test_tracking_factors_give_the_non_ideal_pole_and_q():
    model = biquad.ideal(GM, GM, C1, C2)
    alphas = (0.95, 0.9, 0.93)
    for number, alpha in enumerate(alphas, start=1):
        model = with_follower(model, number, alpha=alpha)
    outputs = dict(model.pairs[0].outputs, xp1=(0.82, np.inf), xn1=(0.8, np.inf))
    pairs = tuple(dataclasses.replace(pair, outputs=outputs) for pair in model.pairs)
    model = dataclasses.replace(model, pairs=pairs)
    a1, a2, a3 = alphas
    w0 = math.sqrt(a1 * a2 * a3 * 0.82 * 0.82 * GM * GM / (C1 * C2))
    centre, quality = pole_and_q(model)
    assert centre == pytest.approx(w0 / (2 * math.pi), rel=1e-3)
    assert quality == pytest.approx(w0 * C2 / (a2 * a3 * 0.8 * GM), rel=1e-3)
    assert lp_gain_db(model, 1e4) == pytest.approx(20 * math.log10(0.8 / 0.82), abs=0.01)


def parameter_table():
    follower = {"alpha": 0.94, "pole_hz": 1.3e8, "rf": 2.2e3, "lf": 1.4e-6, "copies": {}, "noise": 6e-12}
    outputs = {name: [0.82, 8e7] for name in ("xp1", "xp2", "xp3", "xn1")}
    pair = {"gm": GM, "outputs": outputs, "rz": 1.2e6, "cz": 1.1e-13, "noise": 7e-12}
    wide = {"followers": [dict(follower), dict(follower, copies={"zc1": 0.94}),
                          dict(follower, copies={"zc1": 0.94, "zc2": 0.94})],
            "pairs": [pair, dict(pair, outputs=dict(outputs, xn2=[0.82, 8e7]))],
            "c1": C1, "c2": C2, "lead": 117.0, "shunt": {"iin": [7e-6, 4.3e-13], "f1": [3e-6, 8e-14], "f2": [8e-7, 1.5e-13]},
            "wire": {"n1": 1.4e-13, "n2": 1.2e-13}, "bias_start_s": 1.1e-7, "fref_impedance": 460.0}
    return {"corner": "tt", "wide": wide, "narrow": json.loads(json.dumps(wide))}


def test_parameter_file_loads(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(path, parameter_table())
    model = parameters.load(path)
    centre, quality = pole_and_q(model["wide"][0])
    assert 5e6 < centre < 10e6 and 0.5 < quality < 1.5
    assert model["narrow"][1]["bias_start_s"] == pytest.approx(1.1e-7)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        parameters.load(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(CASES / "model_parameters_garbled.json")


@pytest.mark.parametrize("damage, message", [
    (lambda table: table["wide"].pop("c1"), "lacks c1"),
    (lambda table: table["narrow"]["followers"].pop(), "three"),
    (lambda table: table["wide"]["pairs"][0]["outputs"].pop("xn1"), "lacks xn1"),
    (lambda table: table["wide"]["followers"][2]["copies"].pop("zc2"), "lacks zc2"),
    (lambda table: table["wide"]["pairs"][1].update(gm="0.48m"), "not a number"),
    (lambda table: table["wide"].update(c2=-1e-12), "positive"),
    (lambda table: table["wide"].update(extra=1.0), "unknown extra"),
    (lambda table: table.pop("narrow"), "lacks narrow"),
])
def test_damaged_parameter_file_fails(tmp_path, damage, message):
    table = parameter_table()
    damage(table)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError, match=message):
        parameters.load(path)


def test_wiring_is_read_from_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss n1\nCw0 n1 c1b 1e-13\nCw1 xcfta1_d1 vss 2e-15\nCw2 xcfta1_d1 n1 1e-15\n.ends core\n")
    total, pairs = extraction.wiring(netlist)
    assert total["n1"] == pytest.approx(1.01e-13)
    assert pairs[frozenset(("n1", "c1b"))] == pytest.approx(1e-13)
    assert extraction.cfta_wiring(total, {"d1"}) == "cwire_xcfta1_d1 xcfta1.d1 0 3e-15\n"
    with pytest.raises(ParameterError, match="no node"):
        extraction.cfta_wiring(total, {"d2"})


def test_schematic_netlist_is_not_an_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss n1\nxm1 n1 vdd vss vss sg13_lv_nmos w=1u l=1u\n.ends core\n")
    with pytest.raises(ParameterError, match="not an extraction"):
        extraction.wiring(netlist)


def test_block_deck_must_hold_the_core_capacitor_unit(tmp_path):
    root = Path(__file__).resolve().parent.parent
    deck = tmp_path / "model_blocks.sp"
    deck.write_text((root / "benches/model_blocks.sp").read_text().replace("xcunit cunit 0 cap_cmim w=", "xcunit cunit 0 cap_cmim w=1"))
    blocks.passives_match(root / "cells/core.spice", root / "benches/model_blocks.sp")
    with pytest.raises(ParameterError, match="xcunit"):
        blocks.passives_match(root / "cells/core.spice", deck)
