#!/usr/bin/env python3
# Second stage inside a link run

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PROBES = "v(xdut.pp) v(xdut.pn) v(xdut.s2) v(xdut.vddl)"


# Swap the rx_stage2 subcircuit of a link deck for another netlist, drop
# Magic's floating-node markers and set the corner header.
def make_deck(template, stage2, corner, vcm, folder):
    text = open(os.path.join(template, "run.sp")).read()
    cells = open(os.path.join(template, "cells.spice")).read()
    body = open(stage2).read()
    body = re.sub(r"\s*\*\*FLOATING", "", body)
    body = re.search(r"(?ims)^\.subckt rx_stage2\b.*?^\.ends[^\n]*", body).group(0)
    cells = re.sub(r"(?ims)^\.subckt rx_stage2\b.*?^\.ends[^\n]*", lambda match: body, cells, count=1)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)

    # corner header: everything above the first .param vdd line
    head, rest = text.split(".param vdd=", 1)
    rest = rest.split("\n", 1)[1]
    rest = re.sub(r"(?m)^\.param vcm=[^\n]*\n", "", rest, count=1)

    # the last definition of a parameter wins, so the point goes after .endc
    control, tail = rest.rsplit(".endc", 1)
    tail = re.sub(r"(?m)^\.param (vdd|vcm|rate_mbps|vid_mv)=\S+\n", "", tail)
    tail = (f"\n.param vdd={SUPPLY[corner]}\n.param rate_mbps=600\n.param vcm={vcm}\n.param vid_mv=200"
            + tail)
    rest = control + ".endc" + tail
    header = (f"* stage2 link at {corner}, vcm {vcm}\n"
              f".lib {ROOT}/benches/design/kit_corners.lib {corner}\n"
              f".option seed=1\n.param vdd={SUPPLY[corner]}\n.param vcm={vcm}\n")

    # probes at the stage inputs and output, written next to link.dat
    rest = rest.replace(".options method=gear", f".save {PROBES}\n.options method=gear", 1)
    rest = rest.replace("wrdata link.dat", f"wrdata probe.dat {PROBES}\nwrdata link.dat", 1)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(header + rest)
    return path


def read_table(path):
    rows = np.loadtxt(path, skiprows=1)
    return rows[:, 0], rows[:, 1:]


# Times at which values cross level between lo and hi, and whether each rises
def crossings(time, values, level, lo, hi):
    sign = values - level
    index = np.nonzero((sign[:-1] < 0) != (sign[1:] < 0))[0]
    index = index[(time[index] >= lo) & (time[index] <= hi)]
    frac = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + frac * (time[index + 1] - time[index])
    rising = values[index + 1] > values[index]
    return times, rising


# Peak-to-peak spread in ps of edge times against a bit clock that starts at start
def edge_spread(times, start, ui):
    phase = np.mod(times - start, ui)
    phase = np.where(phase > 0.5 * ui, phase - ui, phase)
    return 1e12 * float(np.ptp(phase))


# Mean common mode of PP and PN, and S2 rise and fall delays after each PP - PN crossing
def stage_figures(folder):
    time, columns = read_table(os.path.join(folder, "probe.dat"))
    pp, pn, s2, vddl = columns.T
    par = dict(line.split()[:2] for line in open(os.path.join(folder, "link.par")) if len(line.split()) >= 2)
    start = float(par["t_start"])
    stop = start + 127 * float(par["ui"])
    window = (time >= start) & (time <= stop)
    cm = 0.5 * (pp + pn)
    diff = pp - pn
    half = 0.5 * np.mean(vddl[window])
    t_in, up_in = crossings(time, diff, 0.0, start, stop)
    t_s2, up_s2 = crossings(time, s2, half, start, stop + 2e-9)
    rise, fall = [], []
    for t, up in zip(t_in, up_in):
        later = np.nonzero((t_s2 > t) & (up_s2 == up))[0]
        if len(later):
            (rise if up else fall).append(t_s2[later[0]] - t)
    # peak-to-peak edge times against the bit clock, rising and falling pooled
    ui = float(par["ui"])

    def spread(times):
        return edge_spread(times, start, ui)

    in_rise = t_in[up_in]
    in_fall = t_in[~up_in]
    s2_edges = t_s2[t_s2 <= stop + 2e-9]
    return {
        "in_spread_ps": spread(t_in),
        "in_rise_spread_ps": spread(in_rise),
        "in_fall_spread_ps": spread(in_fall),
        "s2_spread_ps": spread(s2_edges),
        "cm_mean_v": float(np.mean(cm[window])),
        "cm_min_v": float(np.min(cm[window])),
        "cm_max_v": float(np.max(cm[window])),
        "pp_pn_swing_v": float(np.percentile(np.abs(diff[window]), 95)),
        "s2_rise_ps": 1e12 * float(np.mean(rise)) if rise else float("nan"),
        "s2_fall_ps": 1e12 * float(np.mean(fall)) if fall else float("nan"),
    }


# Figures that tools/rxmeasure.py prints for a link run folder, and its exit code
def link_figures(folder):
    measure = subprocess.run(["python3", "tools/rxmeasure.py", "link", folder], cwd=ROOT,
                             capture_output=True, text=True)
    figures = {}
    for line in measure.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2:
            figures[fields[0].strip()] = fields[1].strip()
    return figures, measure.returncode, measure.stderr


def run_one(job):
    corner, vcm, deck, folder = job
    with open(os.path.join(folder, "run.log"), "w") as handle:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    figures = link_figures(folder)[0]
    try:
        figures.update({key: f"{value:.3f}" for key, value in stage_figures(folder).items()})
    except (OSError, ValueError, KeyError, IndexError) as error:
        figures["probe"] = f"failed ({error})"
    return corner, vcm, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", required=True, help="folder of a signoff link run")
    parser.add_argument("--stage2", default="build/merged/rx_stage2.spice")
    parser.add_argument("--at", action="append", required=True, help="CORNER:VCM")
    parser.add_argument("--out", default="build/design/stage2_link")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    # one deck for each corner and input common mode
    jobs = []
    for point in args.at:
        corner, vcm = point.split(":")
        folder = os.path.join(ROOT, args.out, f"{corner}_{vcm}")
        deck = make_deck(os.path.join(ROOT, args.template), os.path.join(ROOT, args.stage2), corner, vcm, folder)
        jobs.append((corner, vcm, deck, folder))
    print(f"stage2_link: {args.stage2}, {len(jobs)} runs in {args.out}", flush=True)

    # run, then report jitter, delays, the PP, PN common mode and the S2 edges
    keys = ("jitter_pp_ps", "pwd_ps", "tpd_rise_ps", "tpd_fall_ps", "bit_errors", "power_mw",
            "cm_mean_v", "cm_min_v", "cm_max_v", "pp_pn_swing_v", "s2_rise_ps", "s2_fall_ps",
            "in_spread_ps", "in_rise_spread_ps", "in_fall_spread_ps", "s2_spread_ps")
    with ThreadPoolExecutor(args.jobs) as pool:
        for corner, vcm, figures in pool.map(run_one, jobs):
            text = " ".join(f"{key}={figures.get(key, '-')}" for key in keys)
            print(f"stage2_link: {corner} vcm={vcm} {text} {figures.get('probe', '')}", flush=True)


if __name__ == "__main__":
    main()
