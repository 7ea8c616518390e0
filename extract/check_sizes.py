#!/usr/bin/env python3
import re
import sys
from collections import Counter

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
USAGE = "usage: check_sizes.py CELL EXTRACTED KIT_NETLIST"


class NetlistError(Exception):
    pass


# both netlists are read under the kit models' .option scale=1e-6, where
# w=650000u and w=0.65 are the same 0.65 um device, so plain numbers compare
def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def logical_lines(path):
    lines = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def devices(path, cell):
    found = False
    inside = False
    result = []
    for line in logical_lines(path):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{path}: .subckt inside {cell}")
            inside = len(tokens) > 1 and tokens[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            if inside:
                inside = False
                break
            continue
        if not inside or keyword[0] not in "xm":
            continue
        name = tokens[0]
        where = f"{path}: device {name} of {cell}"
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                parameters[key.lower()] = value
        if len(positional) < 2:
            raise NetlistError(f"{where}: no model")
        model = positional[-1]
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: no {key}=")
        count = 1
        if "m" in parameters:
            multiplier = spice_number(parameters["m"], where)
            if multiplier != int(multiplier) or multiplier < 1:
                raise NetlistError(f"{where}: m={parameters['m']} is not a whole count")
            count = int(multiplier)
        size = (model, round(spice_number(parameters["w"], where), 9),
                round(spice_number(parameters["l"], where), 9))
        result.extend([(name, *size)] * count)
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not result:
        raise NetlistError(f"{path}: .subckt {cell} has no transistors")
    return result


def describe(size):
    model, width, length = size
    return f"{model} w={width:.12g} l={length:.12g}"


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    cell, extracted_path, kit_path = arguments
    try:
        extracted = devices(extracted_path, cell)
        kit = devices(kit_path, cell)
    except (OSError, NetlistError) as error:
        print(f"check_sizes.py: {error}", file=sys.stderr)
        return 1

    extracted_sizes = Counter(device[1:] for device in extracted)
    kit_sizes = Counter(device[1:] for device in kit)
    surplus = extracted_sizes - kit_sizes
    shortfall = kit_sizes - extracted_sizes
    if not surplus and not shortfall:
        print(f"{cell}: {len(extracted)} devices match the kit netlist by model, W and L")
        return 0

    for label, difference, listed in (("extracted", surplus, extracted), ("kit", shortfall, kit)):
        remaining = Counter(difference)
        for name, *size in listed:
            size = tuple(size)
            if remaining[size] > 0:
                remaining[size] -= 1
                print(f"check_sizes.py: {cell}: {label} device {name} ({describe(size)}) "
                      f"has no match in the other netlist", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
