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
    def __init__(self, path, entries, lists):
        self.path = Path(path)
        self.entries = entries
        self.lists = lists

    @property
    def points(self):
        return self.lists.get("point", [])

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


def read_par(path, repeated=("point",)):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing in {path.parent}")
    entries = {}
    lists = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key in repeated:
            lists.setdefault(key, []).append((number, fields[1:]))
        elif key in entries:
            raise MeasureError(f"{path.name}: key {key!r} repeated on line {number}")
        else:
            entries[key] = fields[1:]
    if not entries and not lists:
        raise MeasureError(f"{path.name}: file is empty")
    return Par(path, entries, lists)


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


# Startup bench

WAKE_LIMIT = 1.2e-9
WAKE_EDGES = 20
STARTUP_CASES = ("ramp", "reenable", "enable", "idle")
STARTUP_TRIGGERS = ("ramp", "en", "data")
STARTUP_WINDOWS = ("off", "on")
STARTUP_COLUMNS = ("time", "vid", "out", "vdd", "idd", "ibias", "en", "vbn")
FILE_NAME = re.compile(r"[\w.+-]+")


class StartupCase:
    def __init__(self, name, file, trigger, nominal, end):
        self.name = name
        self.file = file
        self.trigger = trigger
        self.nominal = nominal
        self.end = end


def data_file(par, token, line):
    if not FILE_NAME.fullmatch(token):
        raise MeasureError(f"{par.path.name}: line {line}: {token!r} is not a file name")
    return token


def read_cases(par):
    cases = {}
    for line, fields in par.lists.get("case", []):
        where = f"{par.path.name}: line {line}"
        if len(fields) != 5:
            raise MeasureError(f"{where}: case has {len(fields)} values, expected 5")
        name, file, trigger = fields[0].lower(), data_file(par, fields[1], line), fields[2].lower()
        if name not in STARTUP_CASES:
            raise MeasureError(f"{where}: unknown case {name!r}")
        if name in cases:
            raise MeasureError(f"{where}: case {name!r} repeated")
        if trigger not in STARTUP_TRIGGERS:
            raise MeasureError(f"{where}: unknown trigger {trigger!r}")
        nominal, end = (parse_number(field, where) for field in fields[3:])
        if end <= nominal:
            raise MeasureError(f"{where}: case {name} ends before its trigger")
        cases[name] = StartupCase(name, file, trigger, nominal, end)
    missing = [name for name in STARTUP_CASES if name not in cases]
    if missing:
        raise MeasureError(f"{par.path.name}: case {' '.join(missing)} missing")
    return [cases[name] for name in STARTUP_CASES]


def read_windows(par):
    windows = {}
    for line, fields in par.lists.get("window", []):
        where = f"{par.path.name}: line {line}"
        if len(fields) != 4:
            raise MeasureError(f"{where}: window has {len(fields)} values, expected 4")
        name, file = fields[0].lower(), data_file(par, fields[1], line)
        if name not in STARTUP_WINDOWS:
            raise MeasureError(f"{where}: unknown window {name!r}")
        if name in windows:
            raise MeasureError(f"{where}: window {name!r} repeated")
        start, stop = (parse_number(field, where) for field in fields[2:])
        if stop <= start:
            raise MeasureError(f"{where}: window {name} ends before it starts")
        windows[name] = (file, start, stop)
    missing = [name for name in STARTUP_WINDOWS if name not in windows]
    if missing:
        raise MeasureError(f"{par.path.name}: window {' '.join(missing)} missing")
    return windows


def find_trigger(case, table, ui):
    time = table.time()
    if case.trigger == "ramp":
        return case.nominal
    if case.trigger == "en":
        times, directions = crossings(time, table.column("en") - table.column("vdd") / 2, 0.0)
        what = "EN rising through half of VDD"
    else:
        times, directions = crossings(time, table.column("vid"), 0.0)
        what = "vid crossing zero"
    near = (times >= case.nominal - ui / 2) & (times <= case.nominal + ui / 2)
    if case.trigger == "en":
        near &= directions > 0
    if not np.any(near):
        raise MeasureError(f"{case.name}: no {what} within half a UI of {ns(case.nominal)}")
    return float(times[near][0])


def pair_edges(input_times, input_directions, output_times, output_directions, limit):
    windows = [np.flatnonzero((output_times > start) & (output_times <= start + limit))
               for start in input_times]
    claims = np.zeros(output_times.size, dtype=int)
    for inside in windows:
        claims[inside] += 1
    matched = np.full(input_times.size, np.nan)
    used = np.zeros(output_times.size, dtype=bool)
    for position, inside in enumerate(windows):
        if (inside.size == 1 and claims[inside[0]] == 1
                and output_directions[inside[0]] == input_directions[position]):
            matched[position] = output_times[inside[0]]
            used[inside[0]] = True
    return matched, used


def settled_run(matched, output_times, used, end):
    # Walk back from the last edge while the edges are good
    good = np.isfinite(matched)
    first = good.size
    while first > 0 and good[first - 1]:
        first -= 1

    # Start after the last output edge that answers no input edge
    stray = output_times[~used & (output_times <= end)]
    if stray.size:
        while first < good.size and matched[first] <= stray[-1]:
            first += 1
    return first, good.size - first


class CaseEdges:
    def __init__(self, trigger, input_times, input_directions, output_times, output_directions):
        self.trigger = trigger
        self.input_times = input_times
        self.input_directions = input_directions
        self.output_times = output_times
        self.output_directions = output_directions


def case_edges(case, table, ui):
    time = table.time()
    trigger = find_trigger(case, table, ui)
    require_cover(time, trigger, case.end + WAKE_LIMIT, case.name)
    input_times, input_directions = crossings(time, table.column("vid"), 0.0)
    keep = (input_times > trigger - WAKE_LIMIT) & (input_times <= case.end)
    if np.sum(keep) < WAKE_EDGES:
        raise MeasureError(
            f"{case.name}: {np.sum(keep)} input edges between {ns(trigger)} and "
            f"{ns(case.end)}, fewer than {WAKE_EDGES}")
    output_times, output_directions = crossings(
        time, table.column("out") - table.column("vdd") / 2, 0.0)
    after = (output_times > trigger) & (output_times <= case.end + WAKE_LIMIT)
    return CaseEdges(trigger, input_times[keep], input_directions[keep],
                output_times[after], output_directions[after])


def wake_time(case, edges):
    matched, used = pair_edges(edges.input_times, edges.input_directions,
                               edges.output_times, edges.output_directions, WAKE_LIMIT)
    first, count = settled_run(matched, edges.output_times, used, case.end)
    good = int(np.sum(np.isfinite(matched)))
    log(f"startup: {case.name}: trigger {ns(edges.trigger)}, {edges.input_times.size} input "
        f"and {edges.output_times.size} output edges, {good} good")
    if count < WAKE_EDGES:
        raise CircuitMiss(f"{count} good edges up to {ns(case.end)}, {WAKE_EDGES} needed")
    log(f"startup: {case.name}: {count} good edges from {ns(matched[first])}")
    return matched[first] - edges.trigger


def first_edge_delay(edges, ui):
    start = edges.input_times[0]
    direction = edges.input_directions[0]
    inside = np.flatnonzero((edges.output_times > start) & (edges.output_times <= start + ui / 2))
    name = direction_name(direction)
    if inside.size != 1 or edges.output_directions[inside[0]] != direction:
        raise CircuitMiss(
            f"first {name} data edge at {ns(start)} has no single {name} output "
            f"edge within half a UI")
    return edges.output_times[inside[0]] - start


def bit_centres(table, edges):
    time = table.time()
    centres = (edges.input_times[1:] + edges.input_times[:-1]) / 2
    centres = centres[centres > edges.trigger]
    return np.abs(np.interp(centres, time, table.column("vid")))


def measure_startup(folder):
    folder = Path(folder)
    report = Report("startup")
    log(f"startup: measuring {folder}")
    try:
        par = read_par(folder / "startup.par", repeated=("case", "window"))
        ui = par.positive("ui")
        vid_target = par.positive("vid_target")
        cases = read_cases(par)
        windows = read_windows(par)
        tables = {}
        for file in sorted({case.file for case in cases} | {file for file, _, _ in windows.values()}):
            tables[file] = read_data(folder / file)
            for name in STARTUP_COLUMNS:
                tables[file].column(name)
            log(f"startup: read {tables[file].rows} rows of {file}")
        edges = {case.name: case_edges(case, tables[case.file], ui) for case in cases}
    except MeasureError as error:
        report.fail(str(error))
        return report

    # Check the pin amplitude
    levels = np.concatenate([bit_centres(tables[case.file], edges[case.name]) for case in cases])
    vid_pin = float(np.mean(levels))
    report.add("vid_pin_mv", 1000 * vid_pin)
    if vid_error(vid_pin, vid_target):
        report.fail(
            f"vid_pin {1000 * vid_pin:.3f} mV is more than 2% off the "
            f"{1000 * vid_target:.3f} mV target")
        return report

    # Measure the wake of each case and the largest
    wakes = []
    for case in cases:
        try:
            wake = wake_time(case, edges[case.name])
            report.add(f"wake_{case.name}_ns", 1e9 * wake)
            wakes.append(wake)
        except MeasureError as error:
            report.error(f"{case.name}: ", error)
    if len(wakes) == len(cases):
        report.add("wake_ns", 1e9 * max(wakes))
    else:
        log(f"startup: wake_ns withheld, {len(cases) - len(wakes)} cases did not settle")

    # Time the first edge after the idle input
    try:
        report.add("first_edge_ps", 1e12 * first_edge_delay(edges["idle"], ui))
    except MeasureError as error:
        report.error("first_edge_ps: ", error)

    # Read the pin and the supply with EN low and high
    try:
        for name, (file, start, stop) in windows.items():
            table = tables[file]
            time = table.time()
            enabled = table.column("en") > table.column("vdd") / 2
            inside = (time >= start) & (time <= stop)
            if np.any(enabled[inside] != (name == "on")):
                level = "high" if name == "on" else "low"
                raise MeasureError(
                    f"window {name}: EN is not {level} throughout {ns(start)} to {ns(stop)}")
        file, start, stop = windows["off"]
        table = tables[file]
        time = table.time()
        vdd = table.column("vdd")
        ibias = table.column("ibias")
        report.add("ibias_off_v", window_mean(time, ibias, start, stop))
        report.add("ibias_off_margin_mv", 1000 * window_mean(time, vdd - ibias, start, stop))
        report.add("idd_off_ua", 1e6 * window_mean(time, table.column("idd"), start, stop))
        report.add("vbn_off_mv", 1000 * window_mean(time, table.column("vbn"), start, stop))
        file, start, stop = windows["on"]
        table = tables[file]
        report.add("ibias_on_v", window_mean(table.time(), table.column("ibias"), start, stop))
    except MeasureError as error:
        report.fail(f"windows: {error}")
    return report


BENCHES = {"link": measure_link, "cmsweep": measure_cmsweep, "startup": measure_startup}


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
