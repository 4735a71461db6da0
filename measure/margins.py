from pathlib import Path

from measure.figures import MeasureError

RANGES = ("wide", "narrow")
INPUTS = ("1", "-1", "0")


def read(path):
    """Rows of range, input sign, device, vds and vdsat, as the CFTA bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["range", "input", "device", "vds", "vdsat"]:
        raise MeasureError(f"{path} does not start with the header range input device vds vdsat")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 5:
            raise MeasureError(f"{path}, line {number}: {len(words)} fields, not 5")
        try:
            rows.append((words[0], words[1], words[2], float(words[3]), float(words[4])))
        except ValueError:
            raise MeasureError(f"{path}, line {number}: vds or vdsat is not a number") from None
    return rows


def smallest(rows):
    """The smallest vds - vdsat of each range with no input and at plus or minus full scale,
    each with the device and input where it occurs.

    Every range must hold all three inputs and the same devices under each, so that a
    run cut short does not pass on the points it did reach.
    """
    found = {}
    for name in RANGES:
        points = [row for row in rows if row[0] == name]
        devices = {row[2] for row in points}
        if not devices:
            raise MeasureError(f"no operating points of the {name} range")
        for sign in INPUTS:
            held = {row[2] for row in points if row[1] == sign}
            if held != devices:
                raise MeasureError(f"{name} range, input {sign}: {len(held)} of {len(devices)} devices")
        for state, signs in (("idle", ("0",)), ("full_scale", ("1", "-1"))):
            worst = min((row for row in points if row[1] in signs), key=lambda row: row[3] - row[4])
            found[name, state] = (worst[3] - worst[4], worst[2], worst[1])
    return found
