"""Finger merge tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

FLAT = (CASES / "merge_flat.spice").read_text()


def devices(text):
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            values = dict(field.split("=") for field in fields[6:])
            result[tuple(fields[1:5])] = result.get(tuple(fields[1:5]), []) + [
                {key: float(value) for key, value in values.items()}]
    return result


def run(tmp_path, flat=FLAT, schematic=None):
    flat_path = tmp_path / "flat.spice"
    flat_path.write_text(flat)
    output = tmp_path / "merged.spice"
    command = [sys.executable, str(ROOT / "tools" / "merge_fingers.py"), "pair", str(flat_path),
               str(schematic or CASES / "merge_schematic.spice"), str(output)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def test_three_fingers_in_either_order_become_one_device(tmp_path):
    print("merge: three fingers, one of them with drain and source swapped")
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(output.read_text())
    pair = [device for device in merged[("OUT", "INP", "TAIL", "VSS")] if device["nf"] == 3]
    assert len(pair) == 1
    device = pair[0]
    assert device["w"] == pytest.approx(6) and device["nf"] == 3 and device["l"] == pytest.approx(0.15)
    # the swapped finger's source area counts as drain
    assert device["ad"] == pytest.approx(0.5 + 0.3 + 0.5)
    assert device["as"] == pytest.approx(0.25 + 0.4 + 1000)
    assert device["pd"] == pytest.approx(3 + 2.2 + 3)
    assert device["ps"] == pytest.approx(2 + 2.5 + 2)


def test_other_gates_widths_and_lengths_stay_apart(tmp_path):
    print("merge: a finger of another gate, width or length is not merged")
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ("MID", "INN", "TAIL", "VSS") in devices(text)
    widths = sorted(device["w"] for device in devices(text)[("OUT", "INP", "TAIL", "VSS")])
    assert widths == [1, 2, 6]
    fingers = [line for line in text.splitlines() if " OUT INP TAIL VSS " in line]
    assert len(fingers) == 3
    assert any("w=1 " in line and "nf=1" in line for line in fingers)
    assert any("l=0.3 " in line for line in fingers)


def test_dummies_resistors_and_capacitors_are_kept(tmp_path):
    print("merge: shorted dummies stay single, other elements pass through")
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert len(devices(text)[("TAIL", "TAIL", "TAIL", "VSS")]) == 2
    assert "X8 MID INN VSS sky130_fd_pr__res_high_po_1p41 l=9.5" in text
    assert "C0 OUT VSS 1.5f" in text
    assert ".subckt pair INP INN OUT TAIL VSS" in text
    assert "M=" not in text and " m=" not in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("w=2 l=0.15\nX2", "w=2 l=0.15 M=2\nX2"), "already multiplied"),
    (lambda text: text.replace("ad=0.4 pd=2.5", "pd=2.5"), "missing ad"),
    (lambda text: text.replace("as=1k", "as=lots"), "unreadable value"),
    (lambda text: text.replace(".ends\n", ""), "no complete subcircuit"),
    (lambda text: text.replace("C0 OUT VSS 1.5f", "V0 OUT VSS 1.5"), "unexpected element"),
    (lambda text: "", "no complete subcircuit"),
    (lambda text: text.replace("INP INN OUT TAIL VSS\n", "INN INP OUT TAIL VSS\n", 1), "differ from the schematic"),
])
def test_garbled_input_fails(tmp_path, change, message):
    print(f"merge: garbled input must fail with '{message}'")
    result, output = run(tmp_path, change(FLAT))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_files_fail(tmp_path):
    print("merge: a missing netlist or subcircuit fails")
    result, output = run(tmp_path, schematic=tmp_path / "none.spice")
    assert result.returncode != 0 and not output.exists()
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends\n")
    result, output = run(tmp_path, schematic=other)
    assert result.returncode != 0 and "no subcircuit pair" in result.stderr


def test_merged_names_never_repeat_a_passive_name(tmp_path):
    print("merge: the resistor keeps X8 and every merged device is named XM")
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in output.read_text().splitlines() if line and line[0] in "XC"]
    names = [fields[0].lower() for fields in lines]
    assert len(names) == len(set(names))
    assert "x8" in names
    assert all(fields[0].startswith("XM") for fields in lines if "fet" in " ".join(fields))


def test_floating_marker_is_dropped(tmp_path):
    print("merge: Magic's **FLOATING marker leaves the capacitor line")
    result, output = run(tmp_path, flat=FLAT.replace("C0 OUT VSS 1.5f", "C0 OUT VSS 1.5f **FLOATING"))
    assert result.returncode == 0, result.stderr
    assert "C0 OUT VSS 1.5f" in output.read_text().splitlines()
    assert "FLOATING" not in output.read_text()


def test_clashing_passive_names_fail(tmp_path):
    print("merge: two passives of one name fail")
    result, _ = run(tmp_path, flat=FLAT.replace("C0 OUT VSS 1.5f", "C0 OUT VSS 1.5f\nC0 MID VSS 2f"))
    assert result.returncode != 0 and "clash" in result.stderr
