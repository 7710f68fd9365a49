#!/usr/bin/env python3
"""Crossing results table"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)(?: ([^:]*))?: (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)( on the \w+)?: (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")

# figures shown for each bench, in column order
SHOWN = {
    "link": ["bit_errors", "tpd_ps", "pwd_ps", "jitter_pp_ps"],
    "startup": ["wake_ns", "first_edge_ps", "idd_off_ua", "ibias_on_v"],
    "stability": ["cmfb_margin_deg", "selfbias_margin_deg"],
    "preamp_gain": ["gain_min"],
    "stage2_delay": ["stage2_tpd_ps"],
    "cmsweep": ["tpd_spread_ps"],
}


def read_runs(folder):
    runs = []
    for log in sorted(Path(folder).glob("*/*.txt")):
        found = 0
        for line in log.read_text().splitlines():
            match = LINE.match(line)
            if not match or match.group(1) != log.stem:
                continue
            bench, corner, point, figures = match.groups()
            values = dict(FIGURE.findall(figures))
            runs.append((corner, bench, point or "", values, figures))
            found += 1
        if found == 0:
            runs.append((log.parent.name, log.stem, "", {}, f"no figures, see {log}"))
        print(f"crossings: {log} gave {found} lines", file=sys.stderr)
    return runs


def read_rows(folder):
    rows = []
    for log in sorted(Path(folder).glob("*/*.txt")):
        for line in log.read_text().splitlines():
            match = ROW.match(line)
            if match:
                rows.append((log.parent.name, match.group(1), match.group(2), match.group(4)))
    return rows


def main(folder):
    rows = read_rows(folder)
    missed = [row for row in rows if row[2] == "missed"]
    print(f"{len(rows)} row judgements, {len(missed)} missed", file=sys.stderr)

    # rows that signoff sim judged missed at a crossing
    print("| Corner | Row | Judgement |")
    print("|---|---|---|")
    for corner, name, _, text in missed:
        print(f"| {corner} | {name} | missed: {text} |")
    print()

    # the figures of every run
    print("| Corner | Bench | Point | Figures |")
    print("|---|---|---|---|")
    for corner, bench, point, values, figures in read_runs(folder):
        point = point.replace("rate_mbps=600.0 ", "").replace("ripple_delay_ns=0.0 ", "").replace(" vid_mv=200.0", "")
        shown = [f"{name} {values[name]}" for name in SHOWN.get(bench, []) if name in values]
        missing = [name for name in SHOWN.get(bench, []) if name not in values]
        if missing:
            shown.append("missing: " + " ".join(missing) + f" ({figures})")
        print(f"| {corner} | {bench} | {point} | {', '.join(shown)} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: table.py FOLDER")
    main(sys.argv[1])
