#!/usr/bin/env python3
# Second-stage edge runs

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DECK = "benches/design/stage2_edges.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS = ("vcm_out_v ripple_mv vddl_v vddl_pp_mv idd_ua s2_rise_ps s2_fall_ps s2_diff_ps "
           "out_rise_ps out_fall_ps out_diff_ps in_diff_ps in_spread_ps s2_spread_ps "
           "out_spread_ps edges").split()


# Copy a netlist without the floating-node markers that Magic appends to
# capacitor lines, because ngspice in HSPICE mode reads them as parameters.
def clean_netlist(path, folder):
    text = open(path).read()
    target = os.path.join(folder, "stage2_" + os.path.basename(path))
    with open(target, "w") as handle:
        handle.write(re.sub(r"\s*\*\*FLOATING", "", text))
    return target


def run_one(job):
    corner, netlist, rail, level, ripple, log = job
    command = ["ngspice", "-b", "-D", f"corner={corner}", "-D", f"stage2={netlist}", "-D", f"rail={rail}"]
    if level is not None:
        command += ["-D", f"vcm_out={level}"]
    if ripple is not None:
        command += ["-D", f"ripple={ripple}"]
    command.append(DECK)
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    rows = []
    for line in open(log, errors="replace"):
        fields = line.split()
        if len(fields) == len(COLUMNS) and re.match(r"^[01](\.\d+)?$", fields[0]):
            rows.append(dict(zip(COLUMNS, map(float, fields))))
        elif "late edges" in line:
            rows.append({"vcm_out_v": float(fields[0]), "ripple_mv": float(fields[1]), "late": line.strip()})
    return corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage2", default="build/cells/rx_stage2.spice")
    parser.add_argument("--rail", default="build/cells/rx_rail.spice")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--vcm-out", action="append", type=float)
    parser.add_argument("--ripple", type=float, help="supply ripple in V; both 0.1 and 0 when not given")
    parser.add_argument("--out", default="build/design/stage2_edges")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    corners = args.corner or list(CORNERS)
    levels = args.vcm_out or [None]
    folder = os.path.join(ROOT, args.out)
    os.makedirs(folder, exist_ok=True)
    netlist = clean_netlist(os.path.join(ROOT, args.stage2), folder)

    # one ngspice run per corner and output common mode
    jobs = []
    for corner in corners:
        for level in levels:
            name = corner if level is None else f"{corner}_{level:.3f}"
            jobs.append((corner, netlist, args.rail, level, args.ripple, os.path.join(folder, name + ".log")))
    print(f"stage2_edges: {args.stage2} on {args.rail}, {len(jobs)} runs, logs in {args.out}", flush=True)

    results = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for corner, rows in pool.map(run_one, jobs):
            print(f"stage2_edges: {corner} done, {len(rows)} rows", flush=True)
            results += [(corner, row) for row in rows]
    if not results:
        sys.exit("stage2_edges: no figures, see the logs")

    # print rising and falling delays, their difference and the edge spreads
    print("corner vcm_out_v ripple_mv vddl_v vddl_pp_mv idd_ua s2_rise_ps s2_fall_ps s2_diff_ps "
          "out_rise_ps out_fall_ps out_diff_ps in_spread_ps s2_spread_ps out_spread_ps")
    failed = 0
    for corner, row in results:
        if "late" in row:
            print(corner, row["late"])
            failed += 1
            continue
        names = ("vcm_out_v", "ripple_mv", "vddl_v", "vddl_pp_mv", "idd_ua", "s2_rise_ps", "s2_fall_ps", "s2_diff_ps",
                 "out_rise_ps", "out_fall_ps", "out_diff_ps", "in_spread_ps", "s2_spread_ps", "out_spread_ps")
        print(corner, " ".join(f"{row[name]:g}" for name in names))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
