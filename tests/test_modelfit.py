"""Model table and model check tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import modelfit  # noqa: E402
import rxmeasure  # noqa: E402
from rxmeasure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
EDGE = 100 * PS
STEP = 5 * PS


def ramp_wave(time, edges, low, high, edge=EDGE):
    """Levels switched by linear ramps of one edge time centred on each (time, direction)."""
    wave = np.full(time.size, low if edges[0][1] > 0 else high)
    for centre, direction in edges:
        start = centre - edge / 2
        before, after = (low, high) if direction > 0 else (high, low)
        ramp = before + (after - before) * np.clip((time - start) / edge, 0, 1)
        wave = np.where(time >= start, ramp, wave)
    return wave


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Fit runs: 2 steps of common mode, one rising and one falling edge in each

T0 = 2 * NS
BIT = 1.5 * NS
SETTLE = 2 * NS
VID = 0.2


def fit_run(folder, rise_delay, fall_delay, name="fit", edge=EDGE, gaps=(None, 2)):
    """Two steps of common mode; the delays are numbers, or lists in edge order."""
    segment = SETTLE + 0.5 * NS + sum(gaps[1:]) * BIT + 2 * NS
    time = np.arange(0, T0 + 2 * segment + NS, STEP)
    inputs = []
    for index in range(2):
        start = T0 + index * segment + SETTLE + 0.5 * NS
        for position, bits in enumerate(gaps):
            start += bits * BIT if position else 0
            inputs.append((start, 1 if position % 2 == 0 else -1))
    delays = []
    for position, (_, direction) in enumerate(inputs):
        chosen = rise_delay if direction > 0 else fall_delay
        delays.append(chosen[position % len(gaps)] if isinstance(chosen, list) else chosen)
    outputs = [(t + delay, d) for (t, d), delay in zip(inputs, delays)]
    write_table(folder / f"{name}.dat", {
        "time": time,
        "vid": ramp_wave(time, inputs, -VID, VID, edge),
        "out": ramp_wave(time, outputs, 0.0, VDD),
        "vdd": np.full(time.size, VDD),
    })
    (folder / f"{name}.par").write_text(
        f"t0 {T0}\nsegment {segment}\nsettle {SETTLE}\nrun {BIT}\nvcm 0.25\nvcm 1.45\n")


@pytest.mark.parametrize("rise, fall", [(500 * PS, 650 * PS), (650 * PS, 500 * PS)])
def test_fit_points_known_delays(tmp_path, rise, fall):
    fit_run(tmp_path, rise, fall)
    points = modelfit.simple_points(modelfit.step_edges(tmp_path, "fit", 2))
    assert [point.vcm for point in points] == [0.25, 1.45]
    for point in points:
        assert point.rise_delay == pytest.approx(rise, abs=1 * PS)
        assert point.fall_delay == pytest.approx(fall, abs=1 * PS)
        # the ramp ends 150 ps before the lookahead, so the overdrive is the full swing
        assert point.rise_overdrive == pytest.approx(VID, rel=1e-3)
        assert point.fall_overdrive == pytest.approx(VID, rel=1e-3)


def test_fit_points_from_offset_crossing(tmp_path):
    # 20 mV of offset on a 4 mV/ps edge moves the rising crossing 5 ps later and the falling one earlier
    fit_run(tmp_path, 500 * PS, 600 * PS)
    points = modelfit.simple_points(modelfit.step_edges(tmp_path, "fit", 2, [20.0, 20.0]))
    for point in points:
        assert point.rise_delay == pytest.approx(495 * PS, abs=0.5 * PS)
        assert point.fall_delay == pytest.approx(605 * PS, abs=0.5 * PS)
        assert point.rise_overdrive == pytest.approx(0.18, rel=1e-3)
        assert point.fall_overdrive == pytest.approx(0.22, rel=1e-3)


def test_fit_points_offset_count_fails(tmp_path):
    fit_run(tmp_path, 500 * PS, 600 * PS)
    with pytest.raises(MeasureError, match="offsets for"):
        modelfit.step_edges(tmp_path, "fit", 2, [1.0])


def test_fit_points_overdrive_on_slow_edge(tmp_path, monkeypatch):
    # 100 ps into a 400 ps ramp from the crossing, the input is at half its amplitude
    monkeypatch.setattr(modelfit, "LOOKAHEAD", 100 * PS)
    fit_run(tmp_path, 500 * PS, 500 * PS, edge=400 * PS)
    points = modelfit.simple_points(modelfit.step_edges(tmp_path, "fit", 2))
    assert points[0].rise_overdrive == pytest.approx(0.5 * VID, rel=0.02)
    assert points[0].fall_overdrive == pytest.approx(0.5 * VID, rel=0.02)


def test_fit_points_missing_edge_fails(tmp_path):
    # a third common mode that the data do not hold
    fit_run(tmp_path, 500 * PS, 500 * PS)
    par = tmp_path / "fit.par"
    par.write_text(par.read_text() + "vcm 1.85\n")
    with pytest.raises(MeasureError):
        modelfit.step_edges(tmp_path, "fit", 2)


def test_fit_points_wrong_edge_count_fails(tmp_path):
    fit_run(tmp_path, 500 * PS, 500 * PS)
    with pytest.raises(MeasureError, match="expected 6"):
        modelfit.step_edges(tmp_path, "fit", 6)


def test_fit_points_missing_file_fails(tmp_path):
    fit_run(tmp_path, 500 * PS, 500 * PS)
    (tmp_path / "fit.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        modelfit.step_edges(tmp_path, "fit", 2)


def test_fit_points_garbled_data_fails(tmp_path):
    fit_run(tmp_path, 500 * PS, 500 * PS)
    lines = (tmp_path / "fit.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "fit.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        modelfit.step_edges(tmp_path, "fit", 2)


# Memory: a rise after one bit is 40 ps faster than a settled one and after two bits 15 ps faster;
# a fall after one bit is 20 ps slower and after two bits 5 ps slower
RISES = [600 * PS, 0, 560 * PS, 0, 585 * PS, 0]
FALLS = [0, 670 * PS, 0, 655 * PS, 0, 650 * PS]


def test_memory_points_known_answer(tmp_path):
    fit_run(tmp_path, RISES, FALLS, gaps=modelfit.MEMORY_GAPS)
    steps = modelfit.step_edges(tmp_path, "fit", len(modelfit.MEMORY_GAPS))
    points, memory = modelfit.memory_points(steps, BIT)
    assert points[0].rise_delay == pytest.approx(600 * PS, abs=0.5 * PS)
    assert points[0].fall_delay == pytest.approx(650 * PS, abs=0.5 * PS)
    assert memory.rise1 == pytest.approx([-40 * PS] * 2, abs=0.5 * PS)
    assert memory.rise2 == pytest.approx([-15 * PS] * 2, abs=0.5 * PS)
    assert memory.fall1 == pytest.approx([20 * PS] * 2, abs=0.5 * PS)
    assert memory.fall2 == pytest.approx([5 * PS] * 2, abs=0.5 * PS)

    # the median of the ratios 0.375 and 0.25 sets the decay
    ratio = (0.375 + 0.25) / 2
    assert memory.tau == pytest.approx(-BIT / np.log(ratio), rel=0.02)
    assert memory.factor(2) == pytest.approx(ratio, rel=0.02)


def test_settle_falls_moves_fall_only():
    memory = modelfit.Memory(1 * NS, [-40 * PS], [-10 * PS], [20 * PS], [5 * PS])
    settled = modelfit.settle_falls([modelfit.FitPoint(0.25, 600 * PS, 660 * PS, 0.1, 0.1)], memory)
    assert settled[0].rise_delay == pytest.approx(600 * PS)
    assert settled[0].fall_delay == pytest.approx(655 * PS, rel=1e-3)


def test_memory_without_change_decays_in_one_bit():
    memory = modelfit.Memory(1 * NS, [1 * PS], [0.5 * PS], [-2 * PS], [0.0])
    assert memory.tau == pytest.approx(1 * NS)


def test_memory_points_wrong_step_fails(tmp_path):
    fit_run(tmp_path, 500 * PS, 500 * PS)
    with pytest.raises(MeasureError, match="memory step"):
        modelfit.memory_points(modelfit.step_edges(tmp_path, "fit", 2), BIT)


# Offsets and sensitivity

def test_read_offsets():
    output = "noise\noffset 0.25 1.5\ncoarse = 1\noffset 1.45 -2.25\n"
    assert modelfit.read_offsets(output, [1.45, 0.25], "offset").tolist() == [-2.25, 1.5]
    assert modelfit.read_offsets(output, [0.25, 1.45], "offset").tolist() == [1.5, -2.25]


def test_read_offsets_missing_point_fails():
    with pytest.raises(MeasureError, match="no offset at vcm 1.45"):
        modelfit.read_offsets("offset 0.25 1.5\n", [0.25, 1.45], "offset")


def test_read_offsets_garbled_fails():
    with pytest.raises(MeasureError):
        modelfit.read_offsets("offset 0.25 1.5\noffset 1.45 nan\n", [0.25, 1.45], "offset")
    with pytest.raises(MeasureError, match="garbled"):
        modelfit.read_offsets("offset 0.25\n", [0.25], "offset")


def point(vcm, rise, fall):
    return modelfit.FitPoint(vcm, rise * PS, fall * PS, 0.1, 0.1)


def test_sensitivity_sign():
    # a supply 50 mV low slows the rise by 20 ps and the fall by 5 ps
    nominal = [point(0.25, 500, 600)]
    low = [point(0.25, 520, 605)]
    rise, fall = modelfit.sensitivity(nominal, low, -50)
    assert rise == [pytest.approx(-0.4)]
    assert fall == [pytest.approx(-0.1)]


# Rail filter

def test_first_order_step_known_answer():
    # 50 mV down at 10 ns through 5 ns: 1 - 1/e of the step one time constant later
    time = np.arange(0, 40 * NS, 10 * PS)
    supply = np.where(time < 10 * NS, 1.8, 1.75)
    filtered = modelfit.first_order(time, supply, 5 * NS)
    assert filtered[0] == pytest.approx(1.8)
    assert np.interp(15 * NS, time, filtered) == pytest.approx(1.8 - 0.05 * (1 - np.exp(-1)), abs=2e-4)
    assert filtered[-1] == pytest.approx(1.75, abs=1e-3)


def test_first_order_bad_input_fails():
    time = np.array([0.0, 1 * NS, 0.5 * NS])
    with pytest.raises(MeasureError, match="time order"):
        modelfit.first_order(time, np.full(3, 1.8), 5 * NS)
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.first_order(np.array([0.0, 1 * NS]), np.full(2, 1.8), 0.0)


def stepped_supply_run(folder):
    """A fit run whose supply drops 50 mV 2 ns before the first step's rising edge."""
    fit_run(folder, 500 * PS, 600 * PS)
    table = rxmeasure.read_data(folder / "fit.dat")
    time = table.time()
    first = T0 + SETTLE + 0.5 * NS
    write_table(folder / "fit.dat", {
        "time": time, "vid": table.column("vid"), "out": table.column("out"),
        "vdd": np.where(time < first - 2 * NS, VDD, VDD - 0.05),
    })


def test_supply_at_edges_known_answer(tmp_path):
    # the rise comes 2 ns and the fall 5 ns after the drop, through a 5 ns rail
    stepped_supply_run(tmp_path)
    steps = modelfit.step_edges(tmp_path, "fit", 2)
    direct, rail = modelfit.supply_at_edges(tmp_path, "fit", steps, 5 * NS, VDD)
    assert direct[0] == (pytest.approx(-50, abs=0.01), pytest.approx(-50, abs=0.01))
    assert rail[0][0] == pytest.approx(-50 * (1 - np.exp(-0.4)), abs=0.1)
    assert rail[0][1] == pytest.approx(-50 * (1 - np.exp(-1.0)), abs=0.1)


def test_supply_at_edges_without_times_fails(tmp_path):
    stepped_supply_run(tmp_path)
    steps = modelfit.step_edges(tmp_path, "fit", 2)
    steps[1].times = None
    with pytest.raises(MeasureError, match="no pin crossing times"):
        modelfit.supply_at_edges(tmp_path, "fit", steps, 5 * NS, VDD)


def test_rail_sensitivity_known_answer():
    # held 50 mV low, the rise is 10 ps and the fall 5 ps slower than with the
    # rail at 10 and 25 mV low: -0.25 and -0.2 ps/mV through the rail
    held = [point(0.25, 520, 605)]
    stepped = [point(0.25, 510, 600)]
    rise, fall = modelfit.rail_sensitivity(held, stepped, -50, [(-50, -50)], [(-10, -25)])
    assert rise == [pytest.approx(-0.25)]
    assert fall == [pytest.approx(-0.2)]


@pytest.mark.parametrize("direct, rail, message", [
    ((-40, -50), (-10, -25), "supply at an edge"),
    ((-50, -50), (-45, -25), "followed the step"),
])
def test_rail_sensitivity_bad_run_fails(direct, rail, message):
    with pytest.raises(MeasureError, match=message):
        modelfit.rail_sensitivity([point(0.25, 520, 605)], [point(0.25, 510, 600)], -50, [direct], [rail])


def test_rail_sensitivity_mode_count_fails():
    with pytest.raises(MeasureError, match="different common modes"):
        modelfit.rail_sensitivity([point(0.25, 520, 605)], [], -50, [(-50, -50)], [(-10, -25)])


def test_worst_delay_both_orders():
    assert modelfit.worst_delay([point(0.25, 500, 700), point(1.45, 600, 550)]) == pytest.approx(700)
    assert modelfit.worst_delay([point(0.25, 700, 500), point(1.45, 550, 600)]) == pytest.approx(700)


def test_table_text_rows():
    levels = [[point(0.25, 500, 600), point(1.45, 510, 610)],
              [point(0.25, 400, 450), point(1.45, 410, 460)]]
    memory = modelfit.Memory(UI, [-40 * PS, -30 * PS], [-10 * PS, -8 * PS], [20 * PS, 10 * PS], [5 * PS, 2 * PS])
    text = modelfit.table_text("tt", 1.8, 150.0, levels, [-0.4, -0.3], [-0.1, -0.2],
                               [0.5, -0.5], [2.0, 3.0], memory, 25.0, [-0.3, -0.2], [-0.05, -0.15])
    rows = {" ".join(line.split()[:2]) if line.split()[0] in ("rise_ps", "fall_ps") else line.split()[0]:
            line.split() for line in text.splitlines() if line and not line.startswith("#")}
    assert rows["rise_ps 0"][2:] == ["500", "510"]
    assert rows["fall_ps 1"][2:] == ["450", "460"]
    assert rows["vcm_v"][1:] == ["0.25", "1.45"]
    assert rows["sens_rise_ps_per_mv"][1:] == ["-0.4", "-0.3"]
    assert rows["wake_ns"][1:] == ["150"]
    assert rows["mem_rise_ps"][1:] == ["-40", "-30"]
    assert rows["mem_fall_ps"][1:] == ["20", "10"]
    assert rows["mem_ui_ps"][1:] == ["1000"]
    assert rows["rail_tau_ns"][1:] == ["25"]
    assert rows["rail_rise_ps_per_mv"][1:] == ["-0.3", "-0.2"]
    assert rows["rail_fall_ps_per_mv"][1:] == ["-0.05", "-0.15"]


def test_table_text_mixed_modes_fail():
    with pytest.raises(MeasureError):
        modelfit.table_text("tt", 1.8, 150.0, [[point(0.25, 1, 1)], [point(0.35, 1, 1)]],
                            [0], [0], [0], [0], modelfit.Memory(UI, [0], [0], [0], [0]), 25.0, [0], [0])


# Model against transistors

UI = 1 * NS


def check_run(folder, transistor_delays, model_delays, name="check"):
    time = np.arange(0, 12 * NS, STEP)
    inputs = [(2.5 * NS + k * UI, 1 if k % 2 == 0 else -1) for k in range(8)]
    transistor = [(t + transistor_delays[d < 0], d) for t, d in inputs]
    vid = ramp_wave(time, inputs, -VID, VID)
    write_table(folder / f"{name}.dat", {
        "time": time,
        "rxp": 0.85 + vid / 2,
        "rxn": 0.85 - vid / 2,
        "vdd": np.full(time.size, VDD),
        "out": ramp_wave(time, transistor, 0.0, VDD),
    })
    lines = ["# lead_s 3.8e-07", "-3.8e-07 0"]
    lines += [f"{t + model_delays[d < 0]:.12e} {1 if d > 0 else 0}" for t, d in inputs]
    (folder / f"{name}.edges").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("model_rise, model_fall, error", [(530, 600, 30), (500, 640, 40)])
def test_compare_known_error(tmp_path, model_rise, model_fall, error):
    check_run(tmp_path, (500 * PS, 600 * PS), (model_rise * PS, model_fall * PS))
    transistor, model = modelfit.compare(tmp_path, "check", 2 * NS, 10 * NS, UI)
    assert transistor[0] == pytest.approx(500 * PS, abs=1 * PS)
    assert transistor[1] == pytest.approx(600 * PS, abs=1 * PS)
    assert model[0] == pytest.approx(model_rise * PS, abs=0.01 * PS)
    assert modelfit.delay_error([(transistor, model)]) == pytest.approx(error, abs=1)


def test_delay_error_worst_both_orders():
    small = ((500 * PS, 600 * PS), (510 * PS, 600 * PS))
    large = ((500 * PS, 600 * PS), (500 * PS, 555 * PS))
    assert modelfit.delay_error([small, large]) == pytest.approx(45)
    assert modelfit.delay_error([large, small]) == pytest.approx(45)


def test_model_edges_garbled_fail(tmp_path):
    path = tmp_path / "check.edges"
    path.write_text("1e-9 1\n2e-9 x\n")
    with pytest.raises(MeasureError, match="garbled"):
        modelfit.read_model_edges(path)
    path.write_text("1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError, match="same level"):
        modelfit.read_model_edges(path)
    path.write_text("2e-9 1\n1e-9 0\n")
    with pytest.raises(MeasureError, match="backwards"):
        modelfit.read_model_edges(path)


def test_compare_missing_model_edge_fails(tmp_path):
    check_run(tmp_path, (500 * PS, 600 * PS), (500 * PS, 600 * PS))
    lines = (tmp_path / "check.edges").read_text().splitlines()
    (tmp_path / "check.edges").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasureError):
        modelfit.compare(tmp_path, "check", 2 * NS, 10 * NS, UI)


def test_compare_missing_edges_file_fails(tmp_path):
    check_run(tmp_path, (500 * PS, 600 * PS), (500 * PS, 600 * PS))
    (tmp_path / "check.edges").unlink()
    with pytest.raises(MeasureError, match="missing"):
        modelfit.compare(tmp_path, "check", 2 * NS, 10 * NS, UI)
