#!/usr/bin/env python3
"""Link bench waveform plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import rxmeasure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot VID and OUT of a link bench run.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("image", type=Path)
    parser.add_argument("--title", default="link")
    parser.add_argument("--span", type=float, default=30.0, help="time shown, ns")
    args = parser.parse_args(argv)

    # Read the run
    try:
        table = rxmeasure.read_data(args.folder / "link.dat")
        time = table.time()
        vid = table.column("vid")
        out = table.column("out")
        par = rxmeasure.read_par(args.folder / "link.par")
        start = par.number("t_start") + par.number("channel_delay")
    except rxmeasure.MeasureError as error:
        print(f"plot_link: {error}", file=sys.stderr)
        return 1
    shown = (time >= start) & (time <= start + args.span * 1e-9)
    if shown.sum() < 2:
        print("plot_link: no samples in the measured window", file=sys.stderr)
        return 1

    # Draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(time[shown] * 1e9, vid[shown] * 1e3, linewidth=0.8)
    top.set_ylabel("VID at pins (mV)")
    bottom.plot(time[shown] * 1e9, out[shown], linewidth=0.8, color="tab:red")
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle(args.title)
    figure.tight_layout()
    figure.savefig(args.image)
    print(f"plot_link: wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
