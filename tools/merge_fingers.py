#!/usr/bin/env python3
"""Merge the fingers of an extracted cell"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^([A-Za-z]+)=(\S+)$")
SCALE = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float

    def key(self):
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.l, 6), round(self.w, 6))

    def dummy(self):
        return self.drain == self.source


def number(text, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable value {text!r} in: {line}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise MergeError(f"unreadable value {text!r} in: {line}") from None


def parse_finger(fields, line):
    if len(fields) < 6:
        raise MergeError(f"transistor line too short: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise MergeError(f"unreadable parameter {field!r} in: {line}")
        values[match.group(1).lower()] = number(match.group(2), line)
    if "m" in values or "nf" in values or "mult" in values:
        raise MergeError(f"finger already multiplied: {line}")
    missing = [key for key in ("w", "l") + JUNCTION if key not in values]
    if missing:
        raise MergeError(f"missing {', '.join(missing)} in: {line}")
    return Finger(name, drain, gate, source, bulk, model, values["w"], values["l"],
                  values["ad"], values["pd"], values["as"], values["ps"])


def read_cell(text):
    """Split a flat subcircuit into its header, its transistors and its other lines"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    header, fingers, others, ended = None, [], [], False
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if header is not None:
                raise MergeError("more than one subcircuit in the netlist")
            header = fields
        elif word == ".ends":
            ended = True
        elif header is None or ended:
            raise MergeError(f"line outside the subcircuit: {line}")
        elif word[0] == "x" and len(fields) >= 6 and MOS_MODEL.match(fields[5]):
            fingers.append(parse_finger(fields, line))
        elif word[0] in "xc":
            # drop Magic's trailing marker, which ngspice reads as a value in HSPICE mode
            others.append(line.split("**")[0].rstrip())
        else:
            raise MergeError(f"unexpected element: {line}")
    if header is None or not ended:
        raise MergeError("no complete subcircuit in the netlist")
    if not fingers:
        raise MergeError("no transistor in the netlist")
    return header, fingers, others


def merge(fingers):
    """Group parallel fingers, each group oriented as its first finger"""
    groups = {}
    merged = []
    for finger in fingers:
        if finger.dummy():
            merged.append([finger])
            continue
        key = finger.key()
        if key not in groups:
            groups[key] = [finger]
            merged.append(groups[key])
        else:
            groups[key].append(finger)
    return merged


def device_line(group, index):
    first = group[0]
    ad = pd = as_ = ps = 0.0
    for finger in group:
        if finger.drain == first.drain:
            ad, pd, as_, ps = ad + finger.ad, pd + finger.pd, as_ + finger.as_, ps + finger.ps
        else:
            ad, pd, as_, ps = ad + finger.as_, pd + finger.ps, as_ + finger.ad, ps + finger.pd
    count = len(group)
    return (f"XM{index} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} "
            f"w={first.w * count:.6g} l={first.l:.6g} nf={count} "
            f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}")


def schematic_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise MergeError(f"no subcircuit {cell} in {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("flat", help="Magic's flat netlist of the cell, one device a finger")
    parser.add_argument("schematic", help="netlist whose port order the merged cell keeps")
    parser.add_argument("output")
    args = parser.parse_args()

    try:
        header, fingers, others = read_cell(Path(args.flat).read_text())
        ports = schematic_ports(args.schematic, args.cell)
        if header[2:] != ports:
            raise MergeError(f"ports {' '.join(header[2:])} differ from the schematic's {' '.join(ports)}")
        groups = merge(fingers)
        names = [line.split()[0].lower() for line in others]
        clash = sorted({name for name in names if names.count(name) > 1 or name.startswith("xm")})
        if clash:
            raise MergeError(f"element names clash with the merged devices or each other: {' '.join(clash)}")
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {args.cell}: {error}", file=sys.stderr)
        return 1

    # write the merged cell
    lines = [f"* {args.cell}, extracted by Magic, parallel fingers merged by tools/merge_fingers.py",
             f".subckt {args.cell} {' '.join(ports)}"]
    lines += [device_line(group, index) for index, group in enumerate(groups)]
    lines += others
    lines.append(".ends")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {args.cell}: {len(fingers)} fingers into {len(groups)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
