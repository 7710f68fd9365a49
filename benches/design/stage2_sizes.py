#!/usr/bin/env python3
# Second-stage sizing netlists

import argparse
import os

# res_high_po of 0.35 um width, ohms per um of length at tt
POLY_OHMS_PER_UM = 1.045e3

JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


# Give every device 3 um fingers, so that a trial changes widths alone.
def device(name, drain, gate, source, bulk, model, width, length):
    fingers = max(1, round(width / 3))
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"L={length} W={width:g} nf={fingers} {JUNCTIONS}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--mna", type=float, default=6)
    parser.add_argument("--mpa", type=float, default=18)
    parser.add_argument("--mnb", type=float, default=6)
    parser.add_argument("--mpb", type=float, default=18)
    parser.add_argument("--mnt", type=float, default=12)
    parser.add_argument("--mpt", type=float, default=36)
    parser.add_argument("--feedback", type=float, default=0, help="ohms from S2 to VB, none when 0")
    parser.add_argument("--poly", action="store_true", help="draw the feedback as res_high_po")
    parser.add_argument("--bias-resistor", type=float, default=0,
                        help="ohms between the bias half's drain and VB, none when 0")
    args = parser.parse_args()

    # the bias half drains into VB, or into VA behind a resistor
    drain = "VA" if args.bias_resistor else "VB"
    lines = [
        ".subckt rx_stage2 INP INN OUT EN VDD VSS",
        device("MNA", drain, "INP", "NT", "VSS", "nfet_01v8_lvt", args.mna, 0.15),
        device("MPA", drain, "INP", "PT", "VDD", "pfet_01v8_lvt", args.mpa, 0.35),
        device("MNB", "OUT", "INN", "NT", "VSS", "nfet_01v8_lvt", args.mnb, 0.15),
        device("MPB", "OUT", "INN", "PT", "VDD", "pfet_01v8_lvt", args.mpb, 0.35),
        device("MNT", "NT", "VB", "NE", "VSS", "nfet_01v8_lvt", args.mnt, 0.15),
        device("MPT", "PT", "VB", "VDD", "VDD", "pfet_01v8_lvt", args.mpt, 0.35),
        device("MNE", "NE", "EN", "VSS", "VSS", "nfet_01v8", 12, 0.15),
    ]
    if args.bias_resistor:
        lines.append(f"RA VA VB {args.bias_resistor:g}")
    if args.feedback and args.poly:
        length = args.feedback / POLY_OHMS_PER_UM
        lines.append(f"XRB OUT VB VSS sky130_fd_pr__res_high_po W=0.35 L={length:.2f} mult=1 m=1")
    elif args.feedback:
        lines.append(f"RB OUT VB {args.feedback:g}")
    lines.append(".ends")

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("* rx_stage2 trial sizes\n" + "\n".join(lines) + "\n")
    print(f"stage2_sizes: wrote {args.output}")


if __name__ == "__main__":
    main()
