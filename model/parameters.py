import json
import math
from pathlib import Path

from model.biquad import Biquad, Follower, Transconductor

RANGES = ("wide", "narrow")
FOLLOWER_KEYS = ("alpha", "pole_hz", "rf", "lf", "copies", "noise")
PAIR_KEYS = ("gm", "outputs", "rz", "cz", "noise")
PAIR_OUTPUTS = (("xp1", "xp2", "xp3", "xn1"), ("xp1", "xp2", "xp3", "xn1", "xn2"))
FILTER_KEYS = ("followers", "pairs", "c1", "c2", "lead", "shunt", "wire", "bias_start_s", "fref_impedance")
COPIES = ({}, {"zc1"}, {"zc1", "zc2"})


class ParameterError(Exception):
    pass


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is {value}, not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where} is {value}, but must be positive")
    return float(value)


def _keys(table, keys, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ParameterError(f"{where} lacks {', '.join(missing)}")
    unknown = [key for key in table if key not in keys]
    if unknown:
        raise ParameterError(f"{where} holds unknown {', '.join(unknown)}")


def _follower(table, where, copies):
    _keys(table, FOLLOWER_KEYS, where)
    _keys(table["copies"], sorted(copies), f"{where}.copies")
    return Follower(alpha=_number(table["alpha"], f"{where}.alpha"),
                    pole_hz=_number(table["pole_hz"], f"{where}.pole_hz"),
                    rf=_number(table["rf"], f"{where}.rf"), lf=_number(table["lf"], f"{where}.lf"),
                    copies={name: _number(value, f"{where}.copies.{name}") for name, value in table["copies"].items()},
                    noise=_number(table["noise"], f"{where}.noise"))


def _pair(table, where, names):
    _keys(table, PAIR_KEYS, where)
    _keys(table["outputs"], names, f"{where}.outputs")
    outputs = {}
    for name, value in table["outputs"].items():
        if not isinstance(value, list) or len(value) != 2:
            raise ParameterError(f"{where}.outputs.{name} is {value!r}, not a gamma and a pole")
        outputs[name] = (_number(value[0], f"{where}.outputs.{name} gamma"),
                         _number(value[1], f"{where}.outputs.{name} pole"))
    return Transconductor(gm=_number(table["gm"], f"{where}.gm"), outputs=outputs,
                          rz=_number(table["rz"], f"{where}.rz"), cz=_number(table["cz"], f"{where}.cz"),
                          noise=_number(table["noise"], f"{where}.noise"))


def _filter(table, where):
    _keys(table, FILTER_KEYS, where)
    if not isinstance(table["followers"], list) or len(table["followers"]) != 3:
        raise ParameterError(f"{where}.followers must list the three CFTAs' followers")
    if not isinstance(table["pairs"], list) or len(table["pairs"]) != 2:
        raise ParameterError(f"{where}.pairs must list the pairs of CFTA1 and CFTA2")
    followers = tuple(_follower(item, f"{where}.followers[{number}]", copies)
                      for number, (item, copies) in enumerate(zip(table["followers"], COPIES), start=1))
    pairs = tuple(_pair(item, f"{where}.pairs[{number}]", names)
                  for number, (item, names) in enumerate(zip(table["pairs"], PAIR_OUTPUTS), start=1))
    _keys(table["shunt"], ("iin", "f1", "f2"), f"{where}.shunt")
    shunt = {}
    for node, value in table["shunt"].items():
        if not isinstance(value, list) or len(value) != 2:
            raise ParameterError(f"{where}.shunt.{node} is {value!r}, not a conductance and a capacitance")
        shunt[node] = (_number(value[0], f"{where}.shunt.{node} conductance", positive=False),
                       _number(value[1], f"{where}.shunt.{node} capacitance"))
    _keys(table["wire"], ("n1", "n2"), f"{where}.wire")
    wire = {node: _number(value, f"{where}.wire.{node}", positive=False) for node, value in table["wire"].items()}
    biquad = Biquad(followers=followers, pairs=pairs, c1=_number(table["c1"], f"{where}.c1"),
                    c2=_number(table["c2"], f"{where}.c2"), lead=_number(table["lead"], f"{where}.lead"),
                    shunt=shunt, wire=wire)
    extras = {"bias_start_s": _number(table["bias_start_s"], f"{where}.bias_start_s"),
              "fref_impedance": _number(table["fref_impedance"], f"{where}.fref_impedance")}
    return biquad, extras


def load(path):
    """The model of each range and its start-up and fref figures, from a parameter file.

    A missing file, a file that is not JSON, or a missing, unknown or non-numeric entry
    raises ParameterError, so that no model is built on part of its parameters.
    """
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}") from None
    _keys(table, ("corner",) + RANGES, str(path))
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ParameterError(f"{path}: corner is {table['corner']!r}, not a name")
    model = {"corner": table["corner"]}
    for name in RANGES:
        model[name] = _filter(table[name], f"{path.name}:{name}")
    return model


def save(path, table):
    """Write a parameter table, after checking that it loads."""
    path = Path(path)
    path.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    load(path)
