#!/usr/bin/env python3
"""Datasheet tables from sign-off figures"""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# datasheet rows: figure row of the sign-off, label, condition, unit, decimals
ROWS = (
    ("delay", "Propagation delay, mean of rise and fall, larger", "200 mV at the pins, 10 cm line, ripple", "ps", 0),
    ("pulse_width_distortion", "Pulse-width distortion", "same", "ps", 0),
    ("jitter", "Output jitter, peak to peak, PRBS7", "same, 100 mV 50 MHz ripple", "ps", 0),
    ("jitter_ripple_phase", "Output jitter, peak to peak, worst over the ripple's phase",
     "same, ripple delayed 0 to 17.5 ns, ss_cold and ss_hot", "ps", 0),
    ("delay_cm_variation", "Delay variation over the common-mode range", "21 common modes, 0.25 to 1.45 V", "ps", 0),
    ("receive", "Bit errors, PRBS7 at 600 Mb/s", "0.25, 0.85, 1.45 V", "bits", 0),
    ("receive_800", "Bit errors, PRBS7 at 800 Mb/s and 100 mV", "0.25, 0.85, 1.45 V", "bits", 0),
    ("offset_sigma", "Input offset, standard deviation", "30 mismatch samples", "mV", 2),
    ("startup", "Wake time", "supply ramp, EN toggles, idle input", "ns", 0),
    ("first_edge_delay", "First-edge delay after 500 ns of static input", "+100 mV static", "ps", 0),
    ("stability", "Least phase margin of the CMFB and self-bias loops", "vid = 0", "°", 1),
    ("power", "Power with EN high", "600 Mb/s PRBS7, tt only", "mW", 2),
    ("idd_disabled", "Supply current with EN low", "", "µA", 2),
    ("ibias_disabled_margin", "VDD less the IBIAS pin voltage with EN low", "", "mV", 0),
    ("model_delay", "Model against transistors, largest mean-delay difference", "link pattern, 3 common modes", "ps", 1),
    ("model_tpd", "Model's largest table delay", "200 mV, 13 common modes", "ps", 0),
)


# rows whose worst figure is the least
LEAST_IS_WORST = {"stability", "ibias_disabled_margin"}


class TableError(Exception):
    pass


def read_values(path):
    """Figures of one sign-off run, as {row: {corner: [values]}}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise TableError(f"{path.name}: columns {' '.join(sorted(missing))} missing")
        for number, record in enumerate(reader, 2):
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path.name}: line {number}: {record['value']!r} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise TableError(f"{path.name}: no figure at the four corners")
    return values


def spread(values, row):
    """Least, typical (worst at tt) and greatest value of one row over the corners."""
    corners = values.get(row)
    if not corners:
        raise TableError(f"row {row} has no figure")
    every = [value for corner in corners.values() for value in corner]
    typical = corners.get("tt")
    if typical:
        typical = min(typical) if row in LEAST_IS_WORST else max(typical)
    return min(every), typical, max(every)


def markdown(values):
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|---|"]
    for row, label, condition, unit, decimals in ROWS:
        if row not in values:
            continue
        low, typical, high = spread(values, row)
        shown = [f"{value:.{decimals}f}" if value is not None else "" for value in (low, typical, high)]
        lines.append(f"| {label} | {condition} | {shown[0]} | {shown[1]} | {shown[2]} | {unit} |")
    return "\n".join(lines) + "\n"


def by_corner(values):
    """The range of each row at each corner, over its common modes."""
    lines = ["| Parameter | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, label, _, unit, decimals in ROWS:
        if row not in values:
            continue
        cells = []
        for corner in CORNERS:
            found = values[row].get(corner)
            if not found:
                cells.append("")
                continue
            low, high = (f"{value:.{decimals}f}" for value in (min(found), max(found)))
            cells.append(low if low == high else f"{low} to {high}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's characteristics from values.csv.")
    parser.add_argument("values", type=Path, nargs="+", help="spec/values.csv of sign-off runs")
    parser.add_argument("--by-corner", action="store_true", help="print the range at each corner")
    args = parser.parse_args(argv)
    try:
        merged = {}
        for path in args.values:
            for row, corners in read_values(path).items():
                for corner, found in corners.items():
                    merged.setdefault(row, {}).setdefault(corner, []).extend(found)
        sys.stdout.write(by_corner(merged) if args.by_corner else markdown(merged))
    except (TableError, OSError) as error:
        print(f"datasheet_tables: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
