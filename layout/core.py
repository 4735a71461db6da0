import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
# the kit's LVS reads port names only from the text purpose
LABEL = (50, 25)

GRID = 0.005
SIGNAL = 0.2
SUPPLY = 0.6
TRACK_SPACE = 0.3
GATE_PITCH = 0.5
TRUNK_PITCH = 0.6
SUPPLIES = {"vdd", "vss"}

# drain, gate, source and bulk of every device of the CFTA
TERMINALS = {
    "xenp": "en enb vdd vdd", "xenn": "en enb vss vss",
    "xlinediode": "line line vss vss", "xparkline": "line enb vss vss",
    "xpsink": "pbiasm line vss vss", "xpsinkc": "pbias vbnc pbiasm vss",
    "xpdiode": "pbias pbias vdd vdd", "xparkpbias": "pbias en vdd vdd",
    "xrepsrc": "repm pbias vdd vdd", "xrepsrcc": "fref pcas repm vdd",
    "xrep": "cg cg fref fref", "xrepsink": "cg line vss vss", "xparkcg": "cg enb vss vss",
    "xinsrc": "inm pbias vdd vdd", "xinsrcc": "f pcas inm vdd", "xcg": "dn cg f f",
    "xdn": "dn dn vss vss", "xparkf": "f enb vss vss",
    "xzp": "zpm pbias vdd vdd", "xzpc": "z pcas zpm vdd",
    "xzn": "znm dn vss vss", "xznc": "z vbnc znm vss", "xparkz": "z enb vss vss",
    "xzc1p": "zc1pm pbias vdd vdd", "xzc1pc": "zc1 pcas zc1pm vdd",
    "xzc1n": "zc1nm dn vss vss", "xzc1nc": "zc1 zc1gate zc1nm vss",
    "xzc2p": "zc2pm pbias vdd vdd", "xzc2pc": "zc2 pcas zc2pm vdd",
    "xzc2n": "zc2nm dn vss vss", "xzc2nc": "zc2 zc2gate zc2nm vss",
    "xtail": "tailm tailbias vss vss", "xtailc": "tail tailgate tailm vss",
    "xpairp": "d1 z tail vss", "xpairn": "d2 fref tail vss",
    "xload1": "load1m d1 vdd vdd", "xload1c": "d1 pcasl load1m vdd",
    "xload2": "load2m d2 vdd vdd", "xload2c": "d2 pcasl load2m vdd",
    "xparkd1": "d1 en vdd vdd", "xparkd2": "d2 en vdd vdd",
    "xfeed1": "feed1m d2 vdd vdd", "xfeed1c": "nd2 pcasl feed1m vdd",
    "xnd2": "nd2 nd2 vss vss",
    "xfeed2": "feed2m d1 vdd vdd", "xfeed2c": "nd1 pcasl feed2m vdd",
    "xnd1": "nd1 nd1 vss vss",
    "xxp1p": "xp1pm d1 vdd vdd", "xxp1pc": "xp1 pcasl xp1pm vdd",
    "xxp1n": "xp1nm nd2 vss vss", "xxp1nc": "xp1 vbnc xp1nm vss",
    "xxp2p": "xp2pm d1 vdd vdd", "xxp2pc": "xp2 pcasl xp2pm vdd",
    "xxp2n": "xp2nm nd2 vss vss", "xxp2nc": "xp2 vbnc xp2nm vss",
    "xxp3p": "xp3pm d1 vdd vdd", "xxp3pc": "xp3 pcasl xp3pm vdd",
    "xxp3n": "xp3nm nd2 vss vss", "xxp3nc": "xp3 vbnc xp3nm vss",
    "xxn1p": "xn1pm d2 vdd vdd", "xxn1pc": "xn1 pcasl xn1pm vdd",
    "xxn1n": "xn1nm nd1 vss vss", "xxn1nc": "xn1 vbnc xn1nm vss",
    "xxn2p": "xn2pm d2 vdd vdd", "xxn2pc": "xn2 pcasl xn2pm vdd",
    "xxn2n": "xn2nm nd1 vss vss", "xxn2nc": "xn2 xn2gate xn2nm vss",
}

CFTA_PORTS = "vdd vss enb tailgate fref line tailbias vbnc pcas pcasl f z zc1 zc2 xp1 xp2 xp3 xn1 xn2 zc1gate zc2gate xn2gate".split()

# The rows of the CFTA from the bottom up. A device named n times is drawn as n units that share its fingers.
# "tie" is a substrate or well tie on the row's bulk net, "tie:NET" one on another well's net, "dummy" a
# finger of the inner neighbour's size with every terminal on the bulk net, "well" starts a separate NWell.
PAIR = "xpairp xpairn xpairn xpairp xpairn xpairp xpairp xpairn"
MIRROR = "xxp3p xxn2p xxp2p xxn1p xxp1p xfeed1 xfeed2 xload2 xload1".split()
SINK = ("xxn1n xnd1 xxn2n xxp2n xnd2 xxp1n xxp3n xxp3n xxn2n xxp1n tie xnd1 tie xnd2 xxn1n xxp2n xxp2n "
        "xnd2 xxp1n xxp3n xxn1n xnd1 xxn2n")
FOLLOWER = "xdn xzn xzc1n xzc2n xzc2n xzc1n xzn xdn"
ROWS = [
    ("cascodes", "nmos", "tie dummy xpsinkc xznc xzc1nc xtailc xzc2nc xpsinkc tie xznc xzc1nc xtailc xzc2nc "
     "xtailc dummy tie dummy xxp1nc xxn1nc xxp2nc xxn2nc xxp3nc dummy tie", 0.0),
    ("sinks", "nmos", f"tie dummy {SINK} dummy tie", 0.0),
    ("follower", "nmos", f"tie dummy {FOLLOWER} dummy tie dummy xtail xtail xtail dummy tie dummy xpsink xpsink xrepsink "
     "xlinediode xpsink xpsink dummy tie", 0.0),
    ("pair", "nmos", f"tie dummy {PAIR} dummy tie xenn xparkcg xparkf xparkz xparkline tie", 0.0),
    ("wells", "pmos", "well tie:fref xrep well tie:f xcg", 1.6),
    ("mirror", "pmos", "tie dummy " + " ".join(MIRROR) + " tie " + " ".join(MIRROR[::-1]) + " dummy tie", 1.6),
    ("mirror_upper", "pmos", "tie dummy " + " ".join(name + "c" for name in MIRROR) + " tie "
     + " ".join(name + "c" for name in MIRROR[::-1]) + " dummy tie", 0.0),
    ("cascodes_p", "pmos", "tie dummy xinsrcc xzpc xrepsrcc tie xzc1pc xzc2pc dummy tie xenp xparkpbias xparkd1 "
     "xparkd2 tie", 0.0),
    ("sources", "pmos", "tie dummy xzc2p xzc1p tie xzp xpdiode xinsrc dummy tie", 0.0),
    ("sources_second", "pmos", "tie dummy xinsrc xpdiode tie xzp xzc1p xzc2p dummy tie", 0.0),
    ("sources_third", "pmos", "tie dummy xzc2p xzc1p tie xzp xpdiode xinsrc dummy tie", 0.0),
    ("sources_fourth", "pmos", "tie dummy xinsrc xpdiode tie xzp xzc1p xzc2p dummy tie xrepsrc tie", 0.0),
]

# Metal3 trunks of the CFTA. vdd and vss run at the left edge, and the other nets claim in this order
# the slot nearest their taps, the most sensitive nodes first
EDGE = {"vss": 0.3, "vdd": 1.2}
TRUNKS = ("d1 d2 nd1 nd2 dn tail cg f z zc1 zc2 xp1 xp2 xp3 xn1 xn2 fref load1m load2m feed1m "
          "feed2m xp1pm xp2pm xp3pm xn1pm xn2pm xp1nm xp2nm xp3nm xn1nm xn2nm znm zc1nm zc2nm zpm zc1pm zc2pm "
          "inm repm tailm pbias pbiasm en enb tailgate zc1gate zc2gate xn2gate line tailbias vbnc pcas pcasl").split()

# CFTA port to core net, for cfta1 to cfta3 as in cells/core.spice
INSTANCES = [
    ("cfta1", "vdd vss enb vbnc fref cfta1line tailline vbnc pcas pcasl f1 n1 vdd vdd iin ibr iap ilp vdd vss vss vss"),
    ("cfta2", "vdd vss enb vbnc fref cfta2line tailline vbnc pcas pcasl f2 n2 ihp vdd f1 ibp iap iin ibpn vbnc vss vbnc"),
    ("cfta3", "vdd vss enb vss fref cfta3line vss vbnc pcas pcasl iin f2 ibr iap vss vss vss vss vss vbnc vbnc vbnc"),
]
class Block:
    """A drawn cell of rows: its devices' terminals, its ports and the order its trunks claim slots in."""

    def __init__(self, name, rows, terminals, ports, trunks):
        self.name = name
        self.rows = rows
        self.terminals = terminals
        self.ports = ports
        self.trunks = trunks


CFTA = Block("cfta", ROWS, TERMINALS, CFTA_PORTS, TRUNKS)

# The tail diode that CFTA1 and CFTA2 share sits between them, each half of it beside one CFTA.
TAIL_DIODE = Block(
    "tail_diode",
    [("diode", "nmos", "tie dummy xtaildiode xtaildiode xtaildiode dummy tie xparktail tie", 0.0)],
    {"xtaildiode": "tailline tailline vss vss", "xparktail": "tailline enb vss vss"},
    ["vss", "enb", "tailline"],
    ["tailline", "enb"],
)

CORE_PORTS = "vdd vss enb fref cfta1line cfta2line cfta3line tailline vbnc pcas pcasl iin ilp ibp ibpn ihp ibr iap".split()

# Core bus in Metal4, from the top down. The quiet lines part the signal lines, n1 and n2 are kept apart,
# and the array's nets lie next to it with a second vss line for its dummies.
BUS = "vss ilp enb ibp cfta1line cfta2line cfta3line tailline ibpn vbnc ihp pcas pcasl ibr iap vdd iin f1 f2 fref n2 c2b n1 c1b vss".split()
BUS_SPACE = 0.8

# Common-centroid MIM array from the bottom row up: a is C1 (n1 over c1b), b is C2 (n2 over c2b),
# d a dummy with both plates on vss. C1 and C2 each are point-symmetric about the array's centre.
ARRAY = [
    "ddddddddd",
    "dabaabaad",
    "dbaabdabd",
    "dbadbaabd",
    "daabaabad",
    "ddddddddd",
]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_sizes(path):
    """w, l and ng of every instance line of a netlist, in um."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        parameters = dict(field.split("=") for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        sizes[fields[0]] = {"model": model, "w": microns(parameters.get("w", "0")),
                            "l": microns(parameters.get("l", "0")), "ng": int(parameters.get("ng", "1"))}
    return sizes


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, child, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def via1(self, x, y):
        self.centred("Via1", x, y, 0.19, 0.19)
        self.centred("Metal1", x, y, 0.21, 0.29)

    def via2(self, x, y, width):
        self.centred("Via2", x, y, 0.19, 0.19)
        self.centred("Metal2", x, y, 0.29, max(width, 0.2))
        self.centred("Metal3", x, y, max(width, 0.2), 0.29)

    def via3(self, x, y, width):
        self.centred("Via3", x, y, 0.19, 0.19)
        self.centred("Metal3", x, y, max(width, 0.2), 0.29)
        self.centred("Metal4", x, y, 0.29, max(width, 0.2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL)).insert(db.DText(text, snap(x), snap(y)))


class Kit:
    """The kit's PCells, each size made once."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def __call__(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.cells[key]


def size(value):
    return f"{round(value, 4):g}u"


class Unit:
    """One placed PCell, tie or dummy of a row, with its strips and gate in row coordinates."""

    def __init__(self, kind, x, width, height, strips, gate=None, contacts=(), parameters=None, model=None):
        self.kind = kind
        self.x = x
        self.width = width
        self.height = height
        self.strips = strips
        self.gate = gate
        self.contacts = contacts
        self.parameters = parameters
        self.model = model


def mos_unit(model, x, finger, length, fingers, terminals):
    drain, gate, source, _ = terminals
    pitch = length + 0.38
    strips = [(x + 0.15 + index * pitch, source if index % 2 == 0 else drain) for index in range(fingers + 1)]
    contacts = [x + 0.34 + index * pitch + length / 2 for index in range(fingers)]
    parameters = {"w": size(finger * fingers), "l": size(length), "ng": str(fingers)}
    return Unit("mos", x, fingers * pitch + 0.3, finger, strips, gate, contacts, parameters, model)


def unit_counts(rows):
    """How many units each device is drawn as, over all rows."""
    counts = {}
    for _, _, text, _ in rows:
        for token in text.split():
            if token.startswith("x"):
                counts[token] = counts.get(token, 0) + 1
    return counts


def layout_row(kind, tokens, sizes, block):
    """Place a row's units left to right from x = 0 and give them with the row's NWell groups."""
    bulk = "vdd" if kind == "pmos" else "vss"
    model = f"sg13_lv_{kind}"
    counts = unit_counts(block.rows)
    units, wells = [], []
    x = 0.0
    previous = None
    for index, token in enumerate(tokens):
        if token == "well":
            if wells:
                x += 2.6
            wells.append([])
            previous = None
            continue
        if previous is not None:
            x += 0.6 if "tie" in (previous.kind, token.split(":")[0]) else 0.42
        if token.startswith("tie"):
            net = token.split(":")[1] if ":" in token else bulk
            height = max((sizes[name]["w"] / sizes[name]["ng"] for name in tokens if name.startswith("x")))
            unit = Unit("tie", x, 1.0, min(height, 4.0), [(x + 0.5, net)])
        elif token == "dummy":
            inner = next(name for name in (tokens[index + 1:] if index < len(tokens) / 2 else tokens[index::-1])
                         if name.startswith("x"))
            device = sizes[inner]
            unit = mos_unit(model, x, device["w"] / device["ng"], device["l"], 1, (bulk,) * 4)
            unit.kind = "dummy"
        else:
            device = sizes[token]
            assert device["model"] == model, f"{token} is no {model}"
            fingers, rest = divmod(device["ng"], counts[token])
            assert rest == 0, f"{token}: {device['ng']} fingers do not split into {counts[token]} units"
            finger = device["w"] / device["ng"]
            assert abs(finger / 0.01 - round(finger / 0.01)) < 1e-6, f"{token}: finger width {finger} um off grid"
            unit = mos_unit(model, x, finger, device["l"], fingers, block.terminals[token].split())
        units.append(unit)
        if wells:
            wells[-1].append(unit)
        x += unit.width
        previous = unit
    return units, wells


def draw_block(layout, kit, sizes, block):
    cell = layout.create_cell(block.name)
    draw = Drawing(layout, cell)
    origin = EDGE["vdd"] + SUPPLY / 2 + 1.0

    taps = {}  # net to [(y, x, row)]
    y = 0.0
    bottom = None
    right = origin
    for name, kind, text, space in block.rows:
        units, wells = layout_row(kind, text.split(), sizes, block)
        height = max(unit.height for unit in units)

        # gate nets below the row, source and drain nets over and above it
        gates = list(dict.fromkeys(unit.gate for unit in units if unit.kind == "mos"))
        nets = list(dict.fromkeys([net for unit in units for _, net in unit.strips]))
        gate_depth = max(0.58, 0.37 + (len(gates) - 1) * GATE_PITCH + 0.145)
        y += space + gate_depth + (0.6 if bottom is not None else 0.0)
        if bottom is None:
            bottom = y - gate_depth
        gate_y = {net: y - 0.37 - index * GATE_PITCH for index, net in enumerate(gates)}
        strip_y = {}
        level = y + 0.25
        for index, net in enumerate(nets):
            width = SUPPLY if net in SUPPLIES else SIGNAL
            if index:
                level += previous_width / 2 + TRACK_SPACE + width / 2
            else:
                level += width / 2
            strip_y[net] = level
            previous_width = width
        top = max(y + height, level + 0.145)

        for unit in units:
            left = origin + unit.x
            if unit.kind in ("mos", "dummy"):
                pcell = kit(kind, **unit.parameters)
                draw.place(pcell, left, y)
            else:
                draw_tie(draw, kind, unit, left, y)
            for strip_x, net in unit.strips:
                sx = origin + strip_x
                draw.box("Metal1", sx - 0.08, y, sx + 0.08, max(y + unit.height, strip_y[net] + 0.145))
                draw.via1(sx, strip_y[net])
                taps.setdefault(net, []).append((strip_y[net], sx, name))
            if unit.kind != "tie":
                draw_gate(draw, unit, origin, y)
            if unit.kind == "mos":
                stub = origin + unit.contacts[(len(unit.contacts) - 1) // 2]
                target = gate_y[unit.gate]
                if target < y - 0.37:
                    draw.box("Metal1", stub - 0.105, target - 0.145, stub + 0.105, y - 0.37)
                draw.via1(stub, target)
                taps.setdefault(unit.gate, []).append((target, stub, name))
        tie_dummies(draw, units, origin, y)
        right = max(right, origin + units[-1].x + units[-1].width)

        # one NWell for the bulk wells of a row, and each separate well apart
        if kind == "pmos":
            draw_implant(draw, units, origin, y)
            for group in (wells or [units]):
                draw.box("NWell", origin + group[0].x - 0.6, y - 0.62, origin + group[-1].x + group[-1].width + 0.6,
                         y + height + 0.62)
        y = top

    # Metal2 tracks out to the trunks, which run in Metal3
    floor = bottom - 1.0
    trunks = place_trunks(taps, floor, origin, right, block)
    for net, points in taps.items():
        width = SUPPLY if net in SUPPLIES else SIGNAL
        levels = sorted({level for level, _, _ in points})
        for level in levels:
            xs = [point_x for point_y, point_x, _ in points if point_y == level]
            if net in trunks:
                xs.append(trunks[net][0])
            low, high = min(xs) - 0.145, max(xs) + 0.145
            draw.box("Metal2", low, level - width / 2, max(high, low + 0.8), level + width / 2)
            if net in trunks:
                draw.via2(trunks[net][0], level, width)
        if net in trunks:
            trunk_x, trunk_width = trunks[net]
            low = floor if net in block.ports else levels[0] - 0.145
            draw.box("Metal3", trunk_x - trunk_width / 2, low, trunk_x + trunk_width / 2, levels[-1] + 0.145)
    ports = {net: trunks[net] for net in block.ports}
    return cell, ports, floor


def place_trunks(taps, floor, left, right, block):
    """A Metal3 trunk for every net on more than one track and for every port.

    vdd and vss run at the cell's left edge. Every other net takes, in the order of TRUNKS, the free slot
    nearest the middle of its taps, so that its tracks stay short; a port's trunk runs on down to the floor.
    """
    trunks = {net: (x, SUPPLY) for net, x in EDGE.items()}
    taken = []
    slots = [left + 0.3 + index * TRUNK_PITCH for index in range(int((right - left - 0.6) / TRUNK_PITCH) + 1)]
    needed = {net for net, points in taps.items()
              if net in block.ports or len({level for level, _, _ in points}) > 1} - SUPPLIES
    assert needed <= set(block.trunks), f"no trunk order for {sorted(needed - set(block.trunks))}"
    for net in block.trunks:
        if net not in needed:
            continue
        levels = [level for level, _, _ in taps[net]]
        low = floor if net in block.ports else min(levels) - 0.5
        high = max(levels) + 0.5
        xs = sorted(x for _, x, _ in taps[net])
        middle = xs[len(xs) // 2]
        for slot in sorted(slots, key=lambda slot: (abs(slot - middle), slot)):
            if all(abs(slot - x) > TRUNK_PITCH / 2 or high < other_low or other_high < low
                   for x, other_low, other_high in taken):
                break
        else:
            raise AssertionError(f"no free trunk slot for {net}")
        taken.append((slot, low, high))
        trunks[net] = (slot, SIGNAL)
    return trunks


def draw_gate(draw, unit, origin, y):
    """Poly bar, contacts and Metal1 below the fingers, since the kit's MOS PCells draw no gate contact."""
    contacts = [origin + cx for cx in unit.contacts]
    length = float(unit.parameters["l"][:-1])
    left = min(contacts[0] - length / 2, contacts[0] - 0.15)
    right = max(contacts[-1] + length / 2, contacts[-1] + 0.15)
    draw.box("GatPoly", left, y - 0.58, right, y - 0.16)
    for cx in contacts:
        draw.centred("Cont", cx, y - 0.37, 0.16, 0.16)
    draw.box("Metal1", contacts[0] - 0.13, y - 0.55, contacts[-1] + 0.13, y - 0.19)


def draw_tie(draw, kind, unit, left, y):
    """A tie of Activ with a column of contacts, p+ on the substrate and n+ in an NWell."""
    top = y + unit.height
    draw.box("Activ", left, y, left + unit.width, top)
    if kind == "nmos":
        draw.box("pSD", left - 0.18, y - 0.18, left + unit.width + 0.18, top + 0.18)
    cx = left + unit.width / 2
    rows = int((unit.height - 0.14 + 0.22) // 0.38)
    start = y + (unit.height - (rows * 0.38 - 0.22)) / 2
    for index in range(rows):
        draw.box("Cont", cx - 0.08, start + index * 0.38, cx + 0.08, start + index * 0.38 + 0.16)
    draw.box("Metal1", cx - 0.15, y - 0.55, cx + 0.15, top)


def draw_implant(draw, units, origin, y):
    """One pSD over each run of PMOS units, since the gaps between their own pSD would be too narrow."""
    run = []
    for unit in units + [None]:
        if unit is not None and unit.kind != "tie":
            run.append(unit)
            continue
        if run:
            height = max(member.height for member in run)
            draw.box("pSD", origin + run[0].x - 0.18, y - 0.3, origin + run[-1].x + run[-1].width + 0.18,
                     y + height + 0.3)
        run = []


def tie_dummies(draw, units, origin, y):
    """Join each dummy's gate to the tie beside it, below the row."""
    for index, unit in enumerate(units):
        if unit.kind != "dummy":
            continue
        neighbours = [units[other] for other in (index - 1, index + 1) if 0 <= other < len(units)]
        tie = next(other for other in neighbours if other.kind == "tie")
        tie_x = origin + tie.x + tie.width / 2
        gate_x = origin + unit.contacts[0]
        draw.box("Metal1", min(tie_x, gate_x) - 0.13, y - 0.55, max(tie_x, gate_x) + 0.13, y - 0.19)


def draw_capacitors(draw, kit, sizes, x0, y0):
    """The MIM array, each unit's plates tabbed out into the channel on its right.

    The top plate leaves in TopMetal1 and drops through TopVia1 to a Metal5 island, and the bottom plate
    leaves as a Metal5 tab. Both reach a Metal3 line of their net through Via4 and Via3.
    Gives each Metal3 line as (net, x, lowest point), the array's top and its right edge.
    """
    unit = sizes["xc1a"]
    assert all(sizes[name]["w"] == unit["w"] and sizes[name]["l"] == unit["l"]
               for name in sizes if name.startswith(("xc1", "xc2")))
    side = unit["w"]
    # The bottom plates in Metal5 reach 0.6 um past the MIM, so rows 1.8 um apart leave the 0.6 um that M5.f
    # asks between two plates wider and longer than 10 um.
    pitch_x, pitch_y = side + 6.6, side + 1.8
    plates = {"a": ("n1", "c1b"), "b": ("n2", "c2b"), "d": ("vss", "vss")}
    slot = {"n1": 0, "c1b": 1, "vss": 2, "c2b": 3, "n2": 4}
    counts = {"a": 0, "b": 0}
    mim = kit("cmim", w=size(side), l=size(side))
    lines = {}
    for row, pattern in enumerate(ARRAY):
        for column, letter in enumerate(pattern):
            x, y = x0 + column * pitch_x, y0 + row * pitch_y
            draw.place(mim, x, y)
            if letter in counts:
                counts[letter] += 1
            top_net, bottom_net = plates[letter]
            top_y, bottom_y = y + side / 2 + 3.0, y + side / 2 - 3.0
            top_line = x + side + 3.0 + slot[top_net] * 0.6
            bottom_line = x + side + 3.0 + slot[bottom_net] * 0.6
            draw.box("TopMetal1", x + side - 1.5, top_y - 0.82, x + side + 2.49, top_y + 0.82)
            draw.centred("TopVia1", x + side + 1.67, top_y, 0.42, 0.42)
            draw.box("Metal5", x + side + 0.85, top_y - 0.4, top_line + 0.2, top_y + 0.4)
            draw.box("Metal5", x + side, bottom_y - 0.4, bottom_line + 0.2, bottom_y + 0.4)
            for line, level in ((top_line, top_y), (bottom_line, bottom_y)):
                draw.centred("Via4", line, level, 0.19, 0.19)
                draw.centred("Metal4", line, level, 0.3, 0.5)
                draw.centred("Via3", line, level, 0.19, 0.19)
            lines.setdefault((top_net, top_line), []).append(top_y)
            lines.setdefault((bottom_net, bottom_line), []).append(bottom_y)
    c1 = sum(1 for name in sizes if name.startswith("xc1"))
    c2 = sum(1 for name in sizes if name.startswith("xc2"))
    assert counts == {"a": c1, "b": c2}, f"the array holds {counts}, the netlist {c1} and {c2} units"
    top = y0 + (len(ARRAY) - 1) * pitch_y + side + 0.6
    right = x0 + (len(ARRAY[0]) - 1) * pitch_x + side + 6.0
    return [(net, x, min(levels) - 0.25) for (net, x), levels in lines.items()], top, right


def draw_resistors(draw, kit, sizes, x, bottom):
    """The two lead resistors side by side, the c1b or c2b end at the bottom next to the bus."""
    risers = []
    for number, (name, net) in enumerate((("xlead1", "c1b"), ("xlead2", "c2b"))):
        device = sizes[name]
        left = x + number * (device["w"] + 3.0)
        draw.place(kit("rppd", w=size(device["w"]), l=size(device["l"])), left, bottom + 0.45)
        for end_net, level, offset in ((net, bottom + 0.17, 1.0), ("fref", bottom + device["l"] + 0.73, 3.0)):
            px = left + offset
            draw.centred("Via1", px, level, 0.19, 0.19)
            draw.centred("Metal2", px, level, 0.29, 0.5)
            draw.centred("Via2", px, level, 0.19, 0.19)
            risers.append((end_net, px, level + 0.15))
    return risers


def check_metal3(segments):
    """Vertical Metal3 lines of different nets must keep apart where they run side by side."""
    for index, (net, x, width, low, high) in enumerate(segments):
        for other, ox, owidth, olow, ohigh in segments[index + 1:]:
            if net != other and low < ohigh + 0.3 and olow < high + 0.3:
                assert abs(x - ox) >= (width + owidth) / 2 + 0.21, f"Metal3 of {net} and {other} meet at x {x:.2f}"


def main():
    sizes = read_sizes(ROOT / "cells/cfta.spice")
    core_sizes = read_sizes(ROOT / "cells/core.spice")
    for name in TERMINALS:
        assert name in sizes, f"{name} is not in cells/cfta.spice"
    missing = [name for name, device in sizes.items() if device["model"].startswith("sg13") and name not in TERMINALS]
    missing += [name for name, device in core_sizes.items()
                if device["model"].startswith("sg13") and name not in TAIL_DIODE.terminals]
    assert not missing, f"devices not drawn: {missing}"

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    cfta = draw_block(layout, kit, sizes, CFTA)
    tail_diode = draw_block(layout, kit, core_sizes, TAIL_DIODE)
    top = layout.create_cell("core")
    draw = Drawing(layout, top)

    # capacitor array at the bottom
    array_risers, array_top, _ = draw_capacitors(draw, kit, core_sizes, 1.2, 0.6)

    # bus lines in Metal4 between the array and the CFTAs
    lines = []
    level = array_top + 3.0
    for net in reversed(BUS):
        width = 1.0 if net in SUPPLIES else 0.3
        lines.append({"net": net, "y": level + width / 2, "width": width, "taps": []})
        level += width + BUS_SPACE
    bus_top = level - BUS_SPACE + 1.0
    lower = {line["net"]: line for line in reversed(lines)}
    upper = {line["net"]: line for line in lines}

    # cfta1, the shared tail diode, cfta2 and cfta3 side by side above the bus, with cfta1's vss trunk
    # running on down to the array's vss line
    mapping = dict(INSTANCES)
    placements = [(cfta, CFTA, mapping["cfta1"]), (tail_diode, TAIL_DIODE, " ".join(TAIL_DIODE.ports)),
                  (cfta, CFTA, mapping["cfta2"]), (cfta, CFTA, mapping["cfta3"])]
    segments = []
    right = 0.0
    for number, ((cell, ports, floor), block, text) in enumerate(placements):
        box = cell.dbbox()
        left = right - box.left + (4.0 if number else 0.0)
        draw.place(cell, left, bus_top - floor)
        right = left + box.right
        for port, net in zip(block.ports, text.split()):
            px, width = ports[port]
            px += left
            reached = [upper[net]] + ([lower[net]] if number == 0 and port == "vss" else [])
            low = min(line["y"] for line in reached)
            draw.box("Metal3", px - width / 2, low - 0.145, px + width / 2, bus_top + 0.1)
            for line in reached:
                draw.via3(px, line["y"], width)
                line["taps"].append(px)
            segments.append((net, px, width, low, bus_top))

    # lead resistors beside cfta3, above the bus
    resistor_risers = draw_resistors(draw, kit, core_sizes, right + 3.0, bus_top)
    for net, px, end in array_risers + resistor_risers:
        line = lower[net]
        low, high = min(end, line["y"] - 0.145), max(end, line["y"] + 0.145)
        draw.box("Metal3", px - 0.15, low, px + 0.15, high)
        draw.via3(px, line["y"], 0.3)
        line["taps"].append(px)
        segments.append((net, px, 0.3, low, high))
    check_metal3(segments)
    for line in lines:
        xs, y, width = line["taps"], line["y"], line["width"]
        assert xs, f"bus line {line['net']} has no tap"
        draw.box("Metal4", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)
    for net in CORE_PORTS:
        draw.label(net, min(upper[net]["taps"]), upper[net]["y"])

    out = ROOT / "build/gds"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "core.gds"))


if __name__ == "__main__":
    main()
