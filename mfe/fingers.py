# ============================================================================
# fingers.py  merge parallel fingers of an extracted netlist
# ============================================================================
"""Usage: python3 -m mfe.fingers EXTRACTED MERGED

Magic lists every gate finger of the drawn core as a device of its own, which
makes a transient ten times slower than the schematic. Fingers with the same
model, length, gate, bulk and channel nets (drain and source in either order)
are written as one device with the summed width, junction areas and
perimeters, and ng set to the finger count. Every other line, capacitors
included, is copied as it is.

Magic writes each device with pre_layout=0, which drops the PDK's allowance
for the fringe between gate, contacts and first metal, while its own 2.5-D
extraction puts back only a fifth to a ninth of it. Every merged device is
written with pre_layout=1, so the allowance is kept. The gate-to-diffusion
coupling that Magic extracts is then counted twice, a small pessimism.
"""
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


class NetlistError(ValueError):
    """An extracted netlist line can't be read."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"value {text!r} is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def parameters(text):
    pairs = {}
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"parameter {field!r} has no value")
        name, setting = field.split("=", 1)
        pairs[name.lower()] = setting
    for name in SUMMED + ("l",):
        if name not in pairs:
            raise NetlistError(f"device without {name}")
    return pairs


def merge(lines):
    """Merged netlist lines from extracted netlist lines."""
    groups = OrderedDict()
    output = []
    inside = False
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            inside = True
        if stripped.lower().startswith(".ends"):
            for index, (key, fingers) in enumerate(groups.items()):
                output.append(device_line(index, key, fingers))
            groups.clear()
            inside = False
        match = DEVICE.match(stripped)
        if not match:
            if stripped.startswith("X") or stripped.startswith("M"):
                raise NetlistError(f"line {number}: device not understood: {stripped}")
            output.append(line.rstrip("\n"))
            continue
        if not inside:
            raise NetlistError(f"line {number}: device outside a subcircuit")
        _, drain, gate, source, bulk, model, rest = match.groups()
        try:
            settings = parameters(rest)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        key = (model, settings["l"], gate, bulk, tuple(sorted((drain, source))))
        groups.setdefault(key, []).append(settings)
    if inside or groups:
        raise NetlistError("netlist ends inside a subcircuit")
    return output


def device_line(index, key, fingers):
    model, length, gate, bulk, (first, second) = key
    sums = {name: sum(value(finger[name]) for finger in fingers) for name in SUMMED}
    shared = []
    for name in fingers[0]:
        if name in SUMMED or name in ("l", "ng", "pre_layout"):
            continue
        settings = {finger.get(name) for finger in fingers}
        if len(settings) != 1:
            raise NetlistError(f"fingers of {model} on {gate} differ in {name}")
        shared.append(f"{name}={settings.pop()}")
    return " ".join([f"XM{index} {first} {gate} {second} {bulk} {model}",
                     f"w={sums['w']:.6g} l={length} ng={len(fingers)}",
                     f"ad={sums['ad']:.6g} as={sums['as']:.6g}",
                     f"pd={sums['pd']:.6g} ps={sums['ps']:.6g}"] + shared
                    + ["pre_layout=1"])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            merged = merge(source.readlines())
    except (OSError, NetlistError) as error:
        print(f"fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("* merged by mfe.fingers, do not edit\n")
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
