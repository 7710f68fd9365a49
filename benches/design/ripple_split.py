#!/usr/bin/env python3
# Ripple jitter by phase and by block

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stage2_link import crossings, edge_spread, link_figures

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
PROBES = "v(xdut.pp) v(xdut.pn)"
PHASES = (0, 2.5, 5, 7.5, 10, 12.5, 15, 17.5)

# cases: the ripple as in link, no ripple, and the ripple kept off some blocks,
# which then run from a clean supply at the mean level of the pin
QUIET = {
    "ripple": (),
    "still": (),
    "quiet_preamp": ("xbias", "xpre"),
    "quiet_rail": ("xrail",),
}


# Write one deck from a signoff link run: the case's supply, the ripple's delay
# and the probes on PP and PN
def make_deck(template, case, phase, folder):
    text = open(os.path.join(template, "run.sp")).read()
    text = text.replace(".include cells.spice", ".include " + os.path.join(template, "cells.spice"))
    quiet = QUIET[case]
    if quiet:
        top = re.search(r"(?ims)^\.subckt lvds_rx\b.*?^\.ends[^\n]*", text)
        if not top:
            raise ValueError(f"{template}: no lvds_rx subcircuit in run.sp")
        body = top.group(0)
        for instance in quiet:
            line = re.search(rf"(?im)^{instance} .*$", body)
            if not line or " VDD " not in line.group(0):
                raise ValueError(f"{template}: instance {instance} on VDD not found")
            body = body.replace(line.group(0), line.group(0).replace(" VDD ", " VQUIET "))
        body = re.sub(r"(?im)^\.ends", "VQUIET VQUIET VSS {vdd}\n.ends", body, count=1)
        text = text.replace(top.group(0), body)

    # the last definition of a parameter wins, so the case goes before .end
    extra = f".param ripple_delay_ns={phase}\n"
    if case == "still":
        extra += ".param ripple=0\n"
    text = re.sub(r"(?m)^\.end\s*$", extra + ".end", text.rstrip() + "\n")
    text = text.replace(".options method=gear", f".save {PROBES}\n.options method=gear", 1)
    text = text.replace("wrdata link.dat", f"wrdata probe.dat {PROBES}\nwrdata link.dat", 1)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Peak-to-peak spread of the PP - PN crossings against the bit clock
def crossing_spread(folder):
    path = os.path.join(folder, "probe.dat")
    with open(path) as handle:
        names = handle.readline().split()
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != len(names) or "v(xdut.pp)" not in names or "v(xdut.pn)" not in names:
        raise ValueError(f"{path}: columns {' '.join(names)} do not match its data")
    time = rows[:, 0]
    pp = rows[:, names.index("v(xdut.pp)")]
    pn = rows[:, names.index("v(xdut.pn)")]
    par = dict(line.split()[:2] for line in open(os.path.join(folder, "link.par")) if len(line.split()) >= 2)
    ui = float(par["ui"])
    start = float(par["t_start"]) + float(par["channel_delay"])
    stop = start + 127 * ui
    times = crossings(time, pp - pn, 0.0, start, stop)[0]
    if len(times) < 20:
        raise ValueError(f"{folder}: only {len(times)} PP - PN crossings")
    return edge_spread(times, start, ui)


def run_one(job):
    case, phase, deck, folder = job
    with open(os.path.join(folder, "run.log"), "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        return case, phase, None, f"ngspice exited with {done.returncode}, see {folder}/run.log"
    figures, code, errors = link_figures(folder)
    if code != 0 or "jitter_pp_ps" not in figures:
        return case, phase, None, f"rxmeasure failed: {errors.strip()[-200:]}"
    try:
        figures["pp_pn_spread_ps"] = f"{crossing_spread(folder):.1f}"
    except (OSError, ValueError, KeyError, IndexError) as error:
        return case, phase, None, f"probe failed ({error})"
    return case, phase, figures, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", required=True, help="folder of a signoff link run")
    parser.add_argument("--case", action="append", choices=sorted(QUIET), help="default: ripple")
    parser.add_argument("--phase", action="append", type=float, help="ripple delay in ns; default: eight phases")
    parser.add_argument("--out", default="build/design/ripple_split")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    cases = args.case or ["ripple"]
    phases = args.phase or PHASES

    # one deck for each case and phase
    template = os.path.join(ROOT, args.template)
    jobs = []
    for case in cases:
        for phase in phases:
            folder = os.path.join(ROOT, args.out, f"{case}_{phase:g}")
            jobs.append((case, phase, make_deck(template, case, phase, folder), folder))
    print(f"ripple_split: {args.template}, {len(jobs)} runs in {args.out}", flush=True)

    # run, then report the jitter and the spread of the preamplifier's crossings
    failed = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for case, phase, figures, error in pool.map(run_one, jobs):
            if figures is None:
                failed += 1
                print(f"ripple_split: {case} phase {phase:g} ns: FAIL {error}", flush=True)
                continue
            text = " ".join(f"{key}={figures.get(key, '-')}"
                            for key in ("jitter_pp_ps", "pwd_ps", "tpd_ps", "bit_errors", "pp_pn_spread_ps"))
            print(f"ripple_split: {case} phase {phase:g} ns: {text}", flush=True)
    print("ripple_split: done" if not failed else f"ripple_split: {failed} runs failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
