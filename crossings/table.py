#!/usr/bin/env python3
"""Crossing results table"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)(?: ([^:]*))?: (.*)$")


def main(folder):
    rows = []
    for log in sorted(Path(folder).glob("*/*.txt")):
        found = 0
        for line in log.read_text().splitlines():
            match = LINE.match(line)
            if not match or match.group(1) != log.stem:
                continue
            bench, corner, point, figures = match.groups()
            rows.append((corner, bench, point or "", figures))
            found += 1
        if found == 0:
            rows.append((log.parent.name, log.stem, "", "no figures: see " + str(log)))
        print(f"crossings: {log} gave {found} lines", file=sys.stderr)

    # one table row a run
    print("| Corner | Bench | Point | Figures |")
    print("|---|---|---|---|")
    for corner, bench, point, figures in rows:
        print(f"| {corner} | {bench} | {point} | {figures} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: table.py FOLDER")
    main(sys.argv[1])
