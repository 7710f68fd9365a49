#!/usr/bin/env python3
"""Eye of a long PRBS run of the lvds_rx model"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
HEADER = {"corner": str, "prbs": int, "bits": int, "ui_s": float, "t0_s": float,
          "step_s": float, "vcm_v": float, "vid_mv": float, "ripple_mv": float,
          "vdd_v": float}
FIGURES = ["bits", "eye_opening_ps", "jitter_pp_ps", "bit_errors", "latency_ps",
           "tpd_ps", "unmatched_edges"]


class EyeError(Exception):
    pass


def log(message):
    print(f"eye: {message}", file=sys.stderr, flush=True)


def prbs(order, count):
    """x^7 + x^6 + 1 or x^15 + x^14 + 1 from all ones, newest bit out."""
    if order not in (7, 15):
        raise EyeError(f"PRBS{order} is not supported")
    mask = (1 << order) - 1
    state = mask
    bits = np.empty(count, dtype=np.int8)
    for k in range(count):
        newest = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | newest) & mask
        bits[k] = newest
    return bits


@dataclass
class Run:
    path: Path
    header: dict = field(default_factory=dict)
    pattern: np.ndarray = None
    wave: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    end: float = None

    def __getattr__(self, name):
        header = self.__dict__.get("header", {})
        if name in header:
            return header[name]
        raise AttributeError(name)


def number(token, where):
    if not NUMBER.fullmatch(token):
        raise EyeError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise EyeError(f"{where}: {token!r} overflows")
    return value


def read_run(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}") from error
    run = Run(path)
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path.name} line {line_number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if run.end is not None:
            raise EyeError(f"{where}: data after end_s")
        tag = words[0]
        if tag in ("w", "p", "o"):
            if len(words) != 3:
                raise EyeError(f"{where}: '{tag}' takes a time and a value")
            record = (number(words[1], where), number(words[2], where))
            {"w": run.wave, "p": run.pins, "o": run.edges}[tag].append(record)
        elif tag == "pattern":
            if len(words) != 2 or set(words[1]) - {"0", "1"}:
                raise EyeError(f"{where}: pattern is not one string of 0 and 1")
            run.pattern = np.frombuffer(words[1].encode(), dtype=np.uint8) - ord("0")
        elif tag == "end_s":
            if len(words) != 2:
                raise EyeError(f"{where}: end_s takes one time")
            run.end = number(words[1], where)
        elif tag in HEADER:
            if len(words) != 2:
                raise EyeError(f"{where}: {tag} takes one value")
            if tag in run.header:
                raise EyeError(f"{where}: {tag} given twice")
            if HEADER[tag] is str:
                run.header[tag] = words[1]
            elif HEADER[tag] is int:
                value = number(words[1], where)
                if value != int(value):
                    raise EyeError(f"{where}: {tag} is not a whole number")
                run.header[tag] = int(value)
            else:
                run.header[tag] = number(words[1], where)
        else:
            raise EyeError(f"{where}: unknown line '{tag}'")

    # Check the run is complete and consistent
    missing = [key for key in HEADER if key not in run.header]
    if missing:
        raise EyeError(f"{path.name}: no {', '.join(missing)}")
    if run.end is None:
        raise EyeError(f"{path.name}: no end_s, the run did not finish")
    if run.pattern is None:
        raise EyeError(f"{path.name}: no pattern")
    if run.pattern.size != run.bits:
        raise EyeError(f"{path.name}: pattern has {run.pattern.size} bits, bits says {run.bits}")
    if not np.array_equal(run.pattern, prbs(run.prbs, run.bits)):
        raise EyeError(f"{path.name}: pattern is not PRBS{run.prbs}")
    if run.ui_s <= 0:
        raise EyeError(f"{path.name}: ui_s is not positive")
    for name in ("wave", "pins", "edges"):
        times = np.array([t for t, _ in getattr(run, name)])
        if times.size > 1 and np.any(np.diff(times) < 0):
            raise EyeError(f"{path.name}: {name} times do not ascend")
    levels = [level for _, level in run.edges]
    if set(levels) - {0.0, 1.0}:
        raise EyeError(f"{path.name}: OUT levels other than 0 and 1")
    if any(a == b for a, b in zip(levels, levels[1:])) or (levels and levels[0] != 1.0):
        raise EyeError(f"{path.name}: OUT edges do not alternate from low")
    return run


def transitions(run):
    previous = np.concatenate(([0], run.pattern[:-1]))
    index = np.flatnonzero(run.pattern != previous)
    times = run.t0_s + index * run.ui_s
    directions = np.where(run.pattern[index] == 1, 1, -1)
    return index, times, directions


def latest_before(times, directions, t, direction):
    """Delay from the latest reference time of a direction at or before t."""
    chosen = times[directions == direction]
    position = np.searchsorted(chosen, t, side="right") - 1
    valid = position >= 0
    delays = np.full(t.size, np.nan)
    delays[valid] = t[valid] - chosen[position[valid]]
    return delays


def measure(run):
    ui = run.ui_s
    index, tx_times, tx_directions = transitions(run)
    if not run.edges:
        raise EyeError(f"{run.path.name}: OUT has no edges")
    out_times = np.array([t for t, _ in run.edges])
    out_directions = np.where(np.array([level for _, level in run.edges]) > 0, 1, -1)

    # Place each OUT edge on the ideal bit clock
    first_guess = np.concatenate([
        latest_before(tx_times, tx_directions, out_times[out_directions == d], d) for d in (1, -1)])
    first_guess = first_guess[np.isfinite(first_guess)]
    if first_guess.size == 0:
        raise EyeError(f"{run.path.name}: no OUT edge follows a transmitted edge")
    guess = float(np.median(first_guess))
    boundaries = np.round((out_times - run.t0_s - guess) / ui).astype(int)
    residuals = out_times - (run.t0_s + boundaries * ui)
    latency = float(np.mean(residuals))
    jitter = float(np.max(residuals) - np.min(residuals))

    # Count edges that fall on no transmitted edge of their direction
    expected = dict(zip(index.tolist(), tx_directions.tolist()))
    hits = {}
    for boundary, direction in zip(boundaries.tolist(), out_directions.tolist()):
        if expected.get(boundary) == direction:
            hits[boundary] = hits.get(boundary, 0) + 1
    matched = sum(1 for count in hits.values() if count == 1)
    unmatched = (out_times.size - matched) + (index.size - matched)

    # Sample OUT at the bit centres plus the mean delay
    samples = run.t0_s + (np.arange(run.bits) + 0.5) * ui + latency
    position = np.searchsorted(out_times, samples, side="right") - 1
    levels = np.where(position >= 0, (out_directions[np.maximum(position, 0)] > 0).astype(int), 0)
    beyond = samples > run.end
    errors = int(np.sum(beyond | (levels != run.pattern)))
    if np.any(beyond):
        log(f"{run.path.name}: {int(np.sum(beyond))} bits sampled after the end of the run")

    # Receiver delay from the pin crossings
    tpd = math.nan
    if run.pins:
        pin_times = np.array([t for t, _ in run.pins])
        pin_directions = np.array([d for _, d in run.pins])
        delays = np.concatenate([
            latest_before(pin_times, pin_directions, out_times[out_directions == d], d) for d in (1, -1)])
        delays = delays[np.isfinite(delays)]
        if delays.size:
            tpd = float(np.mean(delays))

    return {"bits": run.bits, "eye_opening_ps": 1e12 * (ui - jitter), "jitter_pp_ps": 1e12 * jitter,
            "bit_errors": errors, "latency_ps": 1e12 * latency, "tpd_ps": 1e12 * tpd,
            "unmatched_edges": unmatched}


def worst(results):
    """The run with the smallest eye, then the most errors, then by name."""
    return min(results, key=lambda item: (item[1]["eye_opening_ps"], -item[1]["bit_errors"],
                                          str(item[0].path)))


def pattern_name(run):
    return f"PRBS{run.prbs}"


def plot(run, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    if not run.wave:
        raise EyeError(f"{run.path.name}: no pin stretch to plot")
    ui = run.ui_s
    wave = np.array(run.wave)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)

    # Fold the pin differential over two UI with the crossings at 0.5 and 1.5 UI
    _, tx_times, tx_directions = transitions(run)
    pin_delay = 0.0
    if run.pins:
        pins = np.array(run.pins)
        delays = np.concatenate([latest_before(tx_times, tx_directions, pins[pins[:, 1] == d, 0], d)
                                 for d in (1, -1)])
        delays = delays[np.isfinite(delays)]
        if delays.size:
            pin_delay = float(np.median(delays))
    phase = np.mod(wave[:, 0] - run.t0_s - pin_delay + ui / 2, 2 * ui)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    segments = [np.column_stack((1e12 * p, 1e3 * v))
                for p, v in zip(np.split(phase, breaks), np.split(wave[:, 1], breaks)) if p.size > 1]
    left.add_collection(LineCollection(segments, linewidths=0.5, colors="tab:blue", alpha=0.3))
    left.set_xlim(0, 2e12 * ui)
    limit = 1.2e3 * np.max(np.abs(wave[:, 1]))
    left.set_ylim(-limit, limit)
    left.set_xlabel("time in two UI (ps)")
    left.set_ylabel("pin differential (mV)")
    left.set_title(f"pins, {len(segments)} traces")
    left.grid(True, alpha=0.3)

    # Histogram of OUT edges within the UI
    edges = np.array(run.edges)
    phase = 1e12 * np.mod(edges[:, 0] - run.t0_s, ui)
    rising = edges[:, 1] > 0
    span = np.linspace(0, 1e12 * ui, 401)
    right.hist([phase[rising], phase[~rising]], bins=span, stacked=True,
               label=["rising", "falling"], color=["tab:red", "tab:green"])
    low, high = np.min(phase), np.max(phase)
    margin = max(20.0, (high - low))
    right.set_xlim(max(0.0, low - margin), min(1e12 * ui, high + margin))
    right.set_xlabel("OUT edge time modulo UI (ps)")
    right.set_ylabel("edges")
    right.set_title(f"OUT, jitter {figures['jitter_pp_ps']:.1f} ps pp")
    right.legend(loc="upper right", fontsize=8)
    right.grid(True, alpha=0.3)

    figure.suptitle(f"lvds_rx model, {run.corner}, {pattern_name(run)}, {run.bits} bits, "
                    f"{1e-6 / ui:.0f} Mb/s, vcm {run.vcm_v:.2f} V")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


SHARED = ["bits", "ui_s", "step_s", "vcm_v", "vid_mv", "ripple_mv"]


def markdown(results, command, image, worst_run):
    first = results[0][0]
    for run, _ in results[1:]:
        differ = [key for key in SHARED if run.header[key] != first.header[key]]
        if differ:
            raise EyeError(f"{run.path.name} differs from {first.path.name} in {', '.join(differ)}")
    lines = [
        "# Model eyes",
        "",
        "The figures below come from the SystemVerilog model `model/lvds_rx_model.sv`, driven by "
        "`model/tb_eye.sv` with a long PRBS through the step response of the 10 cm line. No figure "
        "here comes from a transistor run. Each run uses the model table and the line response "
        "of its corner from the folder named in the command below.",
        "",
        f"Each run sends {first.bits} bits at {1e-6 / first.ui_s:.0f} Mb/s with {first.vid_mv:.0f} mV "
        f"of settled pin differential at a common mode of {first.vcm_v:.2f} V. The supply carries a "
        f"{first.ripple_mv:.0f} mV peak-to-peak 50 MHz trapezoid with 1 ns edges, centred on the "
        "corner's supply in the table. The pins are sampled every "
        f"{1e12 * first.step_s:.0f} ps. You can repeat the runs with",
        "",
        "```",
        command,
        "```",
        "",
        "| corner | pattern | supply (V) | bits | eye opening (ps) | jitter pp (ps) | bit errors "
        "| mean delay (ps) | latency (ps) | unmatched edges |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for run, figures in results:
        lines.append(
            f"| {run.corner} | {pattern_name(run)} | {run.vdd_v:.2f} | {figures['bits']} "
            f"| {figures['eye_opening_ps']:.1f} | {figures['jitter_pp_ps']:.1f} | {figures['bit_errors']} "
            f"| {figures['tpd_ps']:.1f} | {figures['latency_ps']:.1f} | {figures['unmatched_edges']} |")
    lines += [
        "",
        "The jitter is the peak-to-peak spread of every OUT edge time against the ideal bit clock of "
        "the source, and the eye opening is one UI less that spread. The mean delay runs from the "
        "zero crossing of the pin differential to the OUT edge. The latency runs from the source's "
        "bit boundary to the OUT edge and so includes the line. A sampler placed at the bit centre "
        "plus the latency counts the bit errors, and a bit that falls after the end of the run counts "
        "as an error. An unmatched edge is an OUT edge on no transmitted edge of its direction, or a "
        "transmitted edge without exactly one OUT edge.",
        "",
        f"![Eye of {worst_run.corner}, {pattern_name(worst_run)}]({image})",
        "",
        f"The picture shows the run with the smallest eye opening ({worst_run.corner}, "
        f"{pattern_name(worst_run)}). The left half folds the pin differential of a stretch of "
        "the run over two UI, and the right half is the histogram of the OUT edge times modulo one UI.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure long PRBS eyes of the lvds_rx model.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="print the figures of one run")
    one.add_argument("run", type=Path)
    many = commands.add_parser("report", help="write the eye table and the worst run's picture")
    many.add_argument("runs", type=Path, nargs="+")
    many.add_argument("--markdown", type=Path, required=True)
    many.add_argument("--image", type=Path, required=True)
    many.add_argument("--command", default="make eyes")
    args = parser.parse_args(argv)

    try:
        if args.command == "measure":
            figures = measure(read_run(args.run))
            for name in FIGURES:
                value = figures[name]
                print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
            return 0

        results = []
        for path in args.runs:
            log(f"measuring {path}")
            run = read_run(path)
            figures = measure(run)
            log(f"{run.corner} {pattern_name(run)}: eye {figures['eye_opening_ps']:.1f} ps, "
                f"{figures['bit_errors']} bit errors")
            results.append((run, figures))
        worst_run, worst_figures = worst(results)
        image = Path(args.image).resolve()
        try:
            relative = image.relative_to(Path(args.markdown).resolve().parent)
        except ValueError:
            relative = image
        text = markdown(results, args.command, relative.as_posix(), worst_run)
        plot(worst_run, worst_figures, args.image)
        args.markdown.parent.mkdir(parents=True, exist_ok=True)
        args.markdown.write_text(text)
        log(f"wrote {args.markdown} and {args.image}")
        return 0
    except EyeError as error:
        log(f"FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
