"""Offset bench tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
STUB = ROOT / "tests" / "cases" / "offset_stub.sp"
FIGURE = re.compile(r"^vos_mv = (\S+)$", re.MULTILINE)

# Limit, tight enough to catch a factor of 2 or a swapped sign
TOLERANCE_MV = 0.05


def run_bench(tmp_path, vstub, stuck=False):
    """Run the offset deck on the stand-in receiver and return its output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = BENCH.read_text()
    include = ".include $ROOT/spice/lvds_rx.spice"
    assert include in deck, "the offset deck no longer includes the macro as expected"
    deck = deck.replace(include, f".include {STUB}\n.param vstub={vstub}")
    if stuck:
        stub = STUB.read_text().replace("* (1 + tanh(", "* 0.2 * (1 + tanh(")
        assert stub != STUB.read_text()
        (tmp_path / "stub.sp").write_text(stub)
        deck = deck.replace(f".include {STUB}", f".include {tmp_path / 'stub.sp'}")
    (tmp_path / "offset.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output):
    return [float(value) for value in FIGURE.findall(output)]


@pytest.mark.parametrize("offset_mv", [3.2, -3.2, 0.0, 47.5, -81.0])
def test_known_offset(tmp_path, offset_mv):
    print(f"offset bench: stand-in offset {offset_mv} mV")
    found = figures(run_bench(tmp_path, offset_mv / 1000))
    assert len(found) == 1
    assert abs(found[0] - offset_mv) < TOLERANCE_MV


def test_no_crossing_gives_no_figure(tmp_path):
    print("offset bench: OUT never reaches half of VDD")
    output = run_bench(tmp_path, 0.0032, stuck=True)
    assert figures(output) == []


def test_offset_beyond_sweep_gives_no_figure(tmp_path):
    print("offset bench: offset outside the +-100 mV sweep")
    assert figures(run_bench(tmp_path, 0.15)) == []
