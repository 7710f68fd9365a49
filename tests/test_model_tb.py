"""Model testbench tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "lvds_rx_model.sv"
BENCH = ROOT / "model" / "tb_lvds_rx_model.sv"
TABLE = ROOT / "tests" / "cases" / "model_table.txt"
CHECK = re.compile(r"^(PASS|FAIL) ", re.MULTILINE)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("model") / "tb_lvds_rx_model.vvp"
    print("model bench: compiling")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(bench, table):
    result = subprocess.run(["vvp", "-n", str(bench), f"+table={table}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_known_answers(bench):
    print("model bench: table of known answers")
    code, output = run(bench, TABLE)
    print(output)
    checks = CHECK.findall(output)
    assert code == 0
    assert checks and set(checks) == {"PASS"}
    assert len(checks) >= 38
    assert re.search(r"^\d+ passed, 0 failed$", output, re.MULTILINE)


def test_wrong_table_fails_the_checks(bench, tmp_path):
    print("model bench: a rise delay 10 ps off must fail")
    table = tmp_path / "table.txt"
    table.write_text(TABLE.read_text().replace("rise_ps 0      500 600 700",
                                               "rise_ps 0      500 610 700"))
    code, output = run(bench, table)
    assert code != 0
    assert "FAIL rise at a table point" in output


def test_memory_sign_flipped_fails_the_checks(bench, tmp_path):
    print("model bench: memory rows of the wrong sign must fail")
    table = tmp_path / "table.txt"
    text = garble(TABLE.read_text(), "mem_rise_ps -20 -40 -40", "mem_rise_ps 20 40 40")
    table.write_text(garble(text, "mem_fall_ps -10 -16 -16", "mem_fall_ps 10 16 16"))
    code, output = run(bench, table)
    assert code != 0
    assert "FAIL rise one memory UI after a fall" in output
    assert "FAIL fall one memory UI after a rise" in output


def test_memory_rows_swapped_fail_the_checks(bench, tmp_path):
    print("model bench: rise and fall memory rows swapped must fail")
    table = tmp_path / "table.txt"
    text = garble(TABLE.read_text(), "mem_rise_ps -20 -40 -40", "mem_fall_ps -20 -40 -40")
    table.write_text(garble(text, "mem_fall_ps -10 -16 -16", "mem_rise_ps -10 -16 -16"))
    code, output = run(bench, table)
    assert code != 0
    assert "FAIL rise one memory UI after a fall" in output
    assert "FAIL fall one memory UI after a rise" in output


def garble(text, old, new):
    assert old in text, f"{old!r} is not in the table"
    return text.replace(old, new, 1)


BROKEN = {
    "value missing": ("offset_mv 0 0 3", "offset_mv 0 0", "offset_mv has 2 values"),
    "value extra": ("fall_ps 1      300 700 800", "fall_ps 1      300 700 800 900", "fall_ps 1 has 4 values"),
    "key missing": ("wake_ns 300.0\n", "", "wake_ns is missing"),
    "level line missing": ("od_fall_mv 1   10 10 10\n", "", "od_fall_mv 1 is missing"),
    "levels share an overdrive": ("od_rise_mv 1   90 10 10", "od_rise_mv 1   100 10 10", "share the overdrive"),
    "unknown key": ("vdd_v 1.8", "vdd_volts 1.8", "unknown key 'vdd_volts'"),
    "not a number": ("rise_ps 1      700 800 900", "rise_ps 1      700 8o0 900", "'8o0' is not a number"),
    "key twice": ("lookahead_ps 200", "lookahead_ps 200\nlookahead_ps 100", "given twice"),
    "common mode descending": ("vcm_v 0.25 0.85 1.45", "vcm_v 0.25 1.45 0.85", "not ascending"),
    "memory time missing": ("mem_tau_ps 1500\n", "", "mem_tau_ps is missing"),
    "memory time zero": ("mem_tau_ps 1500", "mem_tau_ps 0", "mem_tau_ps must be positive"),
    "memory time negative": ("mem_tau_ps 1500", "mem_tau_ps -1500", "mem_tau_ps must be positive"),
    "memory UI missing": ("mem_ui_ps 1666.67\n", "", "mem_ui_ps is missing"),
    "memory UI zero": ("mem_ui_ps 1666.67", "mem_ui_ps 0", "mem_ui_ps must be positive"),
    "memory row missing": ("mem_fall_ps -10 -16 -16\n", "", "mem_fall_ps is missing"),
    "memory value missing": ("mem_rise_ps -20 -40 -40", "mem_rise_ps -20 -40", "mem_rise_ps has 2 values"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_garbled_table_stops_the_model(bench, tmp_path, case):
    old, new, message = BROKEN[case]
    print(f"model bench: garbled table, {case}")
    table = tmp_path / "table.txt"
    table.write_text(garble(TABLE.read_text(), old, new))
    code, output = run(bench, table)
    assert code != 0
    assert "FATAL" in output and message in output
    assert "PASS" not in output


def test_missing_table_stops_the_model(bench, tmp_path):
    print("model bench: table that does not exist")
    code, output = run(bench, tmp_path / "none.txt")
    assert code != 0
    assert "cannot read table" in output
