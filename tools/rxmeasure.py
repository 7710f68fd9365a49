#!/usr/bin/env python3
"""Receiver bench measurements"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VID_TOLERANCE = 0.02
SAMPLE_POINT = 0.95

TOKEN = r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)"
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


class CircuitMiss(MeasureError):
    """The data are sound but the receiver did not follow its input."""


def log(message):
    print(f"rxmeasure: {message}", file=sys.stderr, flush=True)


def ns(seconds):
    return f"{seconds * 1e9:.4f} ns"


# Numbers and tables

def parse_number(token, where):
    if NOT_FINITE.fullmatch(token):
        raise MeasureError(f"{where}: value {token!r} is NaN or infinite")
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {token!r} overflows")
    return value


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data

    @property
    def rows(self):
        return self.data.shape[0]

    def column(self, name):
        if name not in self.names:
            raise MeasureError(
                f"{self.path.name}: column {name!r} missing "
                f"(columns are {' '.join(self.names)})")
        values = self.data[:, self.names.index(name)]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(
                f"{self.path.name}: column {name!r} has NaN or infinite "
                f"values ({bad.size} rows, first on line {bad[0] + 2})")
        return values

    def time(self):
        time = self.column("time")
        step = np.diff(time)
        if np.any(step < 0):
            line = int(np.flatnonzero(step < 0)[0]) + 3
            raise MeasureError(f"{self.path.name}: time runs backwards on line {line}")
        if time[-1] <= time[0]:
            raise MeasureError(f"{self.path.name}: time does not advance")
        return time


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing in {path.parent}")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path.name}: file is empty")

    # Check the header
    header_line, header = numbered[0]
    names = [name.lower() for name in header.split()]
    if any(re.fullmatch(TOKEN, name, re.IGNORECASE) for name in names):
        raise MeasureError(f"{path.name}: first line holds numbers, not column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path.name}: column names repeated: {' '.join(duplicates)}")

    # Check every row before converting
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, too few samples")
    row_pattern = re.compile(
        r"\s*" + r"\s+".join([TOKEN] * len(names)) + r"\s*", re.IGNORECASE)
    for number, line in rows:
        if row_pattern.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name}: line {number} has {len(fields)} fields, "
                f"header has {len(names)}")
        for field in fields:
            if not re.fullmatch(TOKEN, field, re.IGNORECASE):
                raise MeasureError(f"{path.name}: line {number}: {field!r} is not a number")
        raise MeasureError(f"{path.name}: line {number} is garbled")

    data = np.loadtxt([line for _, line in rows], dtype=float, ndmin=2)
    return Table(path, names, data)


class Par:
    def __init__(self, path, entries, points):
        self.path = Path(path)
        self.entries = entries
        self.points = points

    def values(self, key):
        if key not in self.entries:
            raise MeasureError(f"{self.path.name}: key {key!r} missing")
        return self.entries[key]

    def number(self, key):
        values = self.values(key)
        if len(values) != 1:
            raise MeasureError(f"{self.path.name}: key {key!r} has {len(values)} values, expected one")
        return parse_number(values[0], f"{self.path.name}: {key}")

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            raise MeasureError(f"{self.path.name}: {key} is {value:.6g}, must be positive")
        return value

    def count(self, key):
        value = self.number(key)
        if value != int(value) or value < 1:
            raise MeasureError(f"{self.path.name}: {key} must be a positive integer")
        return int(value)

    def bits(self, nbits):
        tokens = self.values("bits")
        if len(tokens) != nbits:
            raise MeasureError(f"{self.path.name}: bits has {len(tokens)} values, nbits is {nbits}")
        bits = []
        for position, token in enumerate(tokens):
            value = parse_number(token, f"{self.path.name}: bits[{position}]")
            if value not in (0.0, 1.0):
                raise MeasureError(f"{self.path.name}: bits[{position}] is {token!r}, not 0 or 1")
            bits.append(int(value))
        return np.array(bits, dtype=bool)


def read_par(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing in {path.parent}")
    entries = {}
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key == "point":
            points.append((number, fields[1:]))
        elif key in entries:
            raise MeasureError(f"{path.name}: key {key!r} repeated on line {number}")
        else:
            entries[key] = fields[1:]
    if not entries and not points:
        raise MeasureError(f"{path.name}: file is empty")
    return Par(path, entries, points)


# Waveform primitives

def crossings(time, values, level):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before = values[index]
    after = values[index + 1]
    times = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def require_cover(time, start, stop, what):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(
            f"{what}: data span {ns(time[0])} to {ns(time[-1])}, "
            f"window needs {ns(start)} to {ns(stop)}")


def window_mean(time, values, start, stop):
    require_cover(time, start, stop, "window mean")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def direction_name(direction):
    return "rising" if direction > 0 else "falling"


def match_edges(input_times, input_directions, output_times, output_directions, ui, data_end):
    used = np.zeros(output_times.size, dtype=bool)
    matched = np.empty(input_times.size)
    for position, (start, direction) in enumerate(zip(input_times, input_directions)):
        name = direction_name(direction)
        candidates = np.flatnonzero(
            (output_times > start) & (output_times <= start + ui)
            & (output_directions == direction))
        if candidates.size == 0:
            cause = ", data end first" if data_end < start + ui else ""
            raise CircuitMiss(
                f"{name} input edge at {ns(start)} has no {name} output "
                f"crossing within one UI{cause}")
        if candidates.size > 1:
            listed = ", ".join(ns(t) for t in output_times[candidates])
            raise CircuitMiss(
                f"{name} input edge at {ns(start)} has {candidates.size} {name} "
                f"output crossings within one UI ({listed})")
        choice = candidates[0]
        if used[choice]:
            raise CircuitMiss(
                f"{name} output crossing at {ns(output_times[choice])} "
                f"follows two input edges")
        used[choice] = True
        matched[position] = output_times[choice]

    span = (output_times >= input_times[0]) & (output_times <= input_times[-1] + ui)
    stray = np.flatnonzero(span & ~used)
    if stray.size:
        first = stray[0]
        raise CircuitMiss(
            f"{direction_name(output_directions[first])} output crossing at "
            f"{ns(output_times[first])} follows no input edge "
            f"({stray.size} unmatched)")
    return matched


class Edges:
    def __init__(self, input_times, output_times, directions, start, level):
        self.input_times = input_times
        self.output_times = output_times
        self.directions = directions
        self.start = start
        self.level = level

    @property
    def delays(self):
        return self.output_times - self.input_times

    def mean_delay(self, direction):
        delays = self.delays[self.directions == direction]
        return float(np.mean(delays))


def bit_boundaries(times, start, ui):
    return np.floor((times - start) / ui + 0.5).astype(int)


def check_pattern(input_times, input_directions, start, ui, bits):
    boundaries = bit_boundaries(input_times, start, ui)
    if np.any(np.diff(boundaries) <= 0):
        repeated = boundaries[1:][np.diff(boundaries) <= 0][0]
        raise MeasureError(f"vid crosses zero more than once at bit boundary {repeated}")
    expected = np.where(bits[boundaries], 1, -1)
    wrong = np.flatnonzero(expected != input_directions)
    if wrong.size:
        raise MeasureError(
            f"vid edge at {ns(input_times[wrong[0]])} goes the wrong way "
            f"for bit {boundaries[wrong[0]]} of the par file")
    transitions = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    missing = np.setdiff1d(transitions, boundaries)
    if missing.size:
        raise MeasureError(f"vid has no edge at bit boundary {missing[0]} where the bits change")


def pattern_edges(table, start, ui, bits):
    time = table.time()
    vid = table.column("vid")
    out = table.column("out")
    vdd = table.column("vdd")
    nbits = bits.size
    stop = start + nbits * ui
    require_cover(time, start - ui / 2, stop, "edges")
    level = window_mean(time, vdd, start, stop) / 2

    # Find input edges of the period
    input_times, input_directions = crossings(time, vid, 0.0)
    keep = (input_times >= start - ui / 2) & (input_times < start + (nbits - 0.5) * ui)
    input_times = input_times[keep]
    input_directions = input_directions[keep]
    if not np.any(input_directions > 0) or not np.any(input_directions < 0):
        raise MeasureError(
            f"edges: {np.sum(input_directions > 0)} rising and "
            f"{np.sum(input_directions < 0)} falling input edges, need both")
    check_pattern(input_times, input_directions, start, ui, bits)

    # Match output crossings
    output_times, output_directions = crossings(time, out, level)
    matched = match_edges(input_times, input_directions, output_times,
                          output_directions, ui, time[-1])
    return Edges(input_times, matched, input_directions, start, level)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("spread of no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("spread over values that include NaN")
    return float(np.max(values) - np.min(values))


def vid_error(vid_pin, vid_target):
    return abs(vid_pin - vid_target) > VID_TOLERANCE * abs(vid_target)


# Reports

class Report:
    def __init__(self, bench):
        self.bench = bench
        self.figures = []
        self.failures = []
        self.misses = []

    def add(self, name, value):
        if isinstance(value, (int, np.integer)):
            self.figures.append((name, int(value)))
            return
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        self.figures.append((name, value))

    def fail(self, message):
        self.failures.append(message)
        log(f"{self.bench}: FAIL {message}")

    def miss(self, message):
        self.misses.append(message)
        log(f"{self.bench}: MISS {message}")

    def error(self, prefix, error):
        if isinstance(error, CircuitMiss):
            self.miss(f"{prefix}{error}")
        else:
            self.fail(f"{prefix}{error}")

    def figure(self, name):
        for key, value in self.figures:
            if key == name:
                return value
        raise KeyError(name)

    @property
    def ok(self):
        return not self.failures and not self.misses

    def lines(self):
        for name, value in self.figures:
            if isinstance(value, int):
                yield f"{name} = {value}"
            else:
                yield f"{name} = {value:.6g}"


# Link bench

def flop_errors(table, bits, t_clock0, ui, vdd_ff):
    time = table.time()
    clk = table.column("clk")
    q = table.column("q")
    level = vdd_ff / 2
    edge_times, edge_directions = crossings(time, clk, level)
    rising = edge_times[edge_directions > 0]

    errors = 0
    no_edge = []
    beyond = []
    for k, bit in enumerate(bits):
        nominal = t_clock0 + k * ui
        found = rising[(rising >= nominal - ui / 2) & (rising < nominal + ui / 2)]
        if found.size != 1:
            errors += 1
            no_edge.append(k)
            continue
        sample = found[0] + SAMPLE_POINT * ui
        if sample > time[-1]:
            errors += 1
            beyond.append(k)
            continue
        if (np.interp(sample, time, q) > level) != bit:
            errors += 1

    # Report bits that were never compared
    if no_edge:
        log(f"link: no single clock edge for bits {' '.join(map(str, no_edge))}")
    if beyond:
        log(f"link: sample after the last row for bits {' '.join(map(str, beyond))}")
    return errors


def measure_link(folder):
    folder = Path(folder)
    report = Report("link")
    log(f"link: measuring {folder}")
    try:
        par = read_par(folder / "link.par")
        ui = par.positive("ui")
        t_start = par.number("t_start")
        channel_delay = par.number("channel_delay")
        nbits = par.count("nbits")
        t_clock0 = par.number("t_clock0")
        vdd_ff = par.positive("vdd_ff")
        vid_target = par.number("vid_target")
        vid_pin = par.number("vid_pin")
        bits = par.bits(nbits)
    except MeasureError as error:
        report.fail(str(error))
        return report
    start = t_start + channel_delay
    stop = start + nbits * ui

    # Check the operating point
    report.add("vid_pin_mv", 1000 * vid_pin)
    if vid_error(vid_pin, vid_target):
        report.fail(
            f"vid_pin {1000 * vid_pin:.3f} mV is more than 2% off the "
            f"{1000 * vid_target:.3f} mV target")
        return report

    try:
        table = read_data(folder / "link.dat")
    except MeasureError as error:
        report.fail(str(error))
        return report
    log(f"link: read {table.rows} rows of {' '.join(table.names)}")

    # Count flip-flop errors
    try:
        report.add("bit_errors", flop_errors(table, bits, t_clock0, ui, vdd_ff))
    except MeasureError as error:
        report.fail(f"bit_errors: {error}")

    # Average supply power
    try:
        time = table.time()
        power = table.column("vdd") * table.column("idd")
        report.add("power_mw", 1000 * window_mean(time, power, start, stop))
    except MeasureError as error:
        report.fail(f"power_mw: {error}")

    # Measure edges
    try:
        edges = pattern_edges(table, start, ui, bits)
        rise = edges.mean_delay(1)
        fall = edges.mean_delay(-1)
        boundaries = bit_boundaries(edges.input_times, start, ui)
        residuals = edges.output_times - (t_start + boundaries * ui)
        jitter = spread(residuals)
        log(f"link: {edges.directions.size} edges matched, threshold {edges.level:.4f} V")
        report.add("tpd_ps", 1e12 * max(rise, fall))
        report.add("pwd_ps", 1e12 * abs(rise - fall))
        report.add("tpd_rise_ps", 1e12 * rise)
        report.add("tpd_fall_ps", 1e12 * fall)
        report.add("jitter_pp_ps", 1e12 * jitter)
    except MeasureError as error:
        report.error("edges: ", error)
    return report


# Common-mode sweep bench

def sampled_errors(table, edges, ui, bits):
    time = table.time()
    out = table.column("out")
    delay = float(np.mean(edges.delays))
    samples = edges.start + (np.arange(bits.size) + 0.5) * ui + delay
    beyond = samples > time[-1]
    captured = np.interp(samples, time, out) > edges.level
    if np.any(beyond):
        log(f"cmsweep: {np.sum(beyond)} samples after the last row of {table.path.name}")
    return int(np.sum(beyond | (captured != bits)))


def cm_label(vcm):
    return f"cm{math.floor(1000 * vcm + 0.5)}"


def read_points(par):
    npoints = par.count("npoints")
    if len(par.points) != npoints:
        raise MeasureError(f"{par.path.name}: npoints is {npoints}, found {len(par.points)} point lines")
    points = []
    for line, fields in par.points:
        if len(fields) != 5:
            raise MeasureError(f"{par.path.name}: point on line {line} has {len(fields)} values, expected 5")
        index = fields[0]
        if not re.fullmatch(r"[\w.+-]+", index):
            raise MeasureError(f"{par.path.name}: point index {index!r} on line {line} is not a file name part")
        where = f"{par.path.name}: line {line}"
        vcm, t_start, vid_pin, vid_target = (parse_number(field, where) for field in fields[1:])
        points.append((index, vcm, t_start, vid_pin, vid_target))

    # Reject clashing names
    indices = [point[0] for point in points]
    labels = [cm_label(point[1]) for point in points]
    for names, what in ((indices, "index"), (labels, "common mode")):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise MeasureError(f"{par.path.name}: point {what} repeated: {' '.join(repeated)}")
    return points


def measure_cmsweep(folder):
    folder = Path(folder)
    report = Report("cmsweep")
    log(f"cmsweep: measuring {folder}")
    try:
        par = read_par(folder / "cmsweep.par")
        ui = par.positive("ui")
        channel_delay = par.number("channel_delay")
        nbits = par.count("nbits")
        bits = par.bits(nbits)
        points = read_points(par)
    except MeasureError as error:
        report.fail(str(error))
        return report

    rises = []
    falls = []
    for index, vcm, t_start, vid_pin, vid_target in points:
        label = cm_label(vcm)
        name = f"cmsweep_{index}.dat"
        try:
            table = read_data(folder / name)
            edges = pattern_edges(table, t_start + channel_delay, ui, bits)
            errors = sampled_errors(table, edges, ui, bits)
            rise = edges.mean_delay(1)
            fall = edges.mean_delay(-1)
            report.add(f"errors_{label}", errors)
            report.add(f"tpd_rise_{label}_ps", 1e12 * rise)
            report.add(f"tpd_fall_{label}_ps", 1e12 * fall)
            rises.append(rise)
            falls.append(fall)
            log(f"cmsweep: {label} {edges.directions.size} edges, {errors} bit errors")
            if errors:
                report.miss(f"{label}: {errors} bit errors")
        except MeasureError as error:
            report.error(f"{label}: {name}: ", error)

        # Check the operating point
        try:
            report.add(f"vid_pin_{label}_mv", 1000 * vid_pin)
        except MeasureError as error:
            report.fail(f"{label}: {error}")
            continue
        if vid_error(vid_pin, vid_target):
            report.fail(
                f"{label}: vid_pin {1000 * vid_pin:.3f} mV is more than 2% off "
                f"the {1000 * vid_target:.3f} mV target")

    # Spread over every point only, and only with no bit error anywhere
    if len(rises) != len(points):
        report.miss(f"tpd_spread_ps: {len(points) - len(rises)} points could not be measured")
    elif report.misses:
        log("cmsweep: tpd_spread_ps withheld, a point has bit errors")
    else:
        try:
            report.add("tpd_spread_ps", 1e12 * max(spread(rises), spread(falls)))
        except MeasureError as error:
            report.fail(f"tpd_spread_ps: {error}")
    return report


# Loop gain

def read_loop(path):
    table = read_data(path)
    frequency = table.column("frequency")
    sense = table.column("sense_re") + 1j * table.column("sense_im")
    gate = table.column("gate_re") + 1j * table.column("gate_im")
    if np.any(gate == 0):
        line = int(np.flatnonzero(gate == 0)[0]) + 2
        raise MeasureError(f"{table.path.name}: gate drive is zero on line {line}")
    return frequency, -sense / gate


def phase_margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise MeasureError("loop gain: frequency and gain differ in shape")
    if frequency.size < 2:
        raise MeasureError(f"loop gain: {frequency.size} frequencies, too few")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain: NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain: frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError(f"loop gain: zero at {frequency[magnitude == 0][0]:.4g} Hz")

    # Unwrap from the lowest frequency, where negative feedback sits near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain: phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
            f"the loop is not negative feedback there")

    # Find every unity-gain crossing
    above = magnitude > 1
    if not np.any(above):
        raise MeasureError(
            f"loop gain: never reaches 1, largest {magnitude.max():.4g} "
            f"at {frequency[magnitude.argmax()]:.4g} Hz")
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size == 0:
        raise MeasureError(
            f"loop gain: still {magnitude[-1]:.4g} at the last frequency "
            f"{frequency[-1]:.4g} Hz, no unity-gain crossing")

    # Interpolate in log frequency and log gain, keep the least margin
    level = np.log(magnitude)
    fraction = -level[index] / (level[index + 1] - level[index])
    spacing = np.log(frequency[index + 1] / frequency[index])
    unity = frequency[index] * np.exp(fraction * spacing)
    margins = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(unity[worst])


def least_margin(margins):
    if not margins:
        raise MeasureError("least margin of no loops")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise MeasureError(f"margin of loop {name} is {value}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def measure_stability(folder, loops):
    folder = Path(folder)
    report = Report("stability")
    margins = {}
    for loop in loops:
        name = f"stability_{loop}.dat"
        try:
            margin, unity = phase_margin(*read_loop(folder / name))
        except MeasureError as error:
            report.fail(f"{loop}: {error}")
            continue
        log(f"stability: {loop} margin {margin:.2f} deg at {unity / 1e9:.4f} GHz")
        report.add(f"{loop}_margin_deg", margin)
        report.add(f"{loop}_unity_ghz", unity / 1e9)
        margins[loop] = margin

    # Give the least margin only when every loop was measured
    if report.failures:
        log("stability: phase_margin_deg withheld, a loop was not measured")
        return report
    try:
        loop, margin = least_margin(margins)
        report.add("phase_margin_deg", margin)
        log(f"stability: least margin in loop {loop}")
    except MeasureError as error:
        report.fail(str(error))
    return report


BENCHES = {"link": measure_link, "cmsweep": measure_cmsweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a receiver bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", type=Path,
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        log(f"{args.bench}: run folder {folder} does not exist")
        return 1

    report = BENCHES[args.bench](folder)
    for line in report.lines():
        print(line, flush=True)
    # A bad or missing input voids the run; a receiver that does not follow
    # its input is a measured result, so its figures stand and the rest are
    # withheld.
    if report.failures:
        log(f"{args.bench}: {len(report.failures)} failures")
        return 1
    if report.misses:
        log(f"{args.bench}: {len(report.misses)} misses, figures withheld")
        return 0
    log(f"{args.bench}: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
