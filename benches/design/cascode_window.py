#!/usr/bin/env python3
# Saturation margin of every rx_preamp device at full input

import argparse
import os
import re
import subprocess
import sys

import numpy as np

COMMON_MODES = (0.25, 0.35, 0.45, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35, 1.45)


# Read device names and models of rx_preamp from its netlist
def devices(netlist):
    found = []
    for line in open(netlist):
        match = re.match(r"X(M\S+) (?:\S+ ){4}sky130_fd_pr__(\S+)", line)
        if match:
            found.append((match[1].lower(), match[2]))
    return found


def circuit(corner, vdd, preamp, bias, top):
    return f"""* cascode window at {corner}
.param vdd={vdd}
.lib benches/design/kit_corners.lib {corner}
.include build/cells/rx_term.spice
.include {bias}
.include {preamp}
.include build/cells/rx_stage2.spice
.include build/cells/rx_outbuf.spice
.include build/cells/rx_rail.spice
.include {top}
VSUP VDD 0 {{vdd}}
VEN EN 0 {{vdd}}
IREF 0 IBIAS 20u
VCM vcm 0 0.85
VID vid 0 0
EINP RXP vcm vid 0 0.5
EINN RXN vcm vid 0 -0.5
XDUT RXP RXN IBIAS EN OUT VDD 0 lvds_rx
.end
"""


def control(path, parts):
    lines = ["* cascode window control", ".control", "set num_threads=1", "set ngbehavior=hsa",
             f"source {path}"]
    for vcm in COMMON_MODES:
        for vid in (-0.2, 0.2):
            lines += [f"alter VCM dc = {vcm}", f"alter VID dc = {vid}", "op"]
            for name, model in parts:
                device = f"@m.xdut.xpre.x{name}.msky130_fd_pr__{model}"
                lines.append(f"let m_{name} = ({device}[vds] - {device}[vdsat]) * 1e3")
                lines.append(f"let i_{name} = {device}[id] * 1e6")
            margins = " ".join(f"$&m_{name}" for name, model in parts)
            currents = " ".join(f"$&i_{name}" for name, model in parts)
            lines.append("let vpp = v(xdut.pp)")
            lines.append("let vpn = v(xdut.pn)")
            lines.append(f"echo margin {vcm} {vid} $&vpp $&vpn {margins}")
            lines.append(f"echo current {vcm} {vid} {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--vdd", type=float, default=1.57)
    parser.add_argument("--preamp", default="build/cells/rx_preamp.spice")
    parser.add_argument("--bias", default="build/cells/rx_bias.spice")
    parser.add_argument("--top", default="spice/lvds_rx.spice")
    parser.add_argument("--out", default="build/design/cascode_window")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    parts = devices(args.preamp)
    base = os.path.join(args.out, f"cascode_window_{args.corner}")
    with open(base + ".cir", "w") as handle:
        handle.write(circuit(args.corner, args.vdd, args.preamp, args.bias, args.top))
    with open(base + ".sp", "w") as handle:
        handle.write(control(base + ".cir", parts))

    # run the operating points
    print(f"cascode_window: {args.corner}, vdd {args.vdd} V, vid +-200 mV", flush=True)
    run = subprocess.run(["ngspice", "-b", base + ".sp"], capture_output=True, text=True)
    with open(base + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("margin ")]
    currents = [line.split()[3:] for line in run.stdout.splitlines() if line.startswith("current ")]
    if run.returncode != 0 or len(rows) != 2 * len(COMMON_MODES):
        sys.exit(f"cascode_window: ngspice failed, see {base}.log")
    table = np.array(rows, dtype=float)
    amps = np.array(currents, dtype=float)

    # print Vds - Vdsat in mV at each point, then the least of each device
    names = [name for name, model in parts]
    print(f"{'vcm':>5} {'vid':>5} {'pp':>6} {'pn':>6} " + " ".join(f"{name:>6}" for name in names))
    for row in table:
        print(f"{row[0]:5.2f} {row[1]:5.2f} {row[2]:6.3f} {row[3]:6.3f} " + " ".join(f"{value:6.0f}" for value in row[4:]))
    print("least margin, mV, and current there, uA")
    for index, name in enumerate(names):
        worst = np.argmin(table[:, 4 + index])
        print(f"{name:>6} {table[worst, 4 + index]:6.0f} at vcm {table[worst, 0]:.2f} vid {table[worst, 1]:+.1f}, "
              f"{amps[worst, index]:.0f} uA; current {amps[:, index].min():.0f} to {amps[:, index].max():.0f} uA")
    print("cascode_window: done")


if __name__ == "__main__":
    main()
