import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import ac, response, sweeps, wrdata
from measure.figures import MeasureError, report
from model import blocks, extraction, parameters
from model.parameters import ParameterError

SOURCE = (1e-6, 0.3e-12)
RANGES = ("wide", "narrow")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"{', '.join(missing)} not set, so this is not a signoff run")
    return {name: os.environ[name] for name in names}


def write_deck(bench, folder, header, netlist):
    """A copy of a project deck that includes signoff's header and cells, with its paths made whole."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include (\S+)$", line)
        if match and match.group(1) != "wiring.inc":
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        body.append(line)
    path = folder / bench
    path.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def simulate(deck, folder):
    """Run ngspice on a deck and return its output, failing on an error or a non-zero exit."""
    log = folder / (deck.stem + ".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise ParameterError(f"ngspice failed on {deck.name}: {detail}")
    return text


def circuit_figures(folder, name):
    try:
        centre, quality, gain_db, _, _ = ac.range_figures(sweeps.join([folder / f"ac_{name}.txt"], ["lp", "bp"]))
    except MeasureError as error:
        raise ParameterError(str(error)) from None
    return {"f0": centre, "q": quality, "lp_gain_db": gain_db}


def model_figures(biquad, frequency):
    responses = biquad.responses(frequency)
    try:
        centre, quality = response.band_pass_peak(frequency, responses["bp"])
        gain = response.magnitude_at(frequency, responses["lp"], centre / 10)
    except MeasureError as error:
        raise ParameterError(f"the model's response: {error}") from None
    return {"f0": centre, "q": quality, "lp_gain_db": 20 * np.log10(gain)}, responses


def write_responses(path, frequency, responses):
    names = list(responses)
    rows = [" ".join(["frequency"] + [f"{name} {name}" for name in names])]
    for index, value in enumerate(frequency):
        words = [f"{value:.9e}"] + [f"{part:.9e}" for name in names
                                    for part in (responses[name][index].real, responses[name][index].imag)]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    total, pairs = extraction.wiring(env["SIGNOFF_NETLIST"])
    nodes = extraction.schematic_nodes(ROOT / "cells/cfta.spice")
    (folder / "wiring.inc").write_text(extraction.cfta_wiring(total, nodes))

    block_log = simulate(write_deck("model_blocks.sp", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), folder)
    simulate(write_deck("ac_response.sp", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), folder)

    table = {"corner": env["SIGNOFF_CORNER"]}
    blocks.passives_match(ROOT / "cells/core.spice", ROOT / "benches/model_blocks.sp")
    units = blocks.capacitor_units(ROOT / "cells/core.spice")
    table |= blocks.characterise(folder, block_log, total, pairs, SOURCE, units)
    parameters.save(folder / "parameters.json", table)
    model = parameters.load(folder / "parameters.json")

    found = {}
    for name in RANGES:
        biquad, extras = model[name]
        circuit = circuit_figures(folder, name)
        frequency = wrdata.read(folder / f"ac_{name}.txt", ["frequency"])["frequency"]
        predicted, responses = model_figures(biquad, frequency)
        write_responses(folder / f"model_{name}.txt", frequency, responses)
        found |= {f"model_f0_{name}_mhz": predicted["f0"] / 1e6, f"circuit_f0_{name}_mhz": circuit["f0"] / 1e6,
                  f"model_q_{name}": predicted["q"], f"circuit_q_{name}": circuit["q"],
                  f"model_lp_gain_{name}_db": predicted["lp_gain_db"],
                  f"circuit_lp_gain_{name}_db": circuit["lp_gain_db"],
                  f"pole_error_{name}_pct": abs(predicted["f0"] / circuit["f0"] - 1) * 100,
                  f"q_error_{name}_pct": abs(predicted["q"] / circuit["q"] - 1) * 100,
                  f"bias_start_{name}_ns": extras["bias_start_s"] * 1e9,
                  f"fref_impedance_{name}_ohm": extras["fref_impedance"]}
    found["pole_error_pct"] = found["pole_error_wide_pct"]
    wide, _ = model["wide"]
    noise, _ = wide.input_noise(np.array([blocks.NOISE_FREQUENCY]))
    found["model_noise_pa"] = float(noise[0]) * 1e12
    report(found)


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, MeasureError, OSError) as error:
        sys.exit(f"model: {error}")
