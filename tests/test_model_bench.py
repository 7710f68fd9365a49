"""Model bench tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "model_wake_stub.sp"


@pytest.fixture(scope="module")
def bench():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stub_head(path):
    return f'.include "{path}"\n'


def test_wake_and_rail_known_answer(bench, tmp_path):
    # wake 250 ns behind EN, rail of 100 ohm and 200 pF
    print("model bench: wake run on the stand-in receiver")
    wake_ns, rail_tau_ns = bench.run_wake(tmp_path, stub_head(STUB), 1.8)
    print(f"model bench: wake {wake_ns:.2f} ns, rail {rail_tau_ns:.2f} ns")
    assert wake_ns == pytest.approx(250, abs=3)
    assert rail_tau_ns == pytest.approx(20.05, abs=0.5)


def test_wake_without_rail_fails(bench, tmp_path):
    stub = tmp_path / "no_rail.sp"
    stub.write_text(STUB.read_text().replace("RRAIL VDD VDDL 100\nCRAIL VDDL VSS 200p\n", "")
                    .replace("v(VDDL)", "v(VDD)"))
    with pytest.raises(bench.BenchError):
        bench.run_wake(tmp_path, stub_head(stub), 1.8)


def test_stepped_supply_sees_the_step_at_the_edges(bench):
    # every edge of every common mode from the lead before the first to the hold after the last
    gaps = bench.modelfit.SIMPLE_GAPS
    text = bench.stepped_supply(gaps, 1.8, -50)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    length = bench.segment(gaps, bench.STEPPED_SETTLE)
    for index in range(len(bench.COMMON_MODES)):
        first = bench.T0 + index * length + bench.STEPPED_SETTLE
        last = first + sum(gaps[1:]) * bench.UI
        for edge in (first, last):
            assert bench.np.interp(edge, times, levels) == pytest.approx(1.75)
        assert bench.np.interp(first - bench.SUPPLY_LEAD - 1e-9, times, levels) == pytest.approx(1.85)
    assert times == sorted(times)


# Offset search

OFFSET_STUB = ROOT / "tests" / "cases" / "model_offset_stub.sp"


def offset_head(vstub_mv, vslope):
    return f".param vdd=1.8 vstub={vstub_mv * 1e-3} vslope={vslope}\n" + stub_head(OFFSET_STUB)


@pytest.mark.parametrize("vstub_mv, vslope", [
    (3.7, 0.0), (-3.7, 0.0), (37.3, -0.01), (-61.9, 0.02), (-93.5, 0.0), (97.2, 0.0), (-0.2, 0.0),
    (130.4, 0.0), (-156.1, 0.0), (-97.0, 0.01),
])
def test_offset_known_answer(bench, tmp_path, vstub_mv, vslope):
    print(f"model bench: offset search, {vstub_mv} mV and {vslope * 1e3:g} mV per volt of vcm")
    found = bench.measure_offsets(tmp_path, "offset", offset_head(vstub_mv, vslope))
    expected = [vstub_mv + vslope * 1e3 * (vcm - 0.85) for vcm in bench.CHECK_MODES]
    print(f"model bench: found {found}, expected {expected}")
    assert found == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("vstub_mv", [640.0, -650.0])
def test_offset_outside_the_wide_sweep_fails(bench, tmp_path, vstub_mv):
    print(f"model bench: offset of {vstub_mv} mV, outside the wide sweep")
    with pytest.raises((bench.BenchError, bench.rxmeasure.MeasureError), match="not a number"):
        bench.measure_offsets(tmp_path, "offset", offset_head(vstub_mv, 0.0))


def test_offset_stuck_output_fails(bench, tmp_path):
    print("model bench: receiver whose output never switches")
    stub = tmp_path / "stuck.sp"
    stub.write_text(OFFSET_STUB.read_text().replace("V={v(VDD) / 2 * (1 + tanh(", "V={0 * (1 + tanh("))
    with pytest.raises((bench.BenchError, bench.rxmeasure.MeasureError)):
        bench.measure_offsets(tmp_path, "offset", ".param vdd=1.8 vstub=0 vslope=0\n" + stub_head(stub))
