"""Loop gain measurement and loop break tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import rxmeasure  # noqa: E402
import stability  # noqa: E402

FREQUENCY = np.logspace(4, 11, 7 * 40 + 1)
GATE = 0.97 * np.exp(0.2j)
MARGIN_TOLERANCE = 0.3
UNITY_TOLERANCE = 0.01


def loop_gain(frequency, dc_gain, poles):
    gain = np.full(frequency.size, complex(dc_gain))
    for pole in poles:
        gain = gain / (1 + 1j * frequency / pole)
    return gain


def exact_margin(dc_gain, poles):
    # bisect |T| = 1 in log frequency, then take the phase of the poles there
    low, high = math.log(1e3), math.log(1e13)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_gain(np.array([math.exp(middle)]), dc_gain, poles)[0]) > 1:
            low = middle
        else:
            high = middle
    unity = math.exp(low)
    lag = sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return 180 - lag, unity


def write_loop(path, gain, sense_sign=-1, frequency=FREQUENCY):
    sense = sense_sign * gain * GATE
    columns = np.column_stack((frequency, sense.real, sense.imag,
                               np.full(frequency.size, GATE.real),
                               np.full(frequency.size, GATE.imag)))
    with open(path, "w") as handle:
        handle.write(" frequency sense_re sense_im gate_re gate_im\n")
        np.savetxt(handle, columns, fmt="% .9e")
    return path


def margin_of(path):
    return rxmeasure.phase_margin(*rxmeasure.read_loop(path))


# Known margins

@pytest.mark.parametrize("dc_gain, poles", [
    (1000, (1e6, 1e9)),
    (100, (1e7, 3e8)),
    (300, (2e6, 2e8)),
])
def test_two_pole_margin(tmp_path, dc_gain, poles):
    expected, unity = exact_margin(dc_gain, poles)
    print(f"stability: two poles at {poles}, gain {dc_gain}, margin {expected:.2f} deg")
    margin, found = margin_of(write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, dc_gain, poles)))
    assert abs(margin - expected) < MARGIN_TOLERANCE
    assert abs(found / unity - 1) < UNITY_TOLERANCE


def test_three_pole_margin_goes_negative(tmp_path):
    poles = (1e6, 1e8, 1e8)
    expected, unity = exact_margin(1000, poles)
    print(f"stability: three poles, margin {expected:.2f} deg past -180")
    assert expected < -20
    margin, found = margin_of(write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 1000, poles)))
    assert abs(margin - expected) < MARGIN_TOLERANCE
    assert abs(found / unity - 1) < UNITY_TOLERANCE


def test_least_of_several_crossings(tmp_path):
    # a resonance lifts the gain over 1 again past the first crossing
    gain = loop_gain(FREQUENCY, 30, (1e7, 1e9))
    ratio = FREQUENCY / 5e9
    band = 1j * ratio / 20 / (1 - ratio ** 2 + 1j * ratio / 20)
    gain = gain * (1 + 300 * band)
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[1:] > 1) != (magnitude[:-1] > 1)) >= 3
    first, _ = rxmeasure.phase_margin(FREQUENCY[FREQUENCY < 2e9], gain[FREQUENCY < 2e9])
    margin, unity = margin_of(write_loop(tmp_path / "loop.dat", gain))
    print(f"stability: resonant loop, first crossing {first:.1f} deg, least {margin:.1f} deg")
    assert margin < first - 10
    assert unity > 2e9


# Wrong loops

def test_positive_feedback_fails(tmp_path):
    print("stability: loop written with the wrong sign")
    path = write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 1000, (1e6, 1e9)), sense_sign=1)
    with pytest.raises(rxmeasure.MeasureError, match="not negative feedback"):
        margin_of(path)


def test_no_crossing_fails(tmp_path):
    print("stability: gain above 1 up to the last frequency")
    path = write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 1e6, (1e9, 1e12)))
    with pytest.raises(rxmeasure.MeasureError, match="no unity-gain crossing"):
        margin_of(path)


def test_gain_below_one_fails(tmp_path):
    print("stability: gain never reaches 1")
    path = write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 0.5, (1e6, 1e9)))
    with pytest.raises(rxmeasure.MeasureError, match="never reaches 1"):
        margin_of(path)


@pytest.mark.parametrize("column", [1, 2, 3, 4])
def test_nan_fails(tmp_path, column):
    print(f"stability: NaN in column {column}")
    path = write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 1000, (1e6, 1e9)))
    lines = path.read_text().splitlines()
    row = lines[100].split()
    row[column] = "nan"
    lines[100] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxmeasure.MeasureError, match="NaN"):
        margin_of(path)


def test_nan_in_gain_array_fails():
    gain = loop_gain(FREQUENCY, 1000, (1e6, 1e9))
    gain[50] = complex(float("nan"), 0)
    with pytest.raises(rxmeasure.MeasureError, match="NaN"):
        rxmeasure.phase_margin(FREQUENCY, gain)


def test_missing_file_fails(tmp_path):
    print("stability: no data file")
    with pytest.raises(rxmeasure.MeasureError, match="missing"):
        margin_of(tmp_path / "loop.dat")


@pytest.mark.parametrize("fault", ["word", "short_row", "no_column", "empty", "falling_frequency"])
def test_garbled_file_fails(tmp_path, fault):
    print(f"stability: garbled data file, {fault}")
    path = write_loop(tmp_path / "loop.dat", loop_gain(FREQUENCY, 1000, (1e6, 1e9)))
    lines = path.read_text().splitlines()
    if fault == "word":
        lines[20] = lines[20].replace(lines[20].split()[2], "1.2e-3x")
    elif fault == "short_row":
        lines[20] = " ".join(lines[20].split()[:4])
    elif fault == "no_column":
        lines = [" ".join(line.split()[:4]) for line in lines]
    elif fault == "empty":
        lines = []
    else:
        lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rxmeasure.MeasureError):
        margin_of(path)


# Least over loops

@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_least_margin_either_order(tmp_path, order):
    loops = {"fast": (1000, (1e6, 1e9)), "slow": (300, (2e6, 2e8))}
    expected = {name: exact_margin(*loops[name])[0] for name in loops}
    assert expected["slow"] < expected["fast"] - 10
    for name in loops:
        write_loop(tmp_path / f"stability_{name}.dat", loop_gain(FREQUENCY, *loops[name]))
    report = rxmeasure.measure_stability(tmp_path, list(order))
    print(f"stability: loops in order {order}: {list(report.lines())}")
    assert report.ok
    assert abs(report.figure("phase_margin_deg") - expected["slow"]) < MARGIN_TOLERANCE
    assert abs(report.figure("fast_margin_deg") - expected["fast"]) < MARGIN_TOLERANCE
    assert rxmeasure.least_margin({name: expected[name] for name in order})[0] == "slow"


@pytest.mark.parametrize("order", [("good", "flat"), ("flat", "good")])
def test_loop_without_crossing_withholds_least(tmp_path, order):
    write_loop(tmp_path / "stability_good.dat", loop_gain(FREQUENCY, 1000, (1e6, 1e9)))
    write_loop(tmp_path / "stability_flat.dat", loop_gain(FREQUENCY, 0.5, (1e6, 1e9)))
    report = rxmeasure.measure_stability(tmp_path, list(order))
    print(f"stability: loops in order {order}: {list(report.lines())}")
    assert report.failures
    with pytest.raises(KeyError):
        report.figure("phase_margin_deg")


@pytest.mark.parametrize("position", [0, 1])
def test_least_margin_nan_fails(position):
    margins = [40.0, 60.0]
    margins[position] = float("nan")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.least_margin(dict(zip(("first", "second"), margins)))


def test_least_margin_of_nothing_fails():
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.least_margin({})


# Loop break in the netlist

def device_lines(text, cell):
    lines = stability.logical_lines(text)
    start, end = stability.find_subckt(lines, cell)
    return lines[start], {line.split()[0].lower(): line.split() for line in lines[start + 1:end]
                          if line.split() and not line.startswith("*")}


def test_break_moves_only_gates_on_sense_net():
    print("stability: break CMS in the test cells")
    text, moved = stability.break_cell((CASES / "stability_cells.spice").read_text(), "rx_preamp", "CMS")
    assert sorted(name.lower() for name in moved) == ["m7", "xsink1"]
    header, devices = device_lines(text, "rx_preamp")
    assert header.split()[-1] == stability.PORT

    # Check the moved and the untouched devices
    assert devices["xsink1"][:5] == ["XSINK1", "FN1", stability.PORT, "VSS", "VSS"]
    assert "ad=1" in devices["xsink1"] and "ps=4" in devices["xsink1"]
    assert devices["m7"][2] == stability.PORT
    for name in ("xsplit1", "xsplit2"):
        assert devices[name][2] == "VBN"
    assert devices["xrl1"][1] == "CMS"
    assert devices["c1"][1] == "CMS"
    assert devices["xcas1"][2] == "VCN"

    # Check the break and the replica gate load on CMS
    assert devices["lloop_break"][1:] == ["CMS", stability.PORT, stability.INDUCTOR]
    replica = devices["xsink1_replica"]
    assert replica[2] == "CMS" and replica[5:] == devices["xsink1"][5:]
    follower = {devices[name][1]: devices[name][3] for name in devices if name.startswith("e")}
    assert follower[replica[1]] == "FN1" and follower[replica[3]] == "VSS"
    assert devices["m7_replica"][2].lower() == "cms"
    assert follower[devices["m7_replica"][1]] == "fn2"

    # Leave the other cell alone
    assert device_lines(text, "rx_stage2")[1]["xtail"][2] == "VB"


def test_break_self_bias_gates():
    print("stability: break VB in the test cells")
    text, moved = stability.break_cell((CASES / "stability_cells.spice").read_text(), "rx_stage2", "VB")
    assert sorted(moved) == ["XHEAD", "XTAIL"]
    devices = device_lines(text, "rx_stage2")[1]
    assert devices["xleft"][1] == "VB"
    assert device_lines(text, "rx_preamp")[1]["xsink1"][2] == "CMS"


def test_break_without_sense_net_fails():
    print("stability: netlist without CMS")
    with pytest.raises(stability.BenchError, match="no MOSFET gate"):
        stability.break_cell((CASES / "stability_no_sense.spice").read_text(), "rx_preamp", "CMS")


def test_break_without_cell_fails():
    with pytest.raises(stability.BenchError, match="not found"):
        stability.break_cell((CASES / "stability_cells.spice").read_text(), "rx_bias", "VBN")


@pytest.mark.parametrize("cell, instance", [("rx_preamp", "xpre"), ("rx_stage2", "xstage2")])
def test_break_top_adds_port(cell, instance):
    print(f"stability: top level with a port on {cell}")
    text, found = stability.break_top(stability.TOP.read_text(), cell)
    assert found == instance
    lines = stability.logical_lines(text)
    header = next(line for line in lines if line.lower().startswith(".subckt lvds_rx"))
    assert header.split()[-1] == stability.PORT
    line = next(line for line in lines if line.split()[:1] == [instance])
    assert line.split()[-2:] == [stability.PORT, cell]



# Run the bench on a case netlist with a minimal header
def run_bench(tmp_path, netlist, **extra):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n.param vcm=0.85\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_NETLIST=str(CASES / netlist), **extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stability.py")], env=env,
                          capture_output=True, text=True, timeout=60)

def test_bench_without_sense_net_exits_non_zero(tmp_path):
    print("stability: bench on a netlist without CMS")
    done = run_bench(tmp_path, "stability_no_sense.spice")
    print(done.stderr)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
    assert "no MOSFET gate" in done.stderr


# Differential at the pins

PIN_DECK = """\
* pin drive into a stand-in termination of {ohms} ohm
VCM cm 0 0.85
{drive}
RTP RXP tap {half_ohms}
RTN RXN tap {half_ohms}
CTAP tap 0 1p
RTAP tap 0 1meg
.control
op
{pins}
.endc
.end
"""


def run_pins(tmp_path, vid_mv, ohms):
    drive, pins = stability.pin_drive(vid_mv)
    deck = tmp_path / "pins.sp"
    deck.write_text(PIN_DECK.format(ohms=ohms, drive=drive, half_ohms=ohms / 2, pins=pins))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.mark.parametrize("vid_mv, ohms", [(200, 100), (-200, 100), (200, 80), (-200, 130), (0, 100)])
def test_pin_drive_known_answer(tmp_path, vid_mv, ohms):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    output = run_pins(tmp_path, vid_mv, ohms)
    found = stability.pin_vid(output, vid_mv, "pins.sp")
    print(f"stability: {vid_mv} mV asked, {found:.4f} mV at the pins across {ohms} ohm")
    assert found == pytest.approx(vid_mv, abs=0.01)


def test_pin_drive_wrong_sign_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    output = run_pins(tmp_path, 200, 100)
    with pytest.raises(stability.BenchError, match="expected -200"):
        stability.pin_vid(output, -200, "pins.sp")


@pytest.mark.parametrize("output", ["", "pins: vid nan mV\n", "pins: vid 0.2x mV\n",
                                    "pins: vid 200 mV\npins: vid 200 mV\n", "pins: vid 200\n"])
def test_pin_vid_garbled_fails(output):
    print(f"stability: pin line {output!r}")
    with pytest.raises(stability.BenchError):
        stability.pin_vid(output, 200, "pins.sp")


@pytest.mark.parametrize("environ, expected", [({}, 0.0), ({"SIGNOFF_VID_MV": "200"}, 200.0),
                                                ({"SIGNOFF_VID_MV": "-200"}, -200.0)])
def test_vid_from_environment(environ, expected):
    assert stability.vid_from(environ) == expected


@pytest.mark.parametrize("text", ["", "two hundred", "nan", "inf"])
def test_vid_from_garbled_environment_fails(text):
    with pytest.raises(stability.BenchError, match="SIGNOFF_VID_MV"):
        stability.vid_from({"SIGNOFF_VID_MV": text})


def test_deck_carries_the_pin_drive(tmp_path):
    print("stability: deck at -200 mV on the test cells")
    netlist = (CASES / "stability_cells.spice").read_text()
    deck = stability.write_loop(tmp_path, tmp_path / "header.spice", netlist, "cmfb", "rx_preamp",
                                "CMS", -200.0)
    text = deck.read_text()
    assert "VHALFP sp cm DC -0.2" in text and "VHALFN cm sn DC -0.2" in text
    assert text.index("alter VHALFP") < text.index("ac dec")
    assert "* line inputs at vcm through 50 ohm, -200 mV at the pins" in text.splitlines()


def test_deck_at_zero_keeps_the_sources(tmp_path):
    netlist = (CASES / "stability_cells.spice").read_text()
    deck = stability.write_loop(tmp_path, tmp_path / "header.spice", netlist, "selfbias",
                                "rx_stage2", "VB")
    text = deck.read_text()
    assert "VHALFP sp cm DC 0\n" in text and "alter" not in text


def test_bench_with_garbled_vid_exits_non_zero(tmp_path):
    print("stability: bench with SIGNOFF_VID_MV garbled")
    done = run_bench(tmp_path, "stability_cells.spice", SIGNOFF_VID_MV="200mv")
    print(done.stderr)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
    assert "SIGNOFF_VID_MV" in done.stderr
    assert not list(tmp_path.glob("*.log"))
