"""Startup bench tests"""

import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools"
BENCH = ROOT / "benches" / "startup.sp"
STUB = ROOT / "tests" / "cases" / "startup_stub.sp"
sys.path.insert(0, str(TOOLS))
import rxmeasure  # noqa: E402
from test_rxmeasure import run_cli as rxmeasure_cli

NS = 1e-9
PS = 1e-12
UI = 10 * NS
EDGE = 150 * PS
VDD = 1.8
VID = 0.2
DELAY = 500 * PS

# Timeline of the deck: trigger and end of each case
RAMP_END = 1000 * NS
DISABLE = 2200 * NS
REENABLE = 2400 * NS
IDLE = 3600 * NS
DATA = 4100 * NS
FIRST_STOP = 5310 * NS
LATE_ENABLE = 2000 * NS
LATE_STOP = 3210 * NS
CASE = 1200 * NS
WAKE_FIGURES = ["wake_ramp_ns", "wake_reenable_ns", "wake_enable_ns", "wake_idle_ns", "wake_ns"]
FIGURES = ["vid_pin_mv"] + WAKE_FIGURES + ["first_edge_ps", "ibias_off_v", "ibias_off_margin_mv",
                                           "idd_off_ua", "vbn_off_mv", "ibias_on_v"]

# Readings of the synthetic supply, reference and filtered node
IBIAS_OFF = 0.75
IBIAS_ON = 1.55
IDD_OFF = 0.4e-6
IDD_ON = 1.1e-3
VBN_OFF = 0.012


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def step(self, start, level, ramp):
        if level != self.level:
            self.points += [(start, self.level), (start + ramp, level)]

    def sample(self, time):
        times, levels = zip(*self.points)
        return np.interp(time, times, levels)


def input_steps(stop, idle):
    # Toggle edges at 5 ns and every 10 ns after, as the deck's PULSE source
    steps = []
    position = 0
    while UI / 2 + position * UI < stop:
        time = UI / 2 + position * UI
        if not idle or not idle[0] <= time < idle[1]:
            steps.append((time, VID if position % 2 == 0 else -VID))
        position += 1
    if idle:
        steps += [(idle[0], VID / 2), (idle[1], -VID)]
    return sorted(steps)


@dataclass
class Run:
    """One run of the deck: OUT follows VID, late by delay, inside the ready spans."""
    file: str
    stop: float
    enable: list
    ready: list
    idle: tuple = None
    delay: float = DELAY
    inverted: tuple = ()
    stuck: bool = False
    glitches: tuple = ()
    cut: float = None

    def write(self, folder):
        # Build the input at the pins and find its zero crossings
        vid = Wave(-VID)
        for start, level in input_steps(self.stop, self.idle):
            vid.step(start, level, EDGE)
        crossings = []
        for (start, before), (_, after) in zip(vid.points[1::2], vid.points[2::2]):
            if (before > 0) != (after > 0):
                crossings.append((start + EDGE * -before / (after - before), after > 0))

        # Centre each output transition on a change of the delayed input
        def follows(time):
            return any(first <= time < last for first, last in self.ready)

        def high(time):
            level = False
            for crossing, rising in crossings:
                if crossing + self.delay <= time:
                    level = rising
            if any(first <= time < last for first, last in self.inverted):
                level = not level
            return follows(time) and level and not self.stuck

        events = sorted({crossing + self.delay for crossing, _ in crossings}
                        | {time for span in self.ready + list(self.inverted) for time in span})
        transitions = []
        level = False
        for time in events:
            if time < self.stop and high(time) != level:
                level = not level
                transitions.append((time, level))
        for centre in self.glitches:
            transitions += [(centre - 100 * PS, not high(centre)), (centre + 100 * PS, high(centre))]
        out = Wave(0.0)
        for centre, rising in sorted(transitions):
            out.step(centre - 40 * PS, VDD if rising else 0.0, 80 * PS)

        # Add the supply and EN, and sample every corner of every wave
        vdd = Wave(0.0)
        vdd.points += [(RAMP_END, VDD), (self.stop, VDD)]
        en = Wave(0.0)
        en.points = list(self.enable)
        corners = [time for wave in (vid, out, vdd, en) for time, _ in wave.points]
        time = np.unique(np.concatenate([np.arange(0.0, self.stop, 1 * NS), corners, [self.stop]]))
        time = time[time <= (self.cut or self.stop)]
        enabled = en.sample(time) > vdd.sample(time) / 2
        columns = {
            "time": time,
            "vid": vid.sample(time),
            "out": out.sample(time),
            "vdd": vdd.sample(time),
            "idd": np.where(enabled, IDD_ON, IDD_OFF),
            "ibias": np.where(enabled, IBIAS_ON, IBIAS_OFF),
            "en": en.sample(time),
            "vbn": np.where(enabled, 0.7, VBN_OFF),
        }
        write_dat(folder / self.file, columns)


def write_dat(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names).rstrip() + "\n")
        np.savetxt(handle, data, fmt="% .9e", delimiter=" ")


# EN crosses half of VDD halfway through its 1 ns edge
REENABLE_TRIGGER = REENABLE + 0.5 * NS
LATE_TRIGGER = LATE_ENABLE + 0.5 * NS


@dataclass
class Startup:
    """Both runs of the deck, OUT following from a set time after each trigger."""
    ramp: float = 300 * NS
    reenable: float = 150 * NS
    enable: float = 450 * NS
    delay: float = DELAY
    late_delay: float = None
    inverted: tuple = ()
    late_inverted: tuple = ()
    stuck: bool = False
    glitches: tuple = ()
    vid_target: float = VID
    cut: float = None

    def par(self):
        lines = [
            f"ui {UI:.6E}",
            f"vid_target {self.vid_target:.6E}",
            f"case ramp startup_ramp.dat ramp {RAMP_END:.6E} {RAMP_END + CASE:.6E}",
            f"case reenable startup_ramp.dat en {REENABLE:.6E} {REENABLE + CASE:.6E}",
            f"case enable startup_late.dat en {LATE_ENABLE:.6E} {LATE_ENABLE + CASE:.6E}",
            f"case idle startup_ramp.dat data {DATA:.6E} {DATA + CASE:.6E}",
            f"window off startup_late.dat {LATE_ENABLE - 22 * UI:.6E} {LATE_ENABLE - 2 * UI:.6E}",
            f"window on startup_late.dat {LATE_ENABLE + CASE - 20 * UI:.6E} {LATE_ENABLE + CASE:.6E}",
        ]
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        first = Run(
            "startup_ramp.dat", FIRST_STOP,
            enable=[(0.0, 0.0), (RAMP_END, VDD), (DISABLE, VDD), (DISABLE + 1 * NS, 0.0),
                    (REENABLE, 0.0), (REENABLE + 1 * NS, VDD), (FIRST_STOP, VDD)],
            ready=[(RAMP_END + self.ramp, DISABLE + 0.5 * NS),
                   (REENABLE_TRIGGER + self.reenable, FIRST_STOP)],
            idle=(IDLE, DATA), delay=self.delay, inverted=self.inverted,
            stuck=self.stuck, glitches=self.glitches, cut=self.cut)
        late = Run(
            "startup_late.dat", LATE_STOP,
            enable=[(0.0, 0.0), (LATE_ENABLE, 0.0), (LATE_ENABLE + 1 * NS, VDD), (LATE_STOP, VDD)],
            ready=[(LATE_TRIGGER + self.enable, LATE_STOP)],
            delay=self.late_delay or self.delay, inverted=self.late_inverted,
            stuck=self.stuck, cut=self.cut)
        first.write(folder)
        late.write(folder)
        (folder / "startup.par").write_text(self.par())
        return folder


def first_edge_after(time):
    """The first input edge of the deck's toggle after a time."""
    edge = UI / 2 + np.ceil((time - UI / 2) / UI - 1e-6) * UI
    return edge + EDGE / 2


def expected_wake(trigger, ready, delay=DELAY):
    return first_edge_after(trigger + ready) + delay - trigger


def run_cli(folder):
    return rxmeasure_cli("startup", folder)


def show(report):
    print(f"startup: {dict(report.figures)}")
    for message in report.failures + report.misses:
        print(f"startup: {message}")


def measure(case, folder):
    report = rxmeasure.measure_startup(case.write(folder))
    show(report)
    return report


def assert_ns(report, name, expected):
    assert report.figure(name) == pytest.approx(expected / NS, abs=0.005), name


# Known wake times

def test_wake_of_each_case(tmp_path):
    report = measure(Startup(), tmp_path)
    assert report.ok
    assert [name for name, _ in report.figures] == FIGURES
    assert report.figure("vid_pin_mv") == pytest.approx(200.0, abs=0.01)
    assert_ns(report, "wake_ramp_ns", expected_wake(RAMP_END, 300 * NS))
    assert_ns(report, "wake_reenable_ns", expected_wake(REENABLE_TRIGGER, 150 * NS))
    assert_ns(report, "wake_enable_ns", expected_wake(LATE_TRIGGER, 450 * NS))
    assert_ns(report, "wake_ns", expected_wake(LATE_TRIGGER, 450 * NS))
    assert_ns(report, "wake_idle_ns", DELAY)
    assert report.figure("first_edge_ps") == pytest.approx(500.0, abs=0.5)


def test_wake_counts_from_output_edge(tmp_path):
    # Ready 300 ns after the ramp: the next input edge is at 1305.075 ns, its output 0.5 ns later
    report = measure(Startup(ramp=300 * NS), tmp_path)
    assert report.ok
    assert report.figure("wake_ramp_ns") == pytest.approx(305.575, abs=0.005)


def test_wake_follows_delay(tmp_path):
    # A slower receiver wakes later by exactly its extra delay
    report = measure(Startup(delay=1.1 * NS), tmp_path)
    assert report.ok
    assert_ns(report, "wake_ramp_ns", expected_wake(RAMP_END, 300 * NS, 1.1 * NS))
    assert report.figure("first_edge_ps") == pytest.approx(1100.0, abs=0.5)


def test_output_before_trigger_ignored(tmp_path):
    # Ready before the end of the ramp: the first good edge comes right after it
    report = measure(Startup(ramp=-200 * NS), tmp_path)
    assert report.ok
    assert report.figure("wake_ramp_ns") == pytest.approx(5.575, abs=0.005)


@pytest.mark.parametrize("order", ["ramp_last", "enable_last"])
def test_largest_wake_in_both_orders(tmp_path, order):
    ramp, enable = (600 * NS, 250 * NS) if order == "ramp_last" else (250 * NS, 600 * NS)
    report = measure(Startup(ramp=ramp, enable=enable), tmp_path)
    assert report.ok
    worst = max(expected_wake(RAMP_END, ramp), expected_wake(LATE_TRIGGER, enable))
    assert worst / NS > 600
    assert_ns(report, "wake_ns", worst)
    assert report.figure("wake_ramp_ns") != report.figure("wake_enable_ns")


def test_twenty_good_edges_pass(tmp_path):
    # Ready so that exactly 20 edges remain before the end of the case
    report = measure(Startup(enable=CASE - 20 * UI), tmp_path)
    assert report.ok
    assert_ns(report, "wake_enable_ns", expected_wake(LATE_TRIGGER, CASE - 20 * UI))


# Failing receivers

def test_too_few_good_edges_fail(tmp_path):
    report = measure(Startup(enable=CASE - 19 * UI), tmp_path)
    assert not report.ok
    names = [name for name, _ in report.figures]
    assert "wake_enable_ns" not in names
    assert "wake_ns" not in names
    assert "wake_ramp_ns" in names
    assert any(miss.startswith("enable:") and "19 good edges" in miss for miss in report.misses)


def test_stuck_output_fails(tmp_path):
    result, figures = run_cli(Startup(stuck=True).write(tmp_path))
    assert not set(WAKE_FIGURES) & set(figures)
    assert "first_edge_ps" not in figures
    assert figures["ibias_off_v"] == pytest.approx(IBIAS_OFF)
    assert "MISS" in result.stderr


def test_inverted_output_fails(tmp_path):
    # Every output edge goes the wrong way
    everything = ((0.0, FIRST_STOP),)
    report = measure(Startup(inverted=everything, late_inverted=everything), tmp_path)
    assert not report.ok
    assert not set(WAKE_FIGURES) & {name for name, _ in report.figures}


def test_wrong_direction_edge_near_end_fails(tmp_path):
    # One bit inverted 15 edges before the end of the enable case
    bit = LATE_ENABLE + CASE - 15 * UI
    report = measure(Startup(late_inverted=((bit - UI / 2, bit + UI / 2),)), tmp_path)
    assert not report.ok
    names = [name for name, _ in report.figures]
    assert "wake_enable_ns" not in names
    assert "wake_ns" not in names


def test_wrong_direction_edge_moves_wake(tmp_path):
    # One bit inverted early: the wake counts from the edge after it
    bit = LATE_ENABLE + 700 * NS
    report = measure(Startup(late_inverted=((bit - UI / 2, bit + UI / 2),)), tmp_path)
    assert report.ok
    assert_ns(report, "wake_enable_ns", first_edge_after(bit + UI / 2) + DELAY - LATE_TRIGGER)


def test_late_edge_fails(tmp_path):
    # Edges 1.3 ns late never count as good
    report = measure(Startup(late_delay=1.3 * NS), tmp_path)
    assert not report.ok
    assert "wake_enable_ns" not in dict(report.figures)
    assert "wake_ramp_ns" in dict(report.figures)


def test_glitch_near_end_fails(tmp_path):
    # A runt pulse between two edges, 10 edges before the end of the ramp case
    report = measure(Startup(glitches=(RAMP_END + CASE - 10 * UI,)), tmp_path)
    assert not report.ok
    assert "wake_ramp_ns" not in dict(report.figures)
    assert "wake_reenable_ns" in dict(report.figures)


def test_late_first_edge_is_printed(tmp_path):
    # A first edge 2 ns late is no good edge, but its delay is still measured
    report = measure(Startup(delay=2 * NS), tmp_path)
    assert not report.ok
    assert report.figure("first_edge_ps") == pytest.approx(2000.0, abs=0.5)
    assert not set(WAKE_FIGURES) & {name for name, _ in report.figures}


def test_first_edge_missing_fails(tmp_path):
    # The first data edge comes half a UI late, so it has no output edge in time
    report = measure(Startup(delay=UI / 2 + 0.5 * NS), tmp_path)
    assert not report.ok
    assert "first_edge_ps" not in dict(report.figures)
    assert any(miss.startswith("first_edge_ps:") for miss in report.misses)


def test_readings_with_en_low(tmp_path):
    report = measure(Startup(), tmp_path)
    assert report.figure("ibias_off_v") == pytest.approx(IBIAS_OFF, rel=1e-9)
    assert report.figure("ibias_off_margin_mv") == pytest.approx(1000 * (VDD - IBIAS_OFF), rel=1e-9)
    assert report.figure("idd_off_ua") == pytest.approx(1e6 * IDD_OFF, rel=1e-9)
    assert report.figure("vbn_off_mv") == pytest.approx(1000 * VBN_OFF, rel=1e-9)
    assert report.figure("ibias_on_v") == pytest.approx(IBIAS_ON, rel=1e-9)


def test_vid_pin_off_target_fails(tmp_path):
    result, figures = run_cli(Startup(vid_target=0.21).write(tmp_path))
    assert result.returncode != 0
    assert list(figures) == ["vid_pin_mv"]


# Missing and garbled data

def edit_par(folder, change):
    path = folder / "startup.par"
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize("fault", [
    "no_par", "empty_par", "no_ramp_file", "missing_case", "repeated_case", "unknown_case",
    "missing_window", "bad_number", "short_case", "path_in_name", "unknown_trigger"])
def test_bad_par_fails(tmp_path, fault):
    folder = Startup().write(tmp_path)
    line = "case idle startup_ramp.dat data 4.100000E-06 5.300000E-06"
    changes = {
        "empty_par": lambda text: "",
        "missing_case": lambda text: text.replace(line + "\n", ""),
        "repeated_case": lambda text: text + line + "\n",
        "unknown_case": lambda text: text.replace("case idle", "case sleep"),
        "missing_window": lambda text: "\n".join(
            row for row in text.splitlines() if not row.startswith("window off")) + "\n",
        "bad_number": lambda text: text.replace("5.300000E-06", "5.3x-06"),
        "short_case": lambda text: text.replace(line, line.rsplit(" ", 1)[0]),
        "path_in_name": lambda text: text.replace("startup_late.dat en", "../startup_late.dat en"),
        "unknown_trigger": lambda text: text.replace("dat en ", "dat clock "),
    }
    if fault == "no_par":
        (folder / "startup.par").unlink()
    elif fault == "no_ramp_file":
        (folder / "startup_ramp.dat").unlink()
    else:
        edit_par(folder, changes[fault])
    result, figures = run_cli(folder)
    assert result.returncode != 0
    assert not figures
    assert "FAIL" in result.stderr


def test_window_off_with_en_high_fails(tmp_path):
    folder = Startup().write(tmp_path)
    lines = (folder / "startup.par").read_text().splitlines()
    lines = [f"window off startup_late.dat {LATE_ENABLE + 100 * NS:.6E} {LATE_ENABLE + 300 * NS:.6E}"
             if line.startswith("window off") else line for line in lines]
    (folder / "startup.par").write_text("\n".join(lines) + "\n")
    result, figures = run_cli(folder)
    assert result.returncode != 0
    assert "ibias_off_v" not in figures
    assert "EN is not low" in result.stderr


@pytest.mark.parametrize("fault", ["nan", "text", "short_row", "missing_column", "cut", "no_enable"])
def test_bad_data_fails(tmp_path, fault):
    folder = Startup(cut=3000 * NS if fault == "cut" else None).write(tmp_path)
    path = folder / "startup_late.dat"
    lines = path.read_text().splitlines()
    if fault == "nan":
        fields = lines[800].split()
        fields[2] = "nan"
        lines[800] = " ".join(fields)
    elif fault == "text":
        lines[900] = lines[900].replace(lines[900].split()[1], "abc", 1)
    elif fault == "short_row":
        lines[1000] = " ".join(lines[1000].split()[:-1])
    elif fault == "missing_column":
        columns = [row.split() for row in lines]
        position = columns[0].index("ibias")
        lines = [" ".join(row[:position] + row[position + 1:]) for row in columns]
    elif fault == "no_enable":
        columns = [row.split() for row in lines]
        position = columns[0].index("en")
        lines = [" ".join(columns[0])] + [
            " ".join(row[:position] + ["0"] + row[position + 1:]) for row in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_cli(folder)
    assert result.returncode != 0
    assert "wake_ns" not in figures
    assert "FAIL" in result.stderr


# The deck on a stand-in receiver

def run_deck(tmp_path, stuck=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = BENCH.read_text()
    include = ".include $ROOT/spice/lvds_rx.spice"
    assert include in deck, "the startup deck no longer includes the macro as expected"
    stub = STUB.read_text()
    if stuck:
        changed = stub.replace("? v(VDD) / 2 * (1 + tanh(", "? 0 * (1 + tanh(")
        assert changed != stub
        stub = changed
    (tmp_path / "stub.sp").write_text(stub)
    (tmp_path / "startup.sp").write_text(deck.replace(include, f".include {tmp_path / 'stub.sp'}"))
    print(f"startup deck: stand-in receiver, stuck {stuck}")
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return run_cli(tmp_path)


def test_deck_on_stand_in(tmp_path):
    # The stand-in follows 250 ns after EN and adds 0.36 ns of RC delay, so each
    # wake is 250 ns plus the wait for the next input edge plus that delay.
    result, figures = run_deck(tmp_path)
    assert result.returncode == 0
    assert list(figures) == FIGURES
    rc_delay = 1e3 * 0.522e-12 * np.log(2)
    assert figures["wake_enable_ns"] == pytest.approx((254.575 + rc_delay / NS), abs=0.05)
    assert figures["wake_reenable_ns"] == pytest.approx((254.575 + rc_delay / NS), abs=0.05)
    assert figures["wake_ramp_ns"] == pytest.approx(5.075 + rc_delay / NS, abs=0.05)
    assert figures["wake_ns"] == figures["wake_enable_ns"]
    assert figures["first_edge_ps"] == pytest.approx(rc_delay / PS, abs=15)
    assert figures["vid_pin_mv"] == pytest.approx(200, abs=0.5)
    assert figures["ibias_off_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["ibias_on_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["ibias_off_margin_mv"] == pytest.approx(1100, abs=1)
    assert figures["idd_off_ua"] == pytest.approx(1.0, abs=0.01)
    assert figures["vbn_off_mv"] == pytest.approx(0, abs=0.01)


def test_deck_stuck_stand_in_gives_no_wake(tmp_path):
    result, figures = run_deck(tmp_path, stuck=True)
    assert not set(WAKE_FIGURES) & set(figures)
    assert "first_edge_ps" not in figures
    assert "MISS" in result.stderr
