#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import rxmeasure
from rxmeasure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def log(message):
    print(f"plot_datasheet: {message}", file=sys.stderr, flush=True)


def printed(path):
    """Figures that a bench printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = rxmeasure.parse_number(found[2], f"{path.name}: {found[1]}")
    return figures


# Delay against common mode

def cmsweep_delays(folder):
    """Common modes and mean rise and fall delays of one cmsweep run, in V and ps."""
    figures = printed(Path(folder) / "post.log")
    points = {}
    for name, value in figures.items():
        found = re.fullmatch(r"tpd_(rise|fall)_cm(\d+)_ps", name)
        if found:
            points.setdefault(int(found[2]), {})[found[1]] = value
    if not points:
        raise MeasureError(f"{folder}: post.log has no tpd_rise_cm*_ps figure")
    for millivolts, edges in points.items():
        if set(edges) != {"rise", "fall"}:
            raise MeasureError(f"{folder}: the point at {millivolts} mV lacks a rise or a fall delay")
    levels = sorted(points)
    return (np.array(levels) / 1000, np.array([points[m]["rise"] for m in levels]),
            np.array([points[m]["fall"] for m in levels]))


def plot_delay(spec, image):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in CORNERS:
        vcm, rise, fall = cmsweep_delays(Path(spec) / "cmsweep" / corner)
        line, = axes.plot(vcm, rise, marker="o", markersize=3, label=f"{corner} rise")
        axes.plot(vcm, fall, marker="s", markersize=3, linestyle="--", color=line.get_color(),
                  label=f"{corner} fall")
    axes.axhline(1200, color="black", linewidth=0.8)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("delay (ps)")
    axes.set_title("Delay against common mode, 200 mV, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=4, loc="upper left")
    figure.tight_layout()
    figure.savefig(image)


# Offset histogram

def offset_samples(spec):
    """Offsets in mV of every mismatch sample, keyed by corner."""
    folders = sorted((Path(spec) / "offset").glob("*_sample_*"))
    if not folders:
        raise MeasureError(f"{spec}: no offset sample runs")
    samples = {}
    for folder in folders:
        corner = folder.name.split("_vcm_")[0]
        figures = printed(folder / "run.log")
        if "vos_mv" not in figures:
            raise MeasureError(f"{folder.name}: run.log prints no vos_mv")
        samples.setdefault(corner, []).append(figures["vos_mv"])
    return {corner: np.array(values) for corner, values in samples.items()}


def plot_offset(spec, image):
    import matplotlib.pyplot as plt
    samples = offset_samples(spec)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    every = np.concatenate(list(samples.values()))
    bins = np.arange(np.floor(every.min()) - 1, np.ceil(every.max()) + 2, 1.0)
    axes.hist([samples[corner] for corner in CORNERS if corner in samples], bins=bins, stacked=True,
              label=[f"{corner} (σ {np.std(samples[corner], ddof=1):.2f} mV)"
                     for corner in CORNERS if corner in samples])
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset, {every.size} mismatch samples, extracted core")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image)


# Link eye

def plot_eye(folder, image, title):
    import matplotlib.pyplot as plt
    folder = Path(folder)
    table = rxmeasure.read_data(folder / "link.dat")
    par = rxmeasure.read_par(folder / "link.par")
    ui = par.positive("ui")
    start = par.number("t_start")
    time = table.time()
    keep = (time >= start) & (time <= start + 127 * ui)
    phase = np.mod(time[keep] - start, 2 * ui) / ui
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=110, sharex=True)

    # Break the trace where it wraps
    for axes, name, scale, label in ((top, "vid", 1e3, "V(RXP) − V(RXN) (mV)"),
                                     (bottom, "out", 1.0, "OUT (V)")):
        values = table.column(name)[keep] * scale
        wrap = np.flatnonzero(np.diff(phase) < 0) + 1
        for piece_phase, piece in zip(np.split(phase, wrap), np.split(values, wrap)):
            axes.plot(piece_phase, piece, color="tab:blue", linewidth=0.4, alpha=0.6)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
    bottom.set_xlabel("time (UI)")
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(image)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a plot of the datasheet from a sign-off run.")
    parser.add_argument("plot", choices=["delay", "offset", "eye"])
    parser.add_argument("source", type=Path, help="the run's spec folder, or a link run folder for eye")
    parser.add_argument("image", type=Path)
    parser.add_argument("--title", default="link")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    try:
        if args.plot == "delay":
            plot_delay(args.source, args.image)
        elif args.plot == "offset":
            plot_offset(args.source, args.image)
        else:
            plot_eye(args.source, args.image, args.title)
    except (MeasureError, OSError) as error:
        log(f"FAIL {error}")
        return 1
    log(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
