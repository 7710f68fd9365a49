"""Block bench tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "block_stubs.sp"
CELL_INCLUDE = re.compile(r"^\.include \$ROOT/build/cells/\S+$", re.MULTILINE)


def figure(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]


def run_bench(tmp_path, bench, params, drop=None):
    """Run a block bench on the stand-in blocks and return its output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / bench).read_text()
    assert CELL_INCLUDE.search(deck), f"{bench} no longer includes the cells as expected"
    deck = CELL_INCLUDE.sub("", deck)
    stubs = STUBS.read_text()
    if drop:
        stubs = re.sub(rf"^\.subckt {drop} .*?^\.ends {drop}$", "", stubs,
                       flags=re.MULTILINE | re.DOTALL)
        assert f".subckt {drop}" not in stubs
    lines = "\n".join(f".param {name}={value}" for name, value in params.items())
    (tmp_path / "stubs.sp").write_text(stubs + "\n" + lines + "\n")
    title, rest = deck.split("\n", 1)
    (tmp_path / bench).write_text(f"{title}\n.include {tmp_path / 'stubs.sp'}\n{rest}")
    result = subprocess.run(["ngspice", "-b", bench], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


GAIN = {"gsign": 1, "ssign": 1, "voff": 0}


def test_preamp_gain_known_minimum(tmp_path):
    print("preamp_gain: stand-in gain 5 + 3 (vcm - 0.85)^2")
    output = run_bench(tmp_path, "preamp_gain.sp", GAIN)
    assert figure(output, "gain_min") == pytest.approx([5.0], rel=0.01)
    assert figure(output, "gain_max") == pytest.approx([5 + 3 * 0.6 ** 2], rel=0.01)


def test_preamp_gain_keeps_sign(tmp_path):
    print("preamp_gain: inverting stand-in")
    output = run_bench(tmp_path, "preamp_gain.sp", dict(GAIN, gsign=-1))
    assert figure(output, "gain_min") == pytest.approx([-(5 + 3 * 0.6 ** 2)], rel=0.01)


def test_preamp_gain_missing_block_gives_no_figure(tmp_path):
    print("preamp_gain: no rx_preamp")
    output = run_bench(tmp_path, "preamp_gain.sp", GAIN, drop="rx_preamp")
    assert figure(output, "gain_min") == []


# The stand-in PP - PN crosses zero at 13.3 V/ns, so 0.2667 V of switch
# offset moves the rising S2 edge 20 ps later and the falling one 20 ps earlier.
DELAY = {"gsign": 1, "ssign": 1, "voff": 0}
SHIFT_V = 0.2667


def test_stage2_delay_known(tmp_path):
    print("stage2_delay: stand-in delay 80 ps")
    output = run_bench(tmp_path, "stage2_delay.sp", DELAY)
    assert figure(output, "stage2_tpd_ps") == pytest.approx([80], abs=3)
    assert figure(output, "stage2_rise_ps") == pytest.approx([80], abs=3)
    assert figure(output, "stage2_fall_ps") == pytest.approx([80], abs=3)


@pytest.mark.parametrize("offset, rise, fall", [(SHIFT_V, 100, 60), (-SHIFT_V, 60, 100)])
def test_stage2_delay_takes_slower_edge(tmp_path, offset, rise, fall):
    print(f"stage2_delay: stand-in rise {rise} ps, fall {fall} ps")
    output = run_bench(tmp_path, "stage2_delay.sp", dict(DELAY, voff=offset))
    assert figure(output, "stage2_rise_ps") == pytest.approx([rise], abs=4)
    assert figure(output, "stage2_fall_ps") == pytest.approx([fall], abs=4)
    assert figure(output, "stage2_tpd_ps") == pytest.approx([100], abs=4)


def test_stage2_delay_inverted_gives_no_figure(tmp_path):
    print("stage2_delay: inverting stand-in")
    output = run_bench(tmp_path, "stage2_delay.sp", dict(DELAY, ssign=-1))
    assert figure(output, "stage2_tpd_ps") == []


def test_stage2_delay_missing_block_gives_no_figure(tmp_path):
    print("stage2_delay: no rx_stage2")
    output = run_bench(tmp_path, "stage2_delay.sp", DELAY, drop="rx_stage2")
    assert figure(output, "stage2_tpd_ps") == []
