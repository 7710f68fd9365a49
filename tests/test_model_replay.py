"""Model replay bench tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "lvds_rx_model.sv"
BENCH = ROOT / "model" / "tb_replay.sv"
TABLE = ROOT / "tests" / "cases" / "model_table.txt"

NS = 1e-9
PS = 1e-12
# Wake of the test table plus the bench's 20 ns margin
LEAD = 320 * NS
RAMP = 40 * PS
TOLERANCE = 1 * PS
# Memory term of the test table at vcm 0.85 V
MEM_UI = 1666.67 * PS
MEM_TAU = 1500 * PS
MEM_RISE = -40 * PS
MEM_FALL = -16 * PS
# Rail filter of the test table, with the supply sensitivity at vcm 0.85 V
# and its rail share, in ps/mV
RAIL_TAU = 5 * NS
SENS = {1: 0.5, 0: 0.6}
RAIL = {1: 0.4, 0: 0.1}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("replay") / "tb_replay.vvp"
    print("replay bench: compiling")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def replay(bench, folder, pins_text, table=TABLE):
    pins = folder / "pins.txt"
    edges = folder / "edges.txt"
    pins.write_text(pins_text)
    result = subprocess.run(["vvp", "-n", str(bench), f"+table={table}", f"+pins={pins}",
                             f"+edges={edges}"], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr, edges


def read_edges(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# lead_s ")
    lead = float(lines[0].split()[2])
    return lead, [(float(t), int(level)) for t, level in (line.split() for line in lines[1:])]


def steps(points, vcm=0.85):
    """Pins lines for (time, differential, supply) corners of a clean waveform."""
    lines = ["# t_s vp vn vdd"]
    for t, diff, vdd in points:
        lines.append(f"{t:.6e} {vcm + diff / 2:.6f} {vcm - diff / 2:.6f} {vdd:.4f}")
    return "\n".join(lines) + "\n"


CLEAN = [
    (0.0, -0.1, 1.8),
    (10 * NS, -0.1, 1.8),
    (10 * NS + RAMP, 0.1, 1.8),
    (20 * NS, 0.1, 1.85),
    (20 * NS + RAMP, -0.1, 1.85),
    (25 * NS, -0.1, 1.8),
    (30 * NS, -0.1, 1.8),
    (30 * NS + RAMP, 0.055, 1.8),
    (40 * NS, 0.055, 1.8),
]


def memory(gap, term):
    """Memory term of an edge whose previous crossing came gap earlier."""
    return term * (1.0 if gap <= MEM_UI else math.exp(-(gap - MEM_UI) / MEM_TAU))


def filtered(points, at):
    """Rail filter's output at a time, for the supply of (time, supply) points, settled at the start."""
    level = points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        stop = min(end, at)
        if stop <= start:
            break
        slope = (high - low) / (end - start)
        drive = low + slope * (stop - start)
        level = drive - slope * RAIL_TAU + (level - low + slope * RAIL_TAU) * math.exp(-(stop - start) / RAIL_TAU)
    return level


def supply_term(direction, at):
    """Delay change from the supply read at a time: the direct part on the supply, the rail part on its filtered value."""
    points = [(t, vdd) for t, _, vdd in CLEAN]
    supply = np.interp(at, [t for t, _ in points], [v for _, v in points])
    return ((SENS[direction] - RAIL[direction]) * (supply - 1.8) * 1e3
            + RAIL[direction] * (filtered(points, at) - 1.8) * 1e3) * PS


# Crossing plus the table delay at vcm 0.85 V: 600 ps at 100 mV, 500 ps
# falling, and 700 ps halfway between the 10 mV and 100 mV levels, plus the
# supply term read at the first sample on the far side of the crossing. The
# supply rises 50 mV before the falling edge and returns before the last
# edge, whose rail has not yet followed. The first edge has no previous
# crossing, and the memory of the others has decayed over 10 ns to under 1 ps.
CROSSINGS = [10 * NS + RAMP / 2, 20 * NS + RAMP / 2, 30 * NS + RAMP * 0.1 / 0.155]
READS = [10.02 * NS, 20.02 * NS, 30.03 * NS]
EXPECTED = [
    (CROSSINGS[0] + 600 * PS + supply_term(1, READS[0]), 1),
    (CROSSINGS[1] + 500 * PS + supply_term(0, READS[1])
     + memory(CROSSINGS[1] - CROSSINGS[0], MEM_FALL), 0),
    (CROSSINGS[2] + 700 * PS + supply_term(1, READS[2])
     + memory(CROSSINGS[2] - CROSSINGS[1], MEM_RISE), 1),
]


def test_clean_steps(bench, tmp_path):
    print("replay bench: three clean steps at vcm 0.85 V")
    code, output, edges = replay(bench, tmp_path, steps(CLEAN))
    print(output)
    assert code == 0
    lead, found = read_edges(edges)
    assert abs(lead - LEAD) < TOLERANCE
    assert len(found) == len(EXPECTED)
    for (time, level), (expected_time, expected_level) in zip(found, EXPECTED):
        print(f"replay bench: edge {level} at {time / NS:.4f} ns, expected {expected_time / NS:.4f} ns")
        assert level == expected_level
        assert abs(time - expected_time) < TOLERANCE


def test_rise_after_a_one_bit_run(bench, tmp_path):
    print("replay bench: a rise one memory UI after a fall")
    points = [(0.0, 0.1, 1.8), (10 * NS, 0.1, 1.8), (10 * NS + RAMP, -0.1, 1.8),
              (10 * NS + MEM_UI, -0.1, 1.8), (10 * NS + MEM_UI + RAMP, 0.1, 1.8), (20 * NS, 0.1, 1.8)]
    expected = [(10 * NS + RAMP / 2 + 500 * PS, 0),
                (10 * NS + MEM_UI + RAMP / 2 + 600 * PS + MEM_RISE, 1)]
    code, output, edges = replay(bench, tmp_path, steps(points))
    assert code == 0
    # OUT rises at the end of the wake, 20 ns before the first sample
    wake, *found = read_edges(edges)[1]
    assert wake[1] == 1 and abs(wake[0] + 20 * NS) < TOLERANCE
    assert len(found) == len(expected)
    for (time, level), (expected_time, expected_level) in zip(found, expected):
        print(f"replay bench: edge {level} at {time / NS:.4f} ns, expected {expected_time / NS:.4f} ns")
        assert level == expected_level
        assert abs(time - expected_time) < TOLERANCE


def test_offset_holds_a_marginal_input(bench, tmp_path):
    print("replay bench: +2 mV at vcm 1.45 V, where the offset is +3 mV")
    points = [(0.0, -0.02, 1.8), (10 * NS, -0.02, 1.8), (10 * NS + RAMP, 0.002, 1.8), (20 * NS, 0.002, 1.8)]
    code, output, edges = replay(bench, tmp_path, steps(points, vcm=1.45))
    assert code == 0
    assert read_edges(edges)[1] == []


@pytest.mark.parametrize("case", ["garbled line", "short line", "descending time", "no samples"])
def test_bad_pins_fail(bench, tmp_path, case):
    print(f"replay bench: pins file with a {case}")
    text = steps(CLEAN)
    if case == "garbled line":
        text = text.replace("0.800000 0.900000 1.8000", "0.800000 0.9x0000 1.8000", 1)
    elif case == "short line":
        text += "5e-08 0.9 0.8\n"
    elif case == "descending time":
        text += "3.5e-08 0.9 0.8 1.8\n"
    else:
        text = "# t_s vp vn vdd\n"
    code, output, _ = replay(bench, tmp_path, text)
    assert code != 0
    assert "FATAL" in output


def test_missing_pins_file_fails(bench, tmp_path):
    print("replay bench: pins file that does not exist")
    edges = tmp_path / "edges.txt"
    result = subprocess.run(["vvp", "-n", str(bench), f"+table={TABLE}",
                             f"+pins={tmp_path / 'none.txt'}", f"+edges={edges}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "cannot read" in result.stdout + result.stderr


def test_missing_table_fails(bench, tmp_path):
    print("replay bench: table that does not exist")
    code, output, _ = replay(bench, tmp_path, steps(CLEAN), table=tmp_path / "none.txt")
    assert code != 0
