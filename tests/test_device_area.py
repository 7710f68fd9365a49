"""Device area bench tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import device_area  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "device_area_cells.spice").read_text()
RAIL_AREA = 2 * 4.1 + 100 * 4 + 2 * 30 * 20


def test_rail_area_is_the_sum_of_its_devices():
    print("device_area: resistor, MOS gate and two MIM units")
    area, count = device_area.cell_area(CELLS, "rx_rail")
    assert count == 3
    assert area == pytest.approx(RAIL_AREA)


def test_other_cells_do_not_count():
    print("device_area: the neighbour's resistor stays out, in either order")
    rail_first = CELLS.split(".subckt rx_rail")[1]
    swapped = ".subckt rx_rail" + rail_first + "\n" + CELLS.split(".subckt rx_rail")[0]
    assert device_area.cell_area(swapped, "rx_rail")[0] == pytest.approx(RAIL_AREA)
    assert device_area.cell_area(CELLS, "rx_term")[0] == pytest.approx(4 * 4.1)


def test_multiplier_counts():
    print("device_area: m=2 doubles a device")
    text = CELLS.replace("w=2 l=4.1 m=1", "w=2 l=4.1 m=2")
    assert device_area.cell_area(text, "rx_rail")[0] == pytest.approx(RAIL_AREA + 2 * 4.1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rx_rail", "rx_other"), "no subcircuit rx_rail"),
    (lambda text: text.replace("XCM VDDL VSS sky130_fd_pr__cap_mim_m3_1", "CCM VDDL VSS 1p"), "not a kit device"),
    (lambda text: text.replace("l=4 w=100", "l=4 w=lots"), "unreadable value"),
    (lambda text: text.replace("l=4 w=100", "w=100"), "no W or L"),
    (lambda text: text.replace("sky130_fd_pr__res_generic_po w=2", "mystery_res w=2"), "not one kit device"),
    (lambda text: text.split(".subckt rx_rail")[0] + ".subckt rx_rail VDD VDDL VSS\n.ends\n",
     "has no device"),
])
def test_garbled_netlist_fails(change, message):
    print(f"device_area: must fail with '{message}'")
    with pytest.raises(device_area.AreaError, match=message):
        device_area.cell_area(change(CELLS), "rx_rail")


def test_command_prints_the_figure_and_fails_without_a_netlist(tmp_path):
    print("device_area: the command on a file, and on a missing one")
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "device_area.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.strip().split(" = ")[1])
    assert done.stdout.startswith("rx_rail_um2 = ") and value == pytest.approx(RAIL_AREA)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "device_area.py"),
                           str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
