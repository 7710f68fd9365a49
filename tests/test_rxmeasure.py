"""Receiver measurement tests"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(ROOT / "benches"))
import rxmeasure  # noqa: E402
from make_patterns import prbs7  # noqa: E402

UI = 1.6667e-9
CHANNEL_DELAY = 1e-9
VDD = 1.8
VID = 0.1
STEP = 20e-12
PS = 1e-12
CM_BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
LINK_FIGURES = ["vid_pin_mv", "bit_errors", "power_mw", "tpd_ps", "pwd_ps",
                "tpd_rise_ps", "tpd_fall_ps", "jitter_pp_ps"]
EDGE_FIGURES = LINK_FIGURES[3:]


class Wave:
    def __init__(self, level):
        self.level = level
        self.points = []

    def step(self, center, level, ramp):
        if level == self.level:
            return
        self.points += [(center - ramp / 2, self.level), (center + ramp / 2, level)]
        self.level = level

    def breakpoints(self):
        return [t for t, _ in self.points]

    def sample(self, time):
        if not self.points:
            return np.full(time.size, float(self.level))
        times, levels = zip(*self.points)
        return np.interp(time, times, levels)


def time_grid(end, waves):
    uniform = np.arange(0.0, end, STEP)
    corners = np.array(sorted(t for wave in waves for t in wave.breakpoints() if 0 <= t <= end))
    if corners.size:
        # Drop uniform points that crowd a corner
        position = np.clip(np.searchsorted(corners, uniform), 1, corners.size - 1)
        near = np.minimum(abs(uniform - corners[position - 1]), abs(uniform - corners[position]))
        uniform = uniform[near > 1 * PS]
    return np.unique(np.concatenate((uniform, corners)))


def write_dat(path, columns, rows=None):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    if rows is not None:
        data = data[:rows]
    header = " ".join(f"{name:<16}" for name in names)
    with open(path, "w") as handle:
        handle.write(header.rstrip() + "\n")
        np.savetxt(handle, data, fmt="% .9e", delimiter=" ")


def format_par(entries):
    lines = []
    for key, value in entries:
        if isinstance(value, (list, tuple)):
            lines.append(f"{key} " + " ".join(str(item) for item in value))
        elif isinstance(value, int):
            lines.append(f"{key} {value}")
        else:
            lines.append(f"{key} {value:.10E}")
    return "\n".join(lines) + "\n"


def transitions(stream, first, start, offset=lambda index, rising: 0.0):
    edges = []
    for position in range(1, len(stream)):
        if stream[position] != stream[position - 1]:
            index = first + position
            rising = bool(stream[position])
            edges.append((start + index * UI + offset(index, rising), rising))
    return edges


def lead_in(count, first_bit):
    # Toggle so that the last bit differs from the pattern's first
    return [(first_bit + count - position) % 2 for position in range(count)]


def lead_out(count, last_bit):
    # Toggle from the complement of the pattern's last bit
    return [(last_bit + 1 + position) % 2 for position in range(count)]


def follow(edges, rise, fall, high, late=None):
    wave = Wave(0.0)
    for number, (time, rising) in enumerate(edges):
        delay = rise if rising else fall
        if late and number in late:
            delay = late[number]
        wave.step(time + delay, high if rising else 0.0, 80 * PS)
    return wave


@dataclass
class LinkCase:
    rise: float = 460 * PS
    fall: float = 400 * PS
    bits: list = field(default_factory=lambda: prbs7(127))
    t_start: float = 20e-9
    vdd: float = VDD
    idd: float = 2e-3
    idd_ramp: bool = False
    rise_offsets: tuple = (0.0,)
    edge_offsets: dict = field(default_factory=dict)
    flipped: tuple = ()
    missing_clocks: tuple = ()
    double_clocks: tuple = ()
    cut: float = None
    vid_pin: float = VID
    vid_target: float = VID
    stuck: bool = False
    glitch: bool = False
    edge_glitch: bool = False
    drop: tuple = ()
    nan_column: str = None
    q_delay: float = 150 * PS

    @property
    def nbits(self):
        return len(self.bits)

    @property
    def start(self):
        return self.t_start + CHANNEL_DELAY

    @property
    def stop(self):
        return self.start + self.nbits * UI

    @property
    def t_clock0(self):
        return self.start + 0.5 * UI + (self.rise + self.fall) / 2

    def par(self):
        return format_par([
            ("ui", UI), ("t_start", self.t_start), ("channel_delay", CHANNEL_DELAY),
            ("nbits", self.nbits), ("t_clock0", self.t_clock0), ("vdd_ff", VDD),
            ("vid_target", self.vid_target), ("vid_pin", self.vid_pin), ("bits", self.bits)])

    def input_edges(self):
        stream = lead_in(8, self.bits[0]) + self.bits + lead_out(4, self.bits[-1])
        rising_count = {}

        def offset(index, rising):
            extra = self.edge_offsets.get(index, 0.0)
            if not rising:
                return extra
            number = rising_count.setdefault("n", 0)
            rising_count["n"] += 1
            return extra + self.rise_offsets[number % len(self.rise_offsets)]

        return transitions(stream, -8, self.start, offset)

    def write(self, folder):
        edges = self.input_edges()
        vid = Wave(VID if edges[0][1] is False else -VID)
        for time, rising in edges:
            vid.step(time, VID if rising else -VID, 100 * PS)
        out = Wave(0.0) if self.stuck else follow(edges, self.rise, self.fall, self.vdd)
        if self.glitch:
            # Pulse out low inside the longest run of ones
            run = max(range(self.nbits - 7), key=lambda k: sum(self.bits[k:k + 7]))
            center = self.start + (run + 3.5) * UI + self.rise
            out.points += [(center - 40 * PS, self.vdd), (center, 0.0),
                           (center + 200 * PS, 0.0), (center + 240 * PS, self.vdd)]
            out.points.sort()
        if self.edge_glitch:
            # Bounce out low just after the first rising output edge
            center = next(time for time, rising in edges if rising and time > self.start)
            center += self.rise + 200 * PS
            out.points += [(center - 40 * PS, self.vdd), (center, 0.0),
                           (center + 100 * PS, 0.0), (center + 140 * PS, self.vdd)]
            out.points.sort()

        # Clock and flip-flop output
        clk = Wave(0.0)
        q = Wave(0.0)
        for k in range(-6, self.nbits + 3):
            edge = self.t_clock0 + k * UI
            if k in self.missing_clocks:
                continue
            clk.step(edge, VDD, 30 * PS)
            if k in self.double_clocks:
                clk.step(edge + 0.2 * UI, 0.0, 30 * PS)
                clk.step(edge + 0.3 * UI, VDD, 30 * PS)
            clk.step(edge + UI / 2, 0.0, 30 * PS)
            if 0 <= k < self.nbits:
                q.step(edge + self.q_delay, VDD * (self.bits[k] ^ (k in self.flipped)), 40 * PS)

        # Supply
        idd = Wave(self.idd)
        if self.idd_ramp:
            idd.points = [(self.start - PS, 50e-3), (self.start, 1e-3),
                          (self.stop, 3e-3), (self.stop + PS, 50e-3)]
        end = self.stop + 4 * UI + 2e-9
        time = time_grid(end, [vid, out, clk, q, idd])
        if self.cut is not None:
            time = time[time <= self.cut]
        columns = {"time": time, "vid": vid.sample(time), "out": out.sample(time),
                   "vdd": np.full(time.size, self.vdd), "idd": idd.sample(time),
                   "q": q.sample(time), "clk": clk.sample(time)}
        if self.nan_column:
            columns[self.nan_column][time.size // 2] = np.nan
        for name in self.drop:
            del columns[name]
        folder.mkdir(parents=True, exist_ok=True)
        write_dat(folder / "link.dat", columns)
        (folder / "link.par").write_text(self.par())
        return folder


@dataclass
class CmPoint:
    vcm: float
    rise: float = 420 * PS
    fall: float = 400 * PS
    vid_pin: float = VID
    vid_target: float = VID
    t_start: float = 8e-9
    late: dict = None
    stuck: bool = False
    glitch: bool = False
    nan: bool = False
    empty: bool = False
    missing: bool = False
    cut: float = None

    def write(self, path):
        start = self.t_start + CHANNEL_DELAY
        stream = lead_in(4, CM_BITS[0]) + CM_BITS + lead_out(2, CM_BITS[-1])
        edges = transitions(stream, -4, start)
        vid = Wave(VID if edges[0][1] is False else -VID)
        for time, rising in edges:
            vid.step(time, VID if rising else -VID, 100 * PS)
        out = Wave(0.0) if self.stuck else follow(edges, self.rise, self.fall, VDD, self.late)
        if self.glitch:
            # Pulse out low in the middle of bits 8 to 10
            center = start + 9.5 * UI + self.rise
            out.points += [(center - 40 * PS, VDD), (center, 0.0),
                           (center + 200 * PS, 0.0), (center + 240 * PS, VDD)]
            out.points.sort()
        end = start + (len(CM_BITS) + 2) * UI + 2e-9
        time = time_grid(end, [vid, out])
        if self.cut is not None:
            time = time[time <= start + self.cut]
        columns = {"time": time, "vid": vid.sample(time), "out": out.sample(time),
                   "vdd": np.full(time.size, VDD)}
        if self.nan:
            columns["vid"][time.size // 2] = np.nan
        if self.missing:
            return
        write_dat(path, columns, rows=0 if self.empty else None)


def late_rising_edge(boundary, delay):
    # Number the pattern edges as follow() sees them
    stream = lead_in(4, CM_BITS[0]) + CM_BITS + lead_out(2, CM_BITS[-1])
    edges = transitions(stream, -4, 0.0)
    number = [round(t / UI) for t, _ in edges].index(boundary)
    assert edges[number][1], "late edge must be a rising one"
    return {number: delay}


def write_cmsweep(folder, points):
    folder.mkdir(parents=True, exist_ok=True)
    lines = format_par([("ui", UI), ("channel_delay", CHANNEL_DELAY),
                        ("nbits", len(CM_BITS)), ("bits", CM_BITS), ("npoints", len(points))])
    for index, point in enumerate(points):
        lines += (f"point {index} {point.vcm:.4E} {point.t_start:.4E} "
                  f"{point.vid_pin:.5E} {point.vid_target:.5E}\n")
        point.write(folder / f"cmsweep_{index}.dat")
    (folder / "cmsweep.par").write_text(lines)
    return folder


def run_cli(bench, folder=None, env=None):
    command = [sys.executable, str(TOOLS / "rxmeasure.py"), bench]
    if folder is not None:
        command.append(str(folder))
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not a figure: {line!r}"
        assert match[1] not in figures, f"figure {match[1]} printed twice"
        figures[match[1]] = float(match[2])
    print(f"{bench}: rc {result.returncode}, figures {figures}")
    if result.stderr:
        print(result.stderr.rstrip())
    return result, figures


def show(report):
    print(f"{report.bench}: {dict(report.figures)}")
    for failure in report.failures:
        print(f"{report.bench}: failure: {failure}")


def assert_ps(report, name, expected):
    assert report.figure(name) == pytest.approx(expected, abs=0.01), name


# Waveform primitives

def test_crossings_times_and_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([-1.0, 1.0, 1.0, -3.0, 0.0, 1.0])
    times, directions = rxmeasure.crossings(time, values, 0.0)
    print(f"crossings: {times} {directions}")
    assert times == pytest.approx([0.5, 2.25, 4.0])
    assert list(directions) == [1, -1, 1]


@pytest.mark.parametrize("position", [0, 1, 2])
def test_spread_fails_on_nan_anywhere(position):
    values = [400e-12, 470e-12, 430e-12]
    values[position] = float("nan")
    print(f"spread: NaN at position {position}")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.spread(values)


# Link bench

def test_link_rise_slower_than_fall(tmp_path):
    report = rxmeasure.measure_link(LinkCase(rise=460 * PS, fall=400 * PS).write(tmp_path))
    show(report)
    assert report.ok
    assert [name for name, _ in report.figures] == LINK_FIGURES
    assert report.figure("vid_pin_mv") == pytest.approx(100.0)
    assert report.figure("bit_errors") == 0
    assert report.figure("power_mw") == pytest.approx(3.6, rel=1e-6)
    assert_ps(report, "tpd_ps", 460)
    assert_ps(report, "pwd_ps", 60)
    assert_ps(report, "tpd_rise_ps", 460)
    assert_ps(report, "tpd_fall_ps", 400)
    assert_ps(report, "jitter_pp_ps", 60)


def test_link_fall_slower_than_rise(tmp_path):
    report = rxmeasure.measure_link(LinkCase(rise=400 * PS, fall=460 * PS).write(tmp_path))
    show(report)
    assert report.ok
    assert_ps(report, "tpd_ps", 460)
    assert_ps(report, "pwd_ps", 60)
    assert_ps(report, "tpd_rise_ps", 400)
    assert_ps(report, "tpd_fall_ps", 460)
    assert_ps(report, "jitter_pp_ps", 60)


def test_link_jitter_adds_input_spread(tmp_path):
    # Every other rising input edge is 20 ps late, which adds to the 60 ps offset
    case = LinkCase(rise=460 * PS, fall=400 * PS, rise_offsets=(0.0, 20 * PS))
    report = rxmeasure.measure_link(case.write(tmp_path))
    show(report)
    assert report.ok
    assert_ps(report, "tpd_rise_ps", 460)
    assert_ps(report, "tpd_fall_ps", 400)
    assert_ps(report, "jitter_pp_ps", 80)


def test_link_jitter_counts_early_first_edge(tmp_path):
    # Bit 0 opens with a falling edge 30 ps early, still inside the half-UI window
    case = LinkCase(edge_offsets={0: -30 * PS})
    assert case.bits[0] == 0
    report = rxmeasure.measure_link(case.write(tmp_path))
    show(report)
    assert report.ok
    assert_ps(report, "tpd_fall_ps", 400)
    assert_ps(report, "jitter_pp_ps", 90)


def test_link_power_constant(tmp_path):
    report = rxmeasure.measure_link(LinkCase(vdd=1.2, idd=5e-3).write(tmp_path))
    show(report)
    assert report.ok
    assert report.figure("power_mw") == pytest.approx(6.0, rel=1e-6)


def test_link_power_uses_measured_window(tmp_path):
    # Current ramps 1 to 3 mA inside the window and sits at 50 mA outside
    report = rxmeasure.measure_link(LinkCase(vdd=1.75, idd_ramp=True).write(tmp_path))
    show(report)
    assert report.ok
    assert report.figure("power_mw") == pytest.approx(3.5, rel=1e-6)


def test_link_flipped_bits_counted(tmp_path):
    report = rxmeasure.measure_link(LinkCase(flipped=(5, 40, 99, 126)).write(tmp_path))
    show(report)
    assert report.ok
    assert report.figure("bit_errors") == 4


@pytest.mark.parametrize("q_delay", [150 * PS, 0.9 * UI], ids=["early", "late"])
def test_link_q_sampled_late_in_bit(tmp_path, q_delay):
    # Q settling at 0.9 UI is captured only by a sample near the end of the bit
    report = rxmeasure.measure_link(LinkCase(q_delay=q_delay).write(tmp_path))
    show(report)
    assert report.ok
    assert report.figure("bit_errors") == 0


def test_link_missing_clock_edge_is_error(tmp_path):
    report = rxmeasure.measure_link(LinkCase(missing_clocks=(17,)).write(tmp_path))
    show(report)
    assert report.figure("bit_errors") == 1
    assert_ps(report, "tpd_ps", 460)


def test_link_double_clock_edge_is_error(tmp_path):
    report = rxmeasure.measure_link(LinkCase(double_clocks=(30, 31)).write(tmp_path))
    show(report)
    assert report.figure("bit_errors") == 2


def test_link_data_ending_early(tmp_path):
    case = LinkCase()
    case.cut = case.t_clock0 + (case.nbits - 2.5) * UI
    report = rxmeasure.measure_link(case.write(tmp_path))
    show(report)
    assert not report.ok
    assert report.figure("bit_errors") == 3
    names = [name for name, _ in report.figures]
    assert "power_mw" not in names
    assert not set(EDGE_FIGURES) & set(names)


def test_link_vid_pin_off_target(tmp_path):
    report = rxmeasure.measure_link(LinkCase(vid_pin=1.03 * VID).write(tmp_path))
    show(report)
    assert not report.ok
    assert report.figures == [("vid_pin_mv", pytest.approx(103.0))]


def test_link_vid_pin_within_target(tmp_path):
    report = rxmeasure.measure_link(LinkCase(vid_pin=1.01 * VID).write(tmp_path))
    show(report)
    assert report.ok
    assert report.figure("vid_pin_mv") == pytest.approx(101.0)


@pytest.mark.parametrize("fault", ["stuck", "glitch", "edge_glitch"])
def test_link_bad_output_fails_edges(tmp_path, fault):
    report = rxmeasure.measure_link(LinkCase(**{fault: True}).write(tmp_path))
    show(report)
    assert not report.ok
    names = [name for name, _ in report.figures]
    assert not set(EDGE_FIGURES) & set(names)
    assert any(miss.startswith("edges:") for miss in report.misses)


def test_link_nan_in_output(tmp_path):
    report = rxmeasure.measure_link(LinkCase(nan_column="out").write(tmp_path))
    show(report)
    assert not report.ok
    assert "tpd_ps" not in dict(report.figures)
    assert any("NaN" in failure for failure in report.failures)


# Common-mode sweep bench

SWEEP = [CmPoint(0.25, rise=400 * PS, fall=420 * PS),
         CmPoint(0.9, rise=450 * PS, fall=430 * PS),
         CmPoint(1.5, rise=380 * PS, fall=500 * PS)]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_cmsweep_spread_independent_of_order(tmp_path, order):
    report = rxmeasure.measure_cmsweep(write_cmsweep(tmp_path, SWEEP[::order]))
    show(report)
    assert report.ok
    for point in SWEEP:
        label = f"cm{round(point.vcm * 1000)}"
        assert report.figure(f"errors_{label}") == 0
        assert_ps(report, f"tpd_rise_{label}_ps", point.rise / PS)
        assert_ps(report, f"tpd_fall_{label}_ps", point.fall / PS)
        assert report.figure(f"vid_pin_{label}_mv") == pytest.approx(100.0)
    assert_ps(report, "tpd_spread_ps", 80)


def test_cmsweep_slow_point_sampled_after_its_delay(tmp_path):
    # Delays beyond half a UI read the previous bit unless the sample moves with them
    points = [CmPoint(0.25), CmPoint(0.9, rise=0.6 * UI, fall=0.65 * UI)]
    report = rxmeasure.measure_cmsweep(write_cmsweep(tmp_path, points))
    show(report)
    assert report.ok
    assert report.figure("errors_cm900") == 0
    assert_ps(report, "tpd_fall_cm900_ps", 0.65 * UI / PS)


def test_cmsweep_sample_after_data_is_error(tmp_path):
    # The last bit centre plus 0.6 UI lies past data that stop at 16.05 UI
    points = [CmPoint(0.9, rise=0.6 * UI, fall=0.6 * UI, cut=16.05 * UI)]
    report = rxmeasure.measure_cmsweep(write_cmsweep(tmp_path, points))
    show(report)
    assert not report.ok
    assert report.figure("errors_cm900") == 1


def test_cmsweep_line_order(tmp_path):
    result, _ = run_cli("cmsweep", write_cmsweep(tmp_path, SWEEP[:1]))
    assert result.returncode == 0
    names = [line.split()[0] for line in result.stdout.splitlines()]
    assert names == ["errors_cm250", "tpd_rise_cm250_ps", "tpd_fall_cm250_ps",
                     "vid_pin_cm250_mv", "tpd_spread_ps"]


@pytest.mark.parametrize("position", [0, 2], ids=["first", "last"])
def test_cmsweep_nan_point_fails(tmp_path, position):
    points = [CmPoint(0.25), CmPoint(0.9, rise=450 * PS), CmPoint(1.5)]
    points[position].nan = True
    result, figures = run_cli("cmsweep", write_cmsweep(tmp_path, points))
    assert result.returncode != 0
    assert "tpd_spread_ps" not in figures
    bad = f"cm{round(points[position].vcm * 1000)}"
    assert f"tpd_rise_{bad}_ps" not in figures
    assert "tpd_rise_cm900_ps" in figures
    assert "NaN" in result.stderr


@pytest.mark.parametrize("fault", ["empty", "missing", "stuck", "glitch"])
def test_cmsweep_unmeasurable_point_fails(tmp_path, fault):
    points = [CmPoint(0.25), CmPoint(0.9, **{fault: True}), CmPoint(1.5)]
    result, figures = run_cli("cmsweep", write_cmsweep(tmp_path, points))

    # A receiver that does not follow is a result, so the run stands; bad data void it
    assert result.returncode == (0 if fault in ("stuck", "glitch") else 1)
    assert "errors_cm900" not in figures
    assert "tpd_rise_cm900_ps" not in figures
    assert "tpd_spread_ps" not in figures
    assert figures["errors_cm250"] == 0
    assert figures["errors_cm1500"] == 0
    assert "cm900" in result.stderr


def test_cmsweep_bit_error_fails(tmp_path):
    # A rising edge 0.95 UI late still matches, but the bit centre misses it
    late = late_rising_edge(4, 0.95 * UI)
    points = [CmPoint(0.25), CmPoint(0.9, rise=300 * PS, fall=300 * PS, late=late)]
    result, figures = run_cli("cmsweep", write_cmsweep(tmp_path, points))
    assert result.returncode == 0
    assert figures["errors_cm900"] == 1
    assert figures["errors_cm250"] == 0
    assert "tpd_spread_ps" not in figures
    assert "MISS cm900: 1 bit errors" in result.stderr


def test_cmsweep_vid_pin_off_fails(tmp_path):
    points = [CmPoint(0.25), CmPoint(0.9, vid_pin=1.03 * VID)]
    result, figures = run_cli("cmsweep", write_cmsweep(tmp_path, points))
    assert result.returncode != 0
    assert figures["vid_pin_cm900_mv"] == pytest.approx(103.0)
    assert figures["errors_cm900"] == 0


# Command line and garbled input

def test_cli_link_prints_figures_in_order(tmp_path):
    result, figures = run_cli("link", LinkCase().write(tmp_path))
    assert result.returncode == 0
    assert list(figures) == LINK_FIGURES
    assert figures["tpd_ps"] == pytest.approx(460, abs=0.01)


def test_cli_uses_signoff_dir(tmp_path):
    LinkCase().write(tmp_path)
    result, figures = run_cli("link", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert list(figures) == LINK_FIGURES


def test_cli_without_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = run_cli("link", env=env)
    assert result.returncode != 0
    assert not figures
    assert "SIGNOFF_DIR" in result.stderr


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_cli_link_non_numeric_row(tmp_path):
    LinkCase().write(tmp_path)
    replace_line(tmp_path / "link.dat", 500, " 1.000000000e-08  abc  0 0 0 0 0")
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert list(figures) == ["vid_pin_mv"]
    assert "line 501" in result.stderr


def test_cli_link_short_row(tmp_path):
    LinkCase().write(tmp_path)
    path = tmp_path / "link.dat"
    line = path.read_text().splitlines()[700]
    replace_line(path, 700, " ".join(line.split()[:-1]))
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert list(figures) == ["vid_pin_mv"]


def test_cli_link_missing_column(tmp_path):
    LinkCase(drop=("idd",)).write(tmp_path)
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert "power_mw" not in figures
    assert figures["bit_errors"] == 0
    assert "'idd' missing" in result.stderr


@pytest.mark.parametrize("key", ["ui", "t_start", "channel_delay", "nbits", "t_clock0",
                                 "vdd_ff", "vid_target", "vid_pin", "bits"])
def test_cli_link_missing_par_key(tmp_path, key):
    LinkCase().write(tmp_path)
    path = tmp_path / "link.par"
    kept = [line for line in path.read_text().splitlines() if line.split()[0] != key]
    path.write_text("\n".join(kept) + "\n")
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert not figures
    assert key in result.stderr


def test_cli_link_wrong_bit_count(tmp_path):
    case = LinkCase()
    case.write(tmp_path)
    lines = case.par().splitlines()
    lines = [line.rsplit(" ", 1)[0] if line.startswith("bits ") else line for line in lines]
    (tmp_path / "link.par").write_text("\n".join(lines) + "\n")
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("name", ["link.dat", "link.par"])
def test_cli_link_empty_file(tmp_path, name):
    LinkCase().write(tmp_path)
    (tmp_path / name).write_text("")
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert "bit_errors" not in figures
    assert "empty" in result.stderr


def test_cli_link_missing_data_file(tmp_path):
    LinkCase().write(tmp_path)
    (tmp_path / "link.dat").unlink()
    result, figures = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert list(figures) == ["vid_pin_mv"]


def test_cli_cmsweep_non_numeric_row(tmp_path):
    write_cmsweep(tmp_path, SWEEP)
    replace_line(tmp_path / "cmsweep_1.dat", 300, " 5.0e-09 0.1 0.9 x1.8")
    result, figures = run_cli("cmsweep", tmp_path)
    assert result.returncode != 0
    assert "errors_cm900" not in figures
    assert "tpd_spread_ps" not in figures


@pytest.mark.parametrize("key", ["ui", "channel_delay", "nbits", "bits", "npoints"])
def test_cli_cmsweep_missing_par_key(tmp_path, key):
    write_cmsweep(tmp_path, SWEEP)
    path = tmp_path / "cmsweep.par"
    kept = [line for line in path.read_text().splitlines() if line.split()[0] != key]
    path.write_text("\n".join(kept) + "\n")
    result, figures = run_cli("cmsweep", tmp_path)
    assert result.returncode != 0
    assert not figures


def test_cli_cmsweep_point_count_mismatch(tmp_path):
    write_cmsweep(tmp_path, SWEEP)
    path = tmp_path / "cmsweep.par"
    path.write_text(path.read_text().replace("npoints 3", "npoints 4"))
    result, figures = run_cli("cmsweep", tmp_path)
    assert result.returncode != 0
    assert not figures


def test_cli_cmsweep_empty_par(tmp_path):
    write_cmsweep(tmp_path, SWEEP)
    (tmp_path / "cmsweep.par").write_text("")
    result, figures = run_cli("cmsweep", tmp_path)
    assert result.returncode != 0
    assert not figures


# Plot

def test_plot_link_writes_image(tmp_path):
    LinkCase().write(tmp_path)
    image = tmp_path / "link.png"
    command = [sys.executable, str(TOOLS / "plot_link.py"), str(tmp_path), str(image),
               "--title", "link, 100 mV"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    header = image.read_bytes()[:24]
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    print(f"plot: {width} x {height}")
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == (800, 500)


def test_link_stuck_output_run_stands_without_delays(tmp_path):
    result, figures = run_cli("link", LinkCase(stuck=True).write(tmp_path))
    assert result.returncode == 0
    assert "bit_errors" in figures
    assert not set(EDGE_FIGURES) & set(figures)
    assert "MISS edges:" in result.stderr
