"""10 cm lossy line tests"""

import functools
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "benches" / "make_line10cm.py"
MODEL = ROOT / "benches" / "line10cm.sp"

# Distributed line that the ladder stands for
L_TOTAL = 50e-9
C_TOTAL = 20e-12
R_1GHZ = 35.5
Z0_LOSSLESS = 50.0
DELAY = 1e-9

# Limits, each tight enough to catch a factor of 2 in L, C or R
Z0_TOLERANCE = 0.03
LOSS_1GHZ_DB = (-3.5, -2.5)
LOSS_1MHZ_DB = (-0.1, 0.01)
GROUP_DELAY_TOLERANCE = 0.05
STEP_DELAY_TOLERANCE = 0.10
TDR_TOLERANCE = 0.15
MIN_ROWS = 100

AC_COLUMNS = ["frequency", "v(outm)", "v(outm)", "i(vo)", "i(vo)", "i(vs)", "i(vs)"]
STEP_COLUMNS = ["time", "v(src)", "v(in)", "v(out)"]


def relative(path):
    return Path(path).resolve().relative_to(ROOT).as_posix()


def parse_wrdata(path, columns, min_rows=MIN_ROWS):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty output")
    if lines[0] != columns:
        raise ValueError(f"{path}: header {lines[0]} is not {columns}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None

    data = np.array(rows, dtype=float).reshape(-1, len(columns))
    if len(data) < min_rows:
        raise ValueError(f"{path}: {len(data)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: scale column is not increasing")
    return data


def sample(scale, values, point):
    """Interpolate values at point, refusing to extrapolate."""
    if not scale[0] <= point <= scale[-1]:
        raise ValueError(f"{point:g} is outside the simulated range {scale[0]:g} to {scale[-1]:g}")
    if np.iscomplexobj(values):
        return complex(np.interp(point, scale, values.real), np.interp(point, scale, values.imag))
    return float(np.interp(point, scale, values))


def crossing(time, values, level):
    """First rising crossing of level, linearly interpolated."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"no rising crossing of {level:g}")
    index = above[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


@functools.cache
def simulate(deck_name, output_name, columns):
    deck = CASES / deck_name
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    assert deck.is_file(), f"missing deck {relative(deck)}"

    # Run in a scratch folder so the data file lands there
    with tempfile.TemporaryDirectory(prefix="line10cm_") as scratch:
        print(f"\n  ngspice -b {relative(deck)}", flush=True)
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=scratch,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-3000:]}"
        output = Path(scratch) / output_name
        assert output.is_file(), f"ngspice wrote no {output_name}:\n{log[-3000:]}"
        return parse_wrdata(output, list(columns))


def ac_results():
    data = simulate("line_ac.sp", "line_ac.dat", tuple(AC_COLUMNS))
    frequency = data[:, 0]
    matched_out = data[:, 1] + 1j * data[:, 2]
    open_current = data[:, 3] + 1j * data[:, 4]
    short_current = data[:, 5] + 1j * data[:, 6]

    # Source current flows out of the plus node, so negate it
    z_open = -1.0 / open_current
    z_short = -1.0 / short_current
    return frequency, matched_out, np.sqrt(z_open * z_short)


def distributed_z0(frequency):
    omega = 2.0 * math.pi * frequency
    skin = R_1GHZ * math.sqrt(frequency / 1e9) * (1.0 + 1.0j)
    return abs(np.sqrt((1j * omega * L_TOTAL + skin) / (1j * omega * C_TOTAL)))


def test_model_matches_generator(tmp_path):
    # Regenerate the model and compare
    fresh = tmp_path / "line10cm.sp"
    print(f"\n  {relative(GENERATOR)} -o {fresh}", flush=True)
    result = subprocess.run([sys.executable, str(GENERATOR), "-o", str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert fresh.read_text() == MODEL.read_text(), \
        f"{relative(MODEL)} is stale, rerun {relative(GENERATOR)}"


def test_characteristic_impedance():
    frequency, _, z0 = ac_results()

    # Compare sqrt(Zopen * Zshort) with the distributed lossy line
    assert Z0_LOSSLESS == pytest.approx(math.sqrt(L_TOTAL / C_TOTAL))
    for point in (100e6, 200e6, 500e6, 1e9, 2e9):
        measured = abs(sample(frequency, z0, point))
        expected = distributed_z0(point)
        print(f"  Z0 at {point / 1e6:6.0f} MHz: {measured:6.2f} ohm, distributed line {expected:6.2f} ohm",
              flush=True)
        assert measured == pytest.approx(expected, rel=Z0_TOLERANCE), \
            f"|Z0| at {point / 1e6:g} MHz is {measured:.2f} ohm, expected {expected:.2f} ohm +/- 3 %"


def test_insertion_loss():
    frequency, matched_out, _ = ac_results()

    # Compare with Vout = Vsource / 2 of a lossless matched line
    loss = 20.0 * np.log10(np.abs(2.0 * matched_out))
    loss_1ghz = sample(frequency, loss, 1e9)
    loss_1mhz = sample(frequency, loss, 1e6)
    print(f"  loss {loss_1mhz:.4f} dB at 1 MHz, {loss_1ghz:.3f} dB at 1 GHz", flush=True)
    assert LOSS_1GHZ_DB[0] <= loss_1ghz <= LOSS_1GHZ_DB[1], \
        f"loss at 1 GHz is {loss_1ghz:.3f} dB, expected -3 +/- 0.5 dB"
    assert LOSS_1MHZ_DB[0] <= loss_1mhz <= LOSS_1MHZ_DB[1], \
        f"loss at 1 MHz is {loss_1mhz:.4f} dB, expected under 0.1 dB"


def test_group_delay():
    frequency, matched_out, _ = ac_results()

    # Differentiate the unwrapped phase
    phase = np.unwrap(np.angle(matched_out))
    group_delay = -np.gradient(phase, 2.0 * math.pi * frequency)
    measured = sample(frequency, group_delay, 1e9)
    print(f"  group delay at 1 GHz: {measured * 1e9:.4f} ns", flush=True)
    assert measured == pytest.approx(DELAY, rel=GROUP_DELAY_TOLERANCE), \
        f"group delay at 1 GHz is {measured * 1e9:.4f} ns, expected 1 ns +/- 5 %"


def test_step_delay():
    data = simulate("line_step.sp", "line_step.dat", tuple(STEP_COLUMNS))
    time, source, near, far = data.T

    # Time the far end at half of its 0.5 V final value
    source_half = crossing(time, source, 0.5)
    far_half = crossing(time, far, 0.25)
    measured = far_half - source_half
    print(f"  step delay {measured * 1e9:.4f} ns", flush=True)
    assert measured == pytest.approx(DELAY, rel=STEP_DELAY_TOLERANCE), \
        f"step delay is {measured * 1e9:.4f} ns, expected 1 ns +/- 10 %"


def test_step_impedance():
    data = simulate("line_step.sp", "line_step.dat", tuple(STEP_COLUMNS))
    time, source, near, _ = data.T

    # Read the near end 0.3 ns after the edge, long before the far end reflects
    level = sample(time, near, crossing(time, source, 0.5) + 0.3e-9)
    measured = 50.0 * level / (1.0 - level)
    print(f"  TDR impedance {measured:.2f} ohm", flush=True)
    assert measured == pytest.approx(Z0_LOSSLESS, rel=TDR_TOLERANCE), \
        f"TDR impedance is {measured:.2f} ohm, expected 50 ohm +/- 15 %"


def test_parser_rejects_bad_output(tmp_path):
    columns = ["time", "v(out)"]
    good_rows = "".join(f" {index * 1e-12:.6e} {index * 1e-3:.6e}\n" for index in range(MIN_ROWS))
    cases = {
        "empty": "",
        "log text": "Error: no such vector v(out)\n",
        "wrong header": " time v(in)\n" + good_rows,
        "missing value": " time v(out)\n" + good_rows + " 1.0e-9\n",
        "garbled value": " time v(out)\n" + good_rows.replace("1.000000e-03", "1.0x0e-03", 1),
        "nan": " time v(out)\n" + good_rows + " 2.0e-9 nan\n",
        "too short": " time v(out)\n 0.0 0.0\n 1.0e-12 0.0\n",
    }

    # Check that every bad file raises
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.dat"
        path.write_text(text)
        print(f"  parser on {name} output", flush=True)
        with pytest.raises(ValueError):
            parse_wrdata(path, columns)

    # Check the good file and the range guard
    path = tmp_path / "good.dat"
    path.write_text(" time v(out)\n" + good_rows)
    data = parse_wrdata(path, columns)
    assert data.shape == (MIN_ROWS, 2)
    with pytest.raises(ValueError):
        sample(data[:, 0], data[:, 1], 1.0)
