#!/usr/bin/env python3
"""Model table and model check"""

import math
from pathlib import Path

import numpy as np

import rxmeasure
from rxmeasure import MeasureError, crossings, match_edges, ns, read_data, read_par

LOOKAHEAD = 200e-12

# bit runs before each edge of a step: a simple step has a rising edge after
# the settling time and a falling edge two bits later; a memory step has edges
# after runs of 1, 1, 2, 2 and 4 bits, the first two after a long run
SIMPLE_GAPS = (None, 2)
MEMORY_GAPS = (None, 1, 1, 2, 2, 4)


# Fit runs

class FitPoint:
    def __init__(self, vcm, rise_delay, fall_delay, rise_overdrive, fall_overdrive):
        self.vcm = vcm
        self.rise_delay = rise_delay
        self.fall_delay = fall_delay
        self.rise_overdrive = rise_overdrive
        self.fall_overdrive = fall_overdrive


class StepEdges:
    """The edges of one common-mode step, in order: pin crossings, directions, delays, overdrives."""

    def __init__(self, vcm, directions, delays, overdrives, times=None):
        self.vcm = vcm
        self.directions = directions
        self.delays = delays
        self.overdrives = overdrives
        self.times = times


def output_level(time, vdd):
    return rxmeasure.window_mean(time, vdd, time[0], time[-1]) / 2


def overdrive_after(time, vid, times, lookahead=None):
    lookahead = LOOKAHEAD if lookahead is None else lookahead
    if np.any(times + lookahead > time[-1]):
        raise MeasureError(f"overdrive: data end before {ns(float(np.max(times)) + lookahead)}")
    return np.abs(np.interp(times + lookahead, time, vid))


def step_edges(folder, name, count, offsets_mv=None):
    """Delay and overdrive of every edge of each common-mode step of one fit run.

    Each edge is timed from the crossing of vid through the input offset of
    its common mode, where the model places it, and its overdrive is taken
    from that offset. A step must hold count edges, alternating from rising.
    """
    folder = Path(folder)
    table = read_data(folder / f"{name}.dat")
    par = read_par(folder / f"{name}.par", repeated=("vcm",))
    t0 = par.number("t0")
    segment = par.positive("segment")
    settle = par.positive("settle")
    run = par.positive("run")
    levels = [rxmeasure.parse_number(fields[0], f"{par.path.name}: vcm")
              for _, fields in par.lists.get("vcm", [])]
    if len(levels) < 2:
        raise MeasureError(f"{par.path.name}: {len(levels)} common modes, need at least two")
    if offsets_mv is None:
        offsets_mv = np.zeros(len(levels))
    if len(offsets_mv) != len(levels):
        raise MeasureError(f"{name}: {len(offsets_mv)} offsets for {len(levels)} common modes")

    time = table.time()
    vid = table.column("vid")
    out = table.column("out")
    vdd = table.column("vdd")
    rxmeasure.require_cover(time, t0, t0 + len(levels) * segment, name)
    output_times, output_directions = crossings(time, out, output_level(time, vdd))

    # Pair the pin crossings of each step with one output edge each
    steps = []
    for index, vcm in enumerate(levels):
        start = t0 + index * segment
        stop = start + segment
        shifted = vid - offsets_mv[index] * 1e-3
        input_times, directions = crossings(time, shifted, 0.0)
        inside = (input_times >= start + settle) & (input_times < stop)
        input_times = input_times[inside]
        directions = directions[inside]
        if directions.size != count or np.any(directions[::2] < 0) or np.any(directions[1::2] > 0):
            raise MeasureError(
                f"{name}: vcm {vcm:g} V has pin edges {directions.tolist()}, "
                f"expected {count} alternating from rising")
        window = (output_times >= start) & (output_times < stop)
        stray = np.flatnonzero(window & (output_times <= input_times[0]))
        if stray.size:
            raise MeasureError(f"{name}: output edge at {ns(output_times[stray[0]])} before the "
                               f"first pin edge of vcm {vcm:g} V")
        matched = match_edges(input_times, directions, output_times[window],
                              output_directions[window], run, time[-1])
        steps.append(StepEdges(vcm, directions, matched - input_times,
                               overdrive_after(time, shifted, input_times), input_times))
    return steps


def simple_points(steps):
    """One point per step of a simple run: the rising and the falling edge."""
    for step in steps:
        if step.delays.size != len(SIMPLE_GAPS):
            raise MeasureError(f"vcm {step.vcm:g} V: {step.delays.size} edges in a simple step")
    return [FitPoint(step.vcm, float(step.delays[0]), float(step.delays[1]),
                     float(step.overdrives[0]), float(step.overdrives[1])) for step in steps]


class Memory:
    """Delay change after runs of one and two bits, against a settled edge, per common mode."""

    def __init__(self, ui, rise1, rise2, fall1, fall2):
        self.ui = ui
        self.rise1 = np.asarray(rise1)
        self.rise2 = np.asarray(rise2)
        self.fall1 = np.asarray(fall1)
        self.fall2 = np.asarray(fall2)

    @property
    def tau(self):
        """Decay time from the ratio of the two-bit to the one-bit change.

        Only changes of more than 5 ps and of one sign give a ratio. With none,
        the memory is too small to matter and the decay is one bit.
        """
        ratios = []
        for one, two in ((self.rise1, self.rise2), (self.fall1, self.fall2)):
            usable = (np.abs(one) > 5e-12) & (one * two > 0)
            ratios += (two[usable] / one[usable]).tolist()
        if not ratios:
            return self.ui
        ratio = float(np.clip(np.median(ratios), 0.05, 0.9))
        return -self.ui / math.log(ratio)

    def factor(self, bits):
        """Share of the one-bit change left after a run of so many bits."""
        return math.exp(-(bits - 1) * self.ui / self.tau)


def memory_points(steps, ui):
    """Settled points and the memory of a memory run."""
    for step in steps:
        if step.delays.size != len(MEMORY_GAPS):
            raise MeasureError(f"vcm {step.vcm:g} V: {step.delays.size} edges in a memory step")
    points = []
    rise1, rise2, fall1, fall2 = [], [], [], []
    for step in steps:
        d = step.delays
        # edges: rise settled, fall after 1, rise after 1, fall after 2, rise after 2, fall after 4
        points.append(FitPoint(step.vcm, float(d[0]), float(d[5]),
                               float(step.overdrives[0]), float(step.overdrives[5])))
        rise1.append(d[2] - d[0])
        rise2.append(d[4] - d[0])
        fall1.append(d[1] - d[5])
        fall2.append(d[3] - d[5])
    return points, Memory(ui, rise1, rise2, fall1, fall2)


def settle_falls(points, memory):
    """Simple points with the falling edge, two bits after the rise, moved to a settled edge."""
    share = memory.factor(2)
    return [FitPoint(point.vcm, point.rise_delay, point.fall_delay - memory.fall1[index] * share,
                     point.rise_overdrive, point.fall_overdrive)
            for index, point in enumerate(points)]


# Supply through the rail filter

def first_order(time, value, tau):
    """Unity-gain first-order low-pass of a sampled input held between samples, settled at the start."""
    if tau <= 0:
        raise MeasureError(f"rail: time constant {tau:g} s is not positive")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("rail: the supply samples are not in time order")
    decay = np.exp(-np.diff(time) / tau)
    filtered = np.empty(time.size)
    filtered[0] = value[0]
    for k in range(1, time.size):
        filtered[k] = value[k - 1] + (filtered[k - 1] - value[k - 1]) * decay[k - 1]
    return filtered


def supply_at_edges(folder, name, steps, tau, vdd):
    """Supply and filtered supply at each edge of a simple run, in mV from vdd.

    Returns two lists of (rise, fall) pairs, one pair per common-mode step.
    """
    table = read_data(Path(folder) / f"{name}.dat")
    time = table.time()
    supply = table.column("vdd")
    filtered = first_order(time, supply, tau)
    direct, rail = [], []
    for step in steps:
        if step.times is None or step.times.size != len(SIMPLE_GAPS):
            raise MeasureError(f"{name}: vcm {step.vcm:g} V has no pin crossing times of a simple step")
        direct.append(tuple((np.interp(step.times, time, supply) - vdd) * 1e3))
        rail.append(tuple((np.interp(step.times, time, filtered) - vdd) * 1e3))
    return direct, rail


def rail_sensitivity(held, stepped, step_mv, direct_mv, rail_mv):
    """The part of the supply sensitivity that acts through the rail filter, in ps/mV.

    held is a simple run with the supply step held from DC, stepped one whose
    supply is at the same step at its edges but whose rail has not followed;
    direct_mv and rail_mv are the stepped run's supply and filtered supply at
    each edge. The direct part cancels between the two runs.
    """
    if not len(held) == len(stepped) == len(direct_mv) == len(rail_mv):
        raise MeasureError("rail sensitivity: the runs have different common modes")
    rise, fall = [], []
    for a, b, direct, rail in zip(held, stepped, direct_mv, rail_mv):
        if a.vcm != b.vcm:
            raise MeasureError(f"rail sensitivity: vcm {a.vcm:g} V against {b.vcm:g} V")
        for index, delays in enumerate(((a.rise_delay, b.rise_delay), (a.fall_delay, b.fall_delay))):
            if abs(direct[index] - step_mv) > 1.0:
                raise MeasureError(f"rail sensitivity: vcm {a.vcm:g} V, the supply at an edge is "
                                   f"{direct[index]:.3g} mV from vdd, expected {step_mv:g}")
            span = step_mv - rail[index]
            if abs(span) < 0.25 * abs(step_mv):
                raise MeasureError(f"rail sensitivity: vcm {a.vcm:g} V, the rail had followed the "
                                   f"step to {rail[index]:.3g} mV at an edge")
            (rise, fall)[index].append((delays[0] - delays[1]) * 1e12 / span)
    return rise, fall


# Offset runs

def read_offsets(output, levels, name):
    """Offset in mV at each common mode, from a run's lines 'offset VCM VOS_MV'."""
    found = {}
    for number, line in enumerate(output.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "offset":
            continue
        if len(fields) != 3:
            raise MeasureError(f"{name}: line {number} is garbled")
        vcm = rxmeasure.parse_number(fields[1], f"{name}: line {number}")
        found[round(vcm, 4)] = rxmeasure.parse_number(fields[2], f"{name}: line {number}")
    missing = [vcm for vcm in levels if round(vcm, 4) not in found]
    if missing:
        raise MeasureError(f"{name}: no offset at vcm {missing[0]:g} V")
    return np.array([found[round(vcm, 4)] for vcm in levels])


# Table

def row(key, values, index=None):
    head = key if index is None else f"{key} {index}"
    return head + " " + " ".join(f"{value:.6g}" for value in values)


def sensitivity(nominal, shifted, step_mv):
    """Delay change per mV of supply, from runs at vdd and vdd + step."""
    if len(nominal) != len(shifted):
        raise MeasureError("sensitivity: the two supply runs have different common modes")
    if step_mv == 0:
        raise MeasureError("sensitivity: the supply step is zero")
    rise = [(b.rise_delay - a.rise_delay) * 1e12 / step_mv for a, b in zip(nominal, shifted)]
    fall = [(b.fall_delay - a.fall_delay) * 1e12 / step_mv for a, b in zip(nominal, shifted)]
    return rise, fall


def table_text(corner, vdd, wake_ns, levels, sens_rise, sens_fall, offset, sigma, memory,
               rail_tau_ns, rail_rise, rail_fall):
    """The model's parameter file; levels is a list of FitPoint lists, one per drive."""
    vcm = [point.vcm for point in levels[0]]
    for points in levels:
        if [point.vcm for point in points] != vcm:
            raise MeasureError("table: the fit runs have different common modes")
    lines = [
        f"# lvds_rx model parameters at {corner}, written by benches/model.py",
        f"corner {corner}",
        f"vdd_v {vdd:.6g}",
        f"wake_ns {wake_ns:.6g}",
        f"lookahead_ps {LOOKAHEAD * 1e12:.6g}",
        row("vcm_v", vcm),
    ]
    for index, points in enumerate(levels):
        lines += [
            row("od_rise_mv", [point.rise_overdrive * 1e3 for point in points], index),
            row("rise_ps", [point.rise_delay * 1e12 for point in points], index),
            row("od_fall_mv", [point.fall_overdrive * 1e3 for point in points], index),
            row("fall_ps", [point.fall_delay * 1e12 for point in points], index),
        ]
    lines += [
        row("sens_rise_ps_per_mv", sens_rise),
        row("sens_fall_ps_per_mv", sens_fall),
        f"rail_tau_ns {rail_tau_ns:.6g}",
        row("rail_rise_ps_per_mv", rail_rise),
        row("rail_fall_ps_per_mv", rail_fall),
        row("offset_mv", offset),
        row("offset_sigma_mv", sigma),
        f"mem_ui_ps {memory.ui * 1e12:.6g}",
        f"mem_tau_ps {memory.tau * 1e12:.6g}",
        row("mem_rise_ps", memory.rise1 * 1e12),
        row("mem_fall_ps", memory.fall1 * 1e12),
    ]
    return "\n".join(lines) + "\n"


def worst_delay(points):
    """The largest table delay of one drive level, in ps."""
    return max(max(point.rise_delay, point.fall_delay) for point in points) * 1e12


# Model against transistors

def read_model_edges(path):
    """OUT edges of the model, as times and directions, from lines 't_s level'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing in {path.parent}")
    times = []
    levels = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise MeasureError(f"{path.name}: line {number} is garbled")
        times.append(rxmeasure.parse_number(fields[0], f"{path.name}: line {number}"))
        levels.append(int(fields[1]))
    times = np.array(times)
    levels = np.array(levels)
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path.name}: edge times run backwards")
    if np.any(levels[1:] == levels[:-1]):
        raise MeasureError(f"{path.name}: two edges in a row to the same level")
    keep = times >= 0
    return times[keep], np.where(levels[keep] == 1, 1, -1)


def mean_delays(input_times, input_directions, output_times):
    delays = output_times - input_times
    return (float(np.mean(delays[input_directions > 0])),
            float(np.mean(delays[input_directions < 0])))


def compare(folder, name, start, stop, ui):
    """Mean rise and fall delays of the transistors and of the model over one window."""
    folder = Path(folder)
    table = read_data(folder / f"{name}.dat")
    time = table.time()
    vid = table.column("rxp") - table.column("rxn")
    out = table.column("out")
    vdd = table.column("vdd")
    rxmeasure.require_cover(time, start, stop + ui, name)

    # Take the pin edges of the window
    input_times, input_directions = crossings(time, vid, 0.0)
    inside = (input_times >= start) & (input_times < stop)
    input_times = input_times[inside]
    input_directions = input_directions[inside]
    if not np.any(input_directions > 0) or not np.any(input_directions < 0):
        raise MeasureError(f"{name}: the window holds no edge of one direction")

    # Pair them with each receiver
    level = rxmeasure.window_mean(time, vdd, start, stop) / 2
    output_times, output_directions = crossings(time, out, level)
    transistor = match_edges(input_times, input_directions, output_times, output_directions,
                             ui, time[-1])
    model_times, model_directions = read_model_edges(folder / f"{name}.edges")
    model = match_edges(input_times, input_directions, model_times, model_directions,
                        ui, time[-1])
    return (mean_delays(input_times, input_directions, transistor),
            mean_delays(input_times, input_directions, model))


def delay_error(pairs):
    """Largest difference of the mean delays over (transistor, model) pairs, in ps."""
    if not pairs:
        raise MeasureError("delay error of no runs")
    worst = 0.0
    for transistor, model in pairs:
        for a, b in zip(transistor, model):
            if not (math.isfinite(a) and math.isfinite(b)):
                raise MeasureError("delay error over a NaN delay")
            worst = max(worst, abs(a - b) * 1e12)
    return worst
