#!/usr/bin/env python3
# Preamplifier crossing against run length

import argparse
import os
import subprocess
import sys

import numpy as np

UI = 1e-9 / 0.6
EDGE = 150e-12
START = 2e-9


# Build the bit list: a toggling lead-in, then runs of 1, 1, 2, 2 ... 7, 7
def pattern():
    bits = [1, 0] * 6
    level = 1
    for repeat in range(2):
        for length in range(1, 8):
            for sign in range(2):
                bits += [level] * length
                level = 1 - level
    bits += [level] * 4
    return bits


def pwl(bits):
    points = [(0.0, bits[0] - 0.5)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = START + index * UI
            points.append((time - EDGE / 2, bits[index - 1] - 0.5))
            points.append((time + EDGE / 2, bits[index] - 0.5))
    return " ".join(f"{time:.5e} {value:g}" for time, value in points)


def deck(corner, vdd, vcm, bits, cells):
    return f"""* run length at {corner}
.param vdd={vdd} vcm={vcm} amp=0.4
.lib benches/design/kit_corners.lib {corner}
.lib benches/design/kit_corners.lib sc_hd
.include build/cells/rx_term.spice
.include {cells.bias}
.include {cells.preamp}
.include build/cells/rx_stage2.spice
.include build/cells/rx_outbuf.spice
.include build/cells/rx_rail.spice
.include {cells.top}
.include benches/line10cm.sp

VBIT bit 0 PWL({pwl(bits)})
BTXP txp_s 0 V={{vcm}}+{{amp}}*v(bit)
BTXN txn_s 0 V={{vcm}}-{{amp}}*v(bit)
RSP txp_s txp 50
RSN txn_s txn 50
XLP txp RXP 0 line10cm
XLN txn RXN 0 line10cm

VSUP vsup 0 {{vdd}}
RSUP vsup VDDP 1
IREF 0 IBIAS 20u
VEN EN 0 {{vdd}}
XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx
COUT OUT 0 20f
VFF vff 0 {{vdd}}
XFF vff OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

.save v(RXP) v(RXN) v(xdut.pp) v(xdut.pn) v(OUT) v(xdut.vcp) v(xdut.vcn)
.options method=gear chgtol=1e-16
.end
"""


# Load the circuit from the control block, after the kit's HSPICE behaviour is on
def control(circuit, stop, data):
    return f"""* run length control
.control
set num_threads=1
set ngbehavior=hsa
source {circuit}
set wr_singlescale
set wr_vecnames
tran 2p {stop:.5e} 0 5p
let vpin = v(rxp) - v(rxn)
let vpre = v(xdut.pp) - v(xdut.pn)
let vocm = (v(xdut.pp) + v(xdut.pn)) / 2
wrdata {data} vpin vpre vocm v(xdut.vcp) v(xdut.vcn)
.endc
.end
"""


# Return the interpolated times where a trace crosses zero, with their sign
def crossings(time, trace):
    above = trace > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = -trace[index] / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--vdd", type=float, default=1.62)
    parser.add_argument("--vcm", type=float, default=1.45)
    parser.add_argument("--preamp", default="build/cells/rx_preamp.spice")
    parser.add_argument("--bias", default="build/cells/rx_bias.spice")
    parser.add_argument("--top", default="spice/lvds_rx.spice")
    parser.add_argument("--out", default="build/design/run_length")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    tag = f"{args.corner}_{args.vcm:g}"
    path = os.path.join(args.out, f"run_length_{tag}.sp")
    data = os.path.join(args.out, f"run_length_{tag}.dat")
    bits = pattern()
    circuit = os.path.join(args.out, f"run_length_{tag}.cir")
    with open(circuit, "w") as handle:
        handle.write(deck(args.corner, args.vdd, args.vcm, bits, args))
    with open(path, "w") as handle:
        handle.write(control(circuit, START + len(bits) * UI, data))

    # run the deck
    print(f"run_length: {args.corner}, vdd {args.vdd} V, vcm {args.vcm} V", flush=True)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(path + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(data):
        sys.exit(f"run_length: ngspice failed, see {path}.log")
    table = np.loadtxt(data, skiprows=1)
    time, vpin, vpre, vocm = table[:, 0], table[:, 1], table[:, 2], table[:, 3]

    # pair each pin crossing with the next preamplifier crossing
    pin_times, pin_signs = crossings(time, vpin)
    pre_times, pre_signs = crossings(time, vpre)
    edges = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(pin_times) != len(edges):
        sys.exit(f"run_length: {len(pin_times)} pin crossings for {len(edges)} edges")
    delays = {}
    for number, index in enumerate(edges):
        if number < 6:
            continue
        later = np.nonzero((pre_times > pin_times[number]) & (pre_signs == pin_signs[number]))[0]
        if len(later) == 0 or pre_times[later[0]] - pin_times[number] > UI:
            sys.exit(f"run_length: no preamplifier crossing after edge {number}")
        run_before = 1
        while index - run_before - 1 >= 0 and bits[index - run_before - 1] == bits[index - 1]:
            run_before += 1
        key = (run_before, "rise" if pin_signs[number] > 0 else "fall")
        delays.setdefault(key, []).append((pre_times[later[0]] - pin_times[number]) * 1e12)

    # print the table and the spread of each edge direction
    print(f"{'run':>4} {'rise_ps':>8} {'fall_ps':>8}")
    for run_before in range(1, 8):
        rise = np.mean(delays.get((run_before, "rise"), [np.nan]))
        fall = np.mean(delays.get((run_before, "fall"), [np.nan]))
        print(f"{run_before:4d} {rise:8.1f} {fall:8.1f}")
    for direction in ("rise", "fall"):
        values = [value for (run_before, kind), items in delays.items() if kind == direction for value in items]
        print(f"{direction}_spread_ps = {max(values) - min(values):.1f}")
    every = [value for items in delays.values() for value in items]
    print(f"spread_ps = {max(every) - min(every):.1f}")
    settled = time > START + 6 * UI
    print(f"vocm_v = {np.mean(vocm[settled]):.3f}")
    print(f"swing_pp_v = {np.ptp(vpre[settled]):.3f}")
    print(f"vcp_pp_mv = {np.ptp(table[settled, 4]) * 1e3:.1f}")
    print(f"vcn_pp_mv = {np.ptp(table[settled, 5]) * 1e3:.1f}")
    print("run_length: done")


if __name__ == "__main__":
    main()
