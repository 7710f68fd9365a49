#!/usr/bin/env python3
"""Device area bench"""

import os
import re
import sys
from pathlib import Path

# cells whose device area is printed, from the netlist that signoff supplies
CELLS = ("rx_rail",)

PARAMETER = re.compile(r"^([A-Za-z]+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[munpfak]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

# kit devices by model name, each drawn as a W by L rectangle in um
DEVICES = re.compile(r"^sky130_fd_pr__(nfet|pfet|res_high_po|res_xhigh_po|res_generic_po|cap_mim_m3)")


class AreaError(Exception):
    pass


def number(text, line):
    match = NUMBER.match(text.strip("'{}"))
    if not match:
        raise AreaError(f"unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise AreaError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def device_area(line):
    """Area of one kit device line in um2: W times L, times its multipliers."""
    fields = line.split()
    models = [field for field in fields[1:] if "=" not in field and DEVICES.match(field)]
    if len(models) != 1:
        raise AreaError(f"not one kit device model in: {line}")
    values = {}
    for field in fields[1:]:
        if "=" in field:
            match = PARAMETER.match(field)
            if not match:
                raise AreaError(f"unreadable parameter {field!r} in: {line}")
            values[match.group(1).lower()] = match.group(2)
    if "w" not in values or "l" not in values:
        raise AreaError(f"no W or L in: {line}")
    area = number(values["w"], line) * number(values["l"], line)
    for key in ("m", "mult", "mf"):
        if key in values:
            area *= number(values[key], line)
    if area <= 0:
        raise AreaError(f"no positive area in: {line}")
    return area


def cell_area(text, cell):
    """Sum of the device areas of one subcircuit, which holds only kit devices."""
    inside, found, total, count = False, False, 0.0, 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            if inside and count:
                raise AreaError(f"{cell} is defined twice")
        elif word == ".ends":
            inside = False
        elif inside:
            if word[0] != "x":
                raise AreaError(f"{cell} holds an element that is not a kit device: {line}")
            total += device_area(line)
            count += 1
    if not found:
        raise AreaError(f"no subcircuit {cell} in the netlist")
    if count == 0:
        raise AreaError(f"{cell} has no device")
    return total, count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("device_area: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        text = Path(path).read_text()
        results = []
        for cell in CELLS:
            area, count = cell_area(text, cell)
            print(f"device_area: {cell}: {count} devices", file=sys.stderr)
            results.append((cell, area))
    except (AreaError, OSError) as error:
        print(f"device_area: {error}", file=sys.stderr)
        return 1
    for cell, area in results:
        print(f"{cell}_um2 = {area:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
