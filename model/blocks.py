import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import waveform, wrdata
from measure.figures import MeasureError
from measure.noise import FREQUENCY as NOISE_FREQUENCY
from model.parameters import ParameterError

DESIGN_POLE = {"wide": 8e6, "narrow": 2e6}
LOW = 100e3
# the voltage of vlead in benches/model_blocks.sp
LEAD_VOLTAGE = 0.1


def value_at(frequency, response, target):
    """Complex response at target, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ParameterError(f"{target:.4g} Hz lies outside the block sweep")
    x = np.log(frequency)
    return complex(np.interp(np.log(target), x, response.real) + 1j * np.interp(np.log(target), x, response.imag))


def phase_pole(frequency, response, centre):
    """Pole of a first-order lag with the same phase from half to twice the filter pole.

    The phase is taken against the response at LOW, so a sign of the transfer drops out.
    """
    band = (frequency >= centre / 2) & (frequency <= 2 * centre)
    if np.count_nonzero(band) < 5:
        raise ParameterError("too few block sweep points near the filter pole")
    phase = np.angle(response[band] / value_at(frequency, response, LOW))
    if np.any(phase >= 0):
        raise ParameterError(f"a block leads in phase near {centre:.3g} Hz, so no lag fits it")
    f = frequency[band]
    fit = least_squares(lambda log_pole: np.arctan(f / np.exp(log_pole)) + phase, x0=[np.log(10 * centre)])
    return float(np.exp(fit.x[0]))


def log_figures(text):
    """The name = number lines that the block deck echoes."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def read(folder, stem, names):
    try:
        return wrdata.read(folder / stem, names)
    except MeasureError as error:
        raise ParameterError(str(error)) from None


def follower(folder, number, name, centre, copies):
    data = read(folder, f"follower{number}_{name}.txt", ["frequency", f"v(f{number})", f"i(vz{number})"])
    frequency = data["frequency"]
    alpha = -data[f"i(vz{number})"]
    impedance = data[f"v(f{number})"]
    rf = value_at(frequency, impedance, LOW).real
    lf = value_at(frequency, impedance, centre).imag / (2 * np.pi * centre)
    tracking = {copy: abs(value_at(frequency, -data[f"i(v{copy}{number})"], LOW)) for copy in copies}
    noise = read(folder, f"follower_noise{number}_{name}.txt", ["frequency", "inoise_spectrum"])
    return {"alpha": abs(value_at(frequency, alpha, LOW)), "pole_hz": phase_pole(frequency, alpha, centre),
            "rf": rf, "lf": lf, "copies": tracking,
            "noise": abs(value_at(noise["frequency"], noise["inoise_spectrum"], NOISE_FREQUENCY))}


def pair(folder, number, name, centre, gm):
    outputs = {"xp1": f"i(vxp1{number})", "xp2": f"i(vxp2{number})", "xp3": f"i(vxp3{number})",
               "xn1": f"i(vxn1{number})"}
    if number == 2:
        outputs["xn2"] = "i(vxn22)"
    data = read(folder, f"pair{number}_{name}.txt", ["frequency", f"i(vz{number})"] + list(outputs.values()))
    frequency = data["frequency"]
    table = {}
    for output, vector in outputs.items():
        response = data[vector]
        table[output] = [abs(value_at(frequency, response, LOW)) / gm, phase_pole(frequency, response, centre)]
    admittance = -data[f"i(vz{number})"]
    noise = read(folder, f"pair_noise{number}_{name}.txt", ["frequency", "onoise_spectrum"])
    return {"gm": gm, "outputs": table, "rz": 1 / value_at(frequency, admittance, LOW).real,
            "cz": value_at(frequency, admittance, centre).imag / (2 * np.pi * centre),
            "noise": abs(value_at(noise["frequency"], noise["onoise_spectrum"], NOISE_FREQUENCY))}


def admittance(frequency, current, centre):
    """Conductance and capacitance of an output driven by a unit voltage, from the current out of it."""
    value = -current
    return [value_at(frequency, value, LOW).real, value_at(frequency, value, centre).imag / (2 * np.pi * centre)]


def bias_start(folder, name):
    data = read(folder, f"startup_{name}.txt", ["time", "v(en)", "bias_supply"])
    try:
        edge = waveform.edge(data["time"], data["v(en)"], rising=True, name="v(en)")
        delay, _ = waveform.settling_time(data["time"], data["bias_supply"], edge, rising=True, name="vddb current")
    except MeasureError as error:
        raise ParameterError(str(error)) from None
    return delay


def capacitor_units(core_spice):
    """The number of MIM units of C1 and of C2 in the core's schematic."""
    text = Path(core_spice).read_text()
    units = [len(re.findall(rf"^x\w+ n{number} c{number}b cap_cmim ", text, re.MULTILINE)) for number in (1, 2)]
    if not all(units):
        raise ParameterError(f"{core_spice} holds no MIM units of C1 or C2")
    return units


def passives_match(core_spice, block_deck):
    """Fail unless the block deck's capacitor unit and lead have the core's sizes, which its runs stand for."""
    core, deck = Path(core_spice).read_text(), Path(block_deck).read_text()
    for core_name, deck_name, model in (("xc1a", "xcunit", "cap_cmim"), ("xlead1", "xlead", "rppd")):
        sizes = []
        for text, name in ((core, core_name), (deck, deck_name)):
            match = re.search(rf"^{name} .*\b{model} (w=\S+ l=\S+)", text, re.MULTILINE)
            if not match:
                raise ParameterError(f"no {model} {name} in {'the core' if text is core else 'the block deck'}")
            sizes.append(match.group(1))
        if sizes[0] != sizes[1]:
            raise ParameterError(f"the block deck's {deck_name} is {sizes[1]}, the core's {core_name} {sizes[0]}")


def net_wiring(total_wiring, net):
    if net not in total_wiring:
        raise ParameterError(f"the extraction gives net {net} no wiring")
    return total_wiring[net]


def characterise(folder, log_text, total_wiring, pair_wiring, source, units):
    """The model's parameter table for both ranges, from the block deck's results in folder.

    total_wiring and pair_wiring are the drawn core's capacitances from the extraction,
    source the conductance and capacitance of the bench's source at iin, and units the
    MIM units of C1 and C2.
    """
    figures = log_figures(log_text)
    table = {}
    for name in ("wide", "narrow"):
        centre = DESIGN_POLE[name]
        missing = [key for key in (f"gm1_{name}", f"gm2_{name}", f"lead_current_{name}") if key not in figures]
        if missing:
            raise ParameterError(f"the block deck printed no {', '.join(missing)}")
        followers = [follower(folder, number, name, centre, copies)
                     for number, copies in ((1, ()), (2, ("zc1",)), (3, ("zc1", "zc2")))]
        pairs = [pair(folder, number, name, centre, figures[f"gm{number}_{name}"]) for number in (1, 2)]

        outputs = read(folder, f"outputs_{name}.txt", ["frequency", "i(vxp11)", "i(vxp12)", "i(vxn12)", "i(vz3)"])
        frequency = outputs["frequency"]
        xp1_cfta1 = admittance(frequency, outputs["i(vxp11)"], centre)
        xp1_cfta2 = admittance(frequency, outputs["i(vxp12)"], centre)
        xn1_cfta2 = admittance(frequency, outputs["i(vxn12)"], centre)
        z_cfta3 = admittance(frequency, outputs["i(vz3)"], centre)
        shunt = {
            "iin": [source[0] + xp1_cfta1[0] + xn1_cfta2[0],
                    source[1] + xp1_cfta1[1] + xn1_cfta2[1] + net_wiring(total_wiring, "iin")],
            "f1": [xp1_cfta2[0], xp1_cfta2[1] + net_wiring(total_wiring, "f1")],
            "f2": [z_cfta3[0], z_cfta3[1] + net_wiring(total_wiring, "f2")],
        }

        passives = read(folder, f"passives_{name}.txt", ["frequency", "v(cunit)", "v(fref)"])
        unit = (1 / value_at(passives["frequency"], passives["v(cunit)"], centre)).imag / (2 * np.pi * centre)
        plates = {number: pair_wiring.get(frozenset((f"n{number}", f"c{number}b")), 0.0) for number in (1, 2)}
        wire = {f"n{number}": net_wiring(total_wiring, f"n{number}") - plates[number] for number in (1, 2)}

        table[name] = {
            "followers": followers, "pairs": pairs,
            "c1": units[0] * unit + plates[1], "c2": units[1] * unit + plates[2],
            "lead": LEAD_VOLTAGE / abs(figures[f"lead_current_{name}"]),
            "shunt": shunt, "wire": wire,
            "bias_start_s": bias_start(folder, name),
            "fref_impedance": abs(value_at(passives["frequency"], passives["v(fref)"], centre)),
        }
    return table
