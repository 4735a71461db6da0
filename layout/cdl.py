import re
import sys
from pathlib import Path

# The kit's LVS reads devices by their SPICE letter: M for MOS, C for MIM, R for poly resistors.
LETTERS = {"sg13_lv_nmos": ("m", 4), "sg13_lv_pmos": ("m", 4), "cap_cmim": ("c", 2), "rppd": ("r", 3)}


def convert(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".include":
            continue
        if fields[0].lower().startswith("x"):
            model = next((field for field in fields[1:] if field in LETTERS), None)
            if model:
                letter, terminals = LETTERS[model]
                parameters = [field for field in fields if "=" in field]
                line = " ".join([letter + fields[0][1:], *fields[1:1 + terminals], model, *parameters])
        lines.append(line)
    return lines


def main():
    output = []
    for path in sys.argv[1:]:
        output += convert(path)
    text = "\n".join(output) + "\n"
    if re.search(r"^x\S+\s.*\b(sg13_lv_[np]mos|cap_cmim|rppd)\b", text, re.MULTILINE):
        sys.exit("a device line was left as a subcircuit call")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
