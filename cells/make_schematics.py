#!/usr/bin/env python3
"""Leaf cell schematics"""

# Each cell is a device table: one row a device, its nets by pin, its sizes and
# the reason for them. This script types the tables out as xschem schematics
# (cells/CELL.sch), with a net label on every pin and the reason beside the
# device. Edit the tables here, never the .sch files.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# symbol pins, offsets from the symbol origin
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res2": {"P": (0, -30), "M": (0, 30)},
    "res3": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "res_generic_po": ("sky130_fd_pr/res_generic_po.sym", "res2"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res3"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "cap"),
}


def mos(name, model, d, g, s, b, w, l, nf, why):
    return (name, model, {"D": d, "G": g, "S": s, "B": b},
            f"W={w} L={l} nf={nf} mult=1", why)


def res(name, model, p, m, w, l, why, body=None):
    pins = {"P": p, "M": m}
    if body:
        pins["B"] = body
    return (name, model, pins, f"W={w} L={l} mult=1", why)


def cap(name, top, bottom, w, l, why):
    return (name, "cap_mim_m3_1", {"c0": top, "c1": bottom},
            f"W={w} L={l} MF=1", why)


# termination
RX_TERM = {
    "ports": [("RXP", "iopin"), ("RXN", "iopin"), ("VSS", "iopin")],
    "devices": [
        res("R1", "res_generic_po", "RXP", "CT", 4, 4.1,
            "50 ohm at 48 ohm/sq, 4 um wide for current and matching"),
        res("R2", "res_generic_po", "CT", "RXN", 4, 4.1,
            "twin of R1"),
        cap("C1", "CT", "VSS", 30, 30,
            "about 2 pF, holds the tap below 50 ohm past 100 MHz"),
    ],
}

# bias distribution
RX_BIAS = {
    "ports": [("IBIAS", "iopin"), ("EN", "ipin"), ("VBN", "opin"),
              ("VBP", "opin"), ("VCN", "opin"), ("VCP", "opin"),
              ("READY", "opin"), ("VDD", "iopin"), ("VSS", "iopin")],
    "devices": [
        mos("MI1", "pfet_01v8", "ENB", "EN", "VDD", "VDD", 1, 0.15, 1,
            "enable inverter"),
        mos("MI2", "nfet_01v8", "ENB", "EN", "VSS", "VSS", 0.5, 0.15, 1,
            "enable inverter"),
        mos("MS1", "pfet_01v8", "NIN", "ENB", "IBIAS", "VDD", 2, 0.15, 1,
            "opens the reference branch when EN is low, p to pass 1.4 V"),
        mos("MR2", "nfet_01v8_lvt", "NIN", "NIN", "NX", "VSS", 10, 1, 2,
            "reference cascode, lvt so that the IBIAS pin sits below VDD at ss_cold"),
        mos("MR1", "nfet_01v8", "NX", "NX", "VSS", "VSS", 10, 1, 2,
            "reference unit, 2 uA/um for low Vdsat"),
        mos("MS2", "nfet_01v8", "NX", "EN", "NF", "VSS", 1, 0.15, 1,
            "isolates the filtered node when EN is low"),
        res("RF", "res_high_po", "NF", "VBN", 0.69, 90, 
            "about 40 kohm, filter corner near 2.5 MHz", body="VSS"),
        cap("CF", "VBN", "VSS", 25, 25,
            "about 1.3 pF of filter, tau near 60 ns with the tail gates"),
        mos("MA1", "nfet_01v8", "NA", "VBN", "VSS", "VSS", 20, 1, 4,
            "two units, 40 uA into the VBP diode"),
        mos("MA2", "nfet_01v8", "VBP", "NIN", "NA", "VSS", 20, 1, 4,
            "cascode of MA1"),
        mos("MPD", "pfet_01v8_lvt", "VBP", "VBP", "VDD", "VDD", 24, 0.5, 2,
            "two p units of 12/0.5, lvt for headroom at ss_cold"),
        mos("MC1", "nfet_01v8", "NC", "VBN", "VSS", "VSS", 10, 1, 2,
            "one unit, 20 uA into the VCP diode"),
        mos("MC2", "nfet_01v8", "VCP", "NIN", "NC", "VSS", 10, 1, 2,
            "cascode of MC1"),
        res("RSHP", "res_high_po", "VDD", "NSHP", 0.69, 32,
            "15.6 kohm, holds the fold sources 0.3 V below VDD, their Vdsat plus 100 mV at ss_hot",
            body="VSS"),
        mos("MPC", "pfet_01v8_lvt", "VCP", "VCP", "NSHP", "VDD", 1, 0.35, 1,
            "replica of the top cascode at its density for 800 uA, so VCP tracks its Vsg"),
        mos("MPN", "pfet_01v8_lvt", "VCN", "VBP", "VDD", "VDD", 12, 0.5, 1,
            "one p unit, 20 uA into the VCN diode"),
        mos("MNC", "nfet_01v8_lvt", "VCN", "VCN", "NSH", "VSS", 0.6, 0.15, 1,
            "replica of the bottom cascode at its density for 900 uA, so VCN tracks its Vgs"),
        res("RSH", "res_high_po", "NSH", "VSS", 0.69, 32,
            "15.6 kohm, lifts VCN 0.3 V above the replica, the sink's Vdsat plus 50 mV at ss_hot",
            body="VSS"),
        mos("MS3", "nfet_01v8", "NIN", "ENB", "VSS", "VSS", 1, 0.15, 1,
            "turns the output cascodes off when EN is low"),
        mos("MS4", "pfet_01v8", "VBP", "EN", "VDD", "VDD", 2, 0.15, 1,
            "turns the p sources off when EN is low"),
        mos("MS5", "pfet_01v8", "VCP", "EN", "VDD", "VDD", 1, 0.15, 1,
            "parks VCP at VDD when EN is low"),
        mos("MS6", "nfet_01v8", "VCN", "ENB", "VSS", "VSS", 1, 0.15, 1,
            "parks VCN at VSS when EN is low"),
        mos("MW1", "nfet_01v8_lvt", "NX", "WAKE", "VBN", "VSS", 2, 0.15, 1,
            "bypass of MS2 and RF, lvt for 0.75 V at ss_cold, small for injection"),
        mos("MW2", "pfet_01v8_lvt", "TIMER", "VBP", "VDD", "VDD", 1, 0.5, 1,
            "timer source, 1/12 of a p unit sets the pulse with CW"),
        cap("CW", "TIMER", "VSS", 20, 20,
            "timer cap, 0.8 pF holds WAKE 140 ns or more past settling"),
        mos("MW3", "nfet_01v8", "TIMER", "ENB", "VSS", "VSS", 0.42, 0.15, 1,
            "clears the timer while EN is low, minimum size"),
        mos("MW4", "pfet_01v8", "NW", "ENB", "VDD", "VDD", 1, 0.15, 1,
            "wake NOR, series p pair drives only the gate of MW1"),
        mos("MW5", "pfet_01v8", "WAKE", "TIMER", "NW", "VDD", 1, 0.5, 1,
            "wake NOR, long to limit crowbar on the slow timer ramp"),
        mos("MW6", "nfet_01v8", "WAKE", "ENB", "VSS", "VSS", 0.42, 0.15, 1,
            "wake NOR, minimum size, drops WAKE as soon as ENB rises"),
        mos("MW7", "nfet_01v8", "WAKE", "TIMER", "VSS", "VSS", 0.42, 0.5, 1,
            "wake NOR, long to limit crowbar on the slow timer ramp"),
        mos("MD1", "nfet_01v8", "IBIAS", "IBIAS", "ND", "VSS", 10, 1, 2,
            "takes IBIAS while EN is low, one reference unit keeps the pin a diode drop up"),
        mos("MS7", "nfet_01v8", "ND", "ENB", "VSS", "VSS", 1, 0.15, 1,
            "closes the MD1 path when EN is low, at the VSS end for full overdrive"),
        mos("MY1", "pfet_01v8", "TB", "TIMER", "VDD", "VDD", 1, 0.5, 1,
            "timer inverter, long to limit crowbar on the slow timer ramp"),
        mos("MY2", "nfet_01v8", "TB", "TIMER", "VSS", "VSS", 0.42, 0.5, 1,
            "timer inverter, long to limit crowbar on the slow timer ramp"),
        mos("MY3", "pfet_01v8", "NY", "ENB", "VDD", "VDD", 1, 0.15, 1,
            "ready NOR, READY high only with EN high, the timer run out and WAKE low"),
        mos("MY4", "pfet_01v8", "NZ", "TB", "NY", "VDD", 1, 0.15, 1,
            "ready NOR, TB holds READY low through the EN edge while WAKE rises"),
        mos("MY7", "pfet_01v8", "READY", "WAKE", "NZ", "VDD", 1, 0.15, 1,
            "ready NOR, WAKE in the stack so READY never rises before the pulse ends"),
        mos("MY5", "nfet_01v8", "READY", "ENB", "VSS", "VSS", 0.42, 0.15, 1,
            "ready NOR, drops READY as soon as ENB rises"),
        mos("MY6", "nfet_01v8", "READY", "TB", "VSS", "VSS", 0.42, 0.15, 1,
            "ready NOR"),
        mos("MY8", "nfet_01v8", "READY", "WAKE", "VSS", "VSS", 0.42, 0.15, 1,
            "ready NOR"),
    ],
}

# complementary folded preamplifier
RX_PREAMP = {
    "ports": [("INP", "ipin"), ("INN", "ipin"), ("PP", "opin"),
              ("PN", "opin"), ("VBN", "ipin"), ("VBP", "ipin"),
              ("VCN", "ipin"), ("VCP", "ipin"), ("VDD", "iopin"),
              ("VSS", "iopin")],
    "devices": [
        mos("MN1", "nfet_01v8_lvt", "FP1", "INP", "NT", "VSS", 32, 0.35, 8,
            "n pair, 150 uA each near 100 mV overdrive"),
        mos("MN2", "nfet_01v8_lvt", "FP2", "INN", "NT", "VSS", 32, 0.35, 8,
            "twin of MN1"),
        mos("MP1", "pfet_01v8_lvt", "FN1", "INP", "PT", "PT", 256, 0.35, 64,
            "p pair, well on its source, wide for gm and offset where it works alone"),
        mos("MP2", "pfet_01v8_lvt", "FN2", "INN", "PT", "PT", 256, 0.35, 64,
            "twin of MP1"),
        mos("MTN", "nfet_01v8", "NT", "VBN", "VSS", "VSS", 120, 1, 12,
            "n tail, 12 bias units, 240 uA, a swing that settles within a bit at ss_hot"),
        mos("MTP", "pfet_01v8_lvt", "PT", "VBP", "VDD", "VDD", 180, 0.5, 15,
            "p tail, 15 p units, 300 uA"),
        mos("MPS1", "pfet_01v8_lvt", "FP1", "VBP", "VDD", "VDD", 480, 0.5, 40,
            "folding source, 800 uA, the cascode gm that keeps the CM loop's second pole high"),
        mos("MPS2", "pfet_01v8_lvt", "FP2", "VBP", "VDD", "VDD", 480, 0.5, 40,
            "twin of MPS1"),
        mos("MPC1", "pfet_01v8_lvt", "PN", "VCP", "FP1", "VDD", 40, 0.35, 8,
            "top cascode"),
        mos("MPC2", "pfet_01v8_lvt", "PP", "VCP", "FP2", "VDD", 40, 0.35, 8,
            "twin of MPC1"),
        mos("MNC1", "nfet_01v8_lvt", "PN", "VCN", "FN1", "VSS", 28, 0.15, 4,
            "bottom cascode, low input impedance at the large fold node FN1"),
        mos("MNC2", "nfet_01v8_lvt", "PP", "VCN", "FN2", "VSS", 28, 0.15, 4,
            "twin of MNC1"),
        mos("MNS1", "nfet_01v8", "FN1", "CMS", "VSS", "VSS", 80, 0.5, 16,
            "folding sink on the sensed CM, 600 to 900 uA at an output CM near 0.8 V"),
        mos("MNS2", "nfet_01v8", "FN2", "CMS", "VSS", "VSS", 80, 0.5, 16,
            "twin of MNS1"),
        res("RL1", "res_high_po", "PP", "CMS", 1.41, 9.5,
            "2.4 kohm load and CM sense, a width the generator draws; output pole against the drawn wiring",
            body="VSS"),
        res("RL2", "res_high_po", "PN", "CMS", 1.41, 9.5, "twin of RL1",
            body="VSS"),
        cap("CF1", "PP", "CMS", 4, 4,
            "34 fF across RL1, a zero that cancels the CMS pole of the CM loop"),
        cap("CF2", "PN", "CMS", 4, 4, "twin of CF1"),
    ],
}

# self-biased second stage
RX_STAGE2 = {
    "ports": [("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"),
              ("EN", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")],
    "devices": [
        mos("MNA", "nfet_01v8_lvt", "VB", "INP", "NT", "VSS", 6, 0.15, 1,
            "bias half, n side, 6 um for 100 uA through S2's wiring at ss_cold"),
        mos("MPA", "pfet_01v8_lvt", "VB", "INP", "PT", "VDD", 18, 0.35, 3,
            "bias half, p side"),
        mos("MNB", "nfet_01v8_lvt", "OUT", "INN", "NT", "VSS", 6, 0.15, 1,
            "output half, n side"),
        mos("MPB", "pfet_01v8_lvt", "OUT", "INN", "PT", "VDD", 18, 0.35, 3,
            "output half, p side"),
        mos("MNT", "nfet_01v8_lvt", "NT", "VB", "NE", "VSS", 12, 0.15, 3,
            "n tail on the self-bias node"),
        mos("MPT", "pfet_01v8_lvt", "PT", "VB", "VDD", "VDD", 36, 0.35, 6,
            "p tail on the self-bias node"),
        mos("MNE", "nfet_01v8", "NE", "EN", "VSS", "VSS", 12, 0.15, 3,
            "enable, wide to keep its drop under 20 mV"),
    ],
}

# output buffer
RX_OUTBUF = {
    "ports": [("IN", "ipin"), ("EN", "ipin"), ("OUT", "opin"),
              ("VDDL", "iopin"), ("VSS", "iopin")],
    "devices": [
        mos("MNA", "nfet_01v8", "X", "IN", "NS", "VSS", 1.26, 0.15, 1,
            "gate, series pair sized for an OUT rise as fast as its fall"),
        mos("MNB", "nfet_01v8", "NS", "EN", "VSS", "VSS", 1.26, 0.15, 1,
            "gate, EN low forces OUT low"),
        mos("MPA", "pfet_01v8", "X", "IN", "VDDL", "VDDL", 1.68, 0.15, 1,
            "gate, 1.68 um for a quick rise of the gate at ss_cold"),
        mos("MPB", "pfet_01v8", "X", "EN", "VDDL", "VDDL", 1.68, 0.15, 1,
            "gate"),
        mos("MNO", "nfet_01v8", "OUT", "X", "VSS", "VSS", 1.3, 0.15, 1,
            "driver, fanout near 4 into 22 fF"),
        mos("MPO", "pfet_01v8", "OUT", "X", "VDDL", "VDDL", 3.4, 0.15, 1,
            "driver on the filtered rail against ripple jitter, 2.6 times MNO for even edges at ss_cold"),
    ],
}

# filtered rail of the second stage and the gate
RX_RAIL = {
    "ports": [("VDD", "iopin"), ("VDDL", "opin"), ("VSS", "iopin")],
    "devices": [
        res("RF", "res_generic_po", "VDD", "VDDL", 2, 4.1,
            "100 ohm, 2.5 mV drop at the stage and gate current of ss_cold"),
        mos("MC", "nfet_01v8", "VSS", "VDDL", "VSS", "VSS", 6250, 4, 625,
            "250 pF of gate, tau 25 ns against the 20 ns ripple period"),
    ],
}

CELLS = {
    "rx_term": RX_TERM,
    "rx_bias": RX_BIAS,
    "rx_preamp": RX_PREAMP,
    "rx_stage2": RX_STAGE2,
    "rx_outbuf": RX_OUTBUF,
    "rx_rail": RX_RAIL,
}


def place(index):
    column, row = index % 4, index // 4
    return 200 + 420 * column, 150 + 220 * row


def write_cell(name, cell):
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{{name} (generated by cells/make_schematics.py)}} 40 -60 0 0 0.4 0.4 {{}}",
    ]
    label = 0

    # ports, in subcircuit order
    for index, (port, kind) in enumerate(cell["ports"]):
        lines.append(f"C {{devices/{kind}.sym}} 40 {20 + 30 * index} 0 0 "
                     f"{{name=p{index} lab={port}}}")

    # devices with a label on every pin
    for index, (dev, model, pins, params, why) in enumerate(cell["devices"]):
        symbol, kind = SYMBOLS[model]
        x, y = place(index)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 "
                     f"{{name={dev} {params} model={model} spiceprefix=X}}")
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            flip = 1 if dx >= 0 else 0
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 "
                         f"{flip} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{why}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

    (HERE / f"{name}.sch").write_text("\n".join(lines) + "\n")
    print(f"wrote cells/{name}.sch", file=sys.stderr)


if __name__ == "__main__":
    for cell_name in sys.argv[1:] or CELLS:
        write_cell(cell_name, CELLS[cell_name])
