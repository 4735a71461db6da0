import re
from collections import defaultdict
from pathlib import Path

from model.parameters import ParameterError

CFTA_NET = re.compile(r"xcfta([123])_(\w+)$")


def wiring(netlist):
    """Total wiring capacitance of each net of the extracted core, and of each pair of nets.

    Magic writes the core's wiring as capacitors named Cw between two nets. A coupling
    capacitance is counted on both of its nets.
    """
    text = Path(netlist).read_text()
    inside = re.search(r"^\.subckt core .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not inside:
        raise ParameterError(f"{netlist} holds no subcircuit core")
    total = defaultdict(float)
    pairs = defaultdict(float)
    for line in inside.group(0).splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ParameterError(f"{netlist}: unread capacitor line: {line}")
        _, first, second, value = words
        try:
            capacitance = float(value)
        except ValueError:
            raise ParameterError(f"{netlist}: capacitor value {value} is not a number") from None
        total[first] += capacitance
        total[second] += capacitance
        pairs[frozenset((first, second))] += capacitance
    if not total:
        raise ParameterError(f"{netlist} gives the core no wiring capacitance, so it is not an extraction")
    return total, pairs


def cfta_wiring(total, schematic_nodes):
    """Grounded capacitors for the inner nets of each CFTA, as lines of an ngspice include.

    A net xcftaK_NODE of the extraction is node NODE of instance xcftaK in the block deck.
    Nets between the CFTAs and the capacitors are the core's and stay in the model.
    """
    lines = []
    for net, capacitance in sorted(total.items()):
        match = CFTA_NET.match(net)
        if not match:
            continue
        number, node = match.groups()
        if node not in schematic_nodes:
            raise ParameterError(f"extracted net {net} has no node {node} in cells/cfta.spice")
        lines.append(f"cwire_{net} xcfta{number}.{node} 0 {capacitance:.6g}")
    if not lines:
        raise ParameterError("the extraction names no inner net of any CFTA")
    return "\n".join(lines) + "\n"


def schematic_nodes(cfta_spice):
    """Inner nodes of the cfta subcircuit, from its device lines."""
    nodes = set()
    ports = None
    for line in Path(cfta_spice).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = set(words[2:])
        elif words[0].startswith("x"):
            nodes.update(word for word in words[1:5] if "=" not in word)
    if ports is None:
        raise ParameterError(f"{cfta_spice} holds no subcircuit")
    return nodes - ports
