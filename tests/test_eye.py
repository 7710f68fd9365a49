"""Model eye measurement tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))
import eye  # noqa: E402

PS = 1e-12
UI = 1e-6 / 600
T0 = 385e-9
BITS = 600
FLIGHT = 700 * PS
RISE = 450 * PS
FALL = 470 * PS


def edges_of(pattern):
    previous = np.concatenate(([0], pattern[:-1]))
    index = np.flatnonzero(pattern != previous)
    return index, pattern[index]


def write_run(path, corner="tt", order=7, bits=BITS, rise=RISE, fall=FALL, late=None,
              invert=False, end=None, drop=None, extra_lines=(), pattern=None):
    """A run file whose OUT edges follow each transmitted edge after the
    flight, plus rise or fall, plus late[k] for the k-th edge."""
    pattern = eye.prbs(order, bits) if pattern is None else pattern
    index, levels = edges_of(pattern)
    lines = ["# synthetic eye run", f"corner {corner}", f"prbs {order}", f"bits {bits}",
             f"ui_s {UI:.15e}", f"t0_s {T0:.15e}", "step_s 1e-11", "vcm_v 0.85", "vid_mv 200",
             "ripple_mv 100", "vdd_v 1.8", "pattern " + "".join(str(int(b)) for b in pattern)]
    for k, (position, level) in enumerate(zip(index, levels)):
        pin = T0 + position * UI + FLIGHT
        lines.append(f"p {pin:.15e} {1 if level else -1}")
        for step in range(-5, 6):
            lines.append(f"w {pin + step * 20 * PS:.15e} {0.04 * step * (1 if level else -1):.6f}")
        if drop is not None and k in drop:
            continue
        delay = (rise if level else fall) + (late or {}).get(k, 0.0)
        out_level = (1 - level) if invert else level
        lines.append(f"o {pin + delay:.15e} {out_level}")
    lines.extend(extra_lines)
    finish = T0 + (bits + 4) * UI if end is None else end
    lines.append(f"end_s {finish:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path):
    return eye.measure(eye.read_run(path))


def test_prbs_matches_the_link_stimulus():
    print("eye: PRBS7 of tools/eye.py against benches/make_patterns.py")
    sys.path.insert(0, str(ROOT / "benches"))
    from make_patterns import prbs7
    assert eye.prbs(7, 300).tolist() == prbs7(300)
    bits = eye.prbs(15, 2 ** 15 + 10)
    assert bits[:10].tolist() == bits[2 ** 15 - 1:2 ** 15 + 9].tolist()
    assert 2 * np.sum(bits[:2 ** 15 - 1]) == 2 ** 15


def test_clean_run_known_answer(tmp_path):
    print("eye: rise 450 ps and fall 470 ps after a 700 ps flight")
    figures = measure(write_run(tmp_path / "run.txt"))
    index, levels = edges_of(eye.prbs(7, BITS))
    rises = int(np.sum(levels == 1))
    falls = levels.size - rises
    latency = FLIGHT + (rises * RISE + falls * FALL) / (rises + falls)
    print(f"eye: {figures}")
    assert figures["jitter_pp_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["eye_opening_ps"] == pytest.approx(1e12 * UI - 20.0, abs=0.01)
    assert figures["latency_ps"] == pytest.approx(1e12 * latency, abs=0.01)
    assert figures["tpd_ps"] == pytest.approx(1e12 * (latency - FLIGHT), abs=0.01)
    assert figures["bit_errors"] == 0
    assert figures["unmatched_edges"] == 0


def test_late_edge_in_either_direction(tmp_path):
    print("eye: one edge 300 ps late, then one 300 ps early")
    late = measure(write_run(tmp_path / "late.txt", rise=RISE, fall=RISE, late={40: 300 * PS}))
    early = measure(write_run(tmp_path / "early.txt", rise=RISE, fall=RISE, late={40: -300 * PS}))
    assert late["jitter_pp_ps"] == pytest.approx(300.0, abs=0.01)
    assert early["jitter_pp_ps"] == pytest.approx(300.0, abs=0.01)
    assert late["bit_errors"] == 0 and early["bit_errors"] == 0


def test_edge_past_the_sampler_is_a_bit_error(tmp_path):
    print("eye: one edge 1.2 UI late is read wrong by the sampler")
    figures = measure(write_run(tmp_path / "run.txt", rise=RISE, fall=RISE, late={40: 1.2 * UI}))
    assert figures["bit_errors"] == 1
    assert figures["unmatched_edges"] == 2


def test_inverted_out_fails(tmp_path):
    print("eye: OUT inverted against the pattern")
    with pytest.raises(eye.EyeError, match="alternate from low"):
        measure(write_run(tmp_path / "run.txt", invert=True))


def test_run_that_stops_early_counts_missing_bits(tmp_path):
    print("eye: run ends 10 bits before the last sample")
    figures = measure(write_run(tmp_path / "run.txt", end=T0 + (BITS - 10) * UI + FLIGHT + RISE))
    assert figures["bit_errors"] == 10


def test_dropped_pulse_costs_its_bits(tmp_path):
    print("eye: a receiver that drops one pulse")
    index, _ = edges_of(eye.prbs(7, BITS))
    figures = measure(write_run(tmp_path / "run.txt", drop={40, 41}))
    assert figures["unmatched_edges"] == 2
    assert figures["bit_errors"] == index[41] - index[40]


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_report_picks_the_smallest_eye(tmp_path, order):
    print(f"eye: report over two corners in order {order}")
    runs = [write_run(tmp_path / "wide.txt", corner="ff_cold", late={3: 10 * PS}),
            write_run(tmp_path / "narrow.txt", corner="ss_hot", late={3: 90 * PS})]
    paths = [runs[i] for i in order]
    markdown = tmp_path / "doc" / "eyes.md"
    image = tmp_path / "doc" / "images" / "eye.png"
    assert eye.main(["report", *map(str, paths), "--markdown", str(markdown), "--image", str(image)]) == 0
    text = markdown.read_text()
    assert "(ss_hot, PRBS7)" in text
    assert "images/eye.png" in text
    assert "| ss_hot | PRBS7 | 1.80 | 600 | " in text
    assert "No figure here comes from a transistor run" in text
    assert 0 < image.stat().st_size < 150_000
    worst_run, worst_figures = eye.worst([(eye.read_run(p), measure(p)) for p in paths])
    assert worst_run.corner == "ss_hot"
    assert worst_figures["jitter_pp_ps"] == pytest.approx(20.0 + 90.0, abs=0.01)


def test_report_refuses_runs_of_other_settings(tmp_path):
    print("eye: report over runs at two common modes")
    first = write_run(tmp_path / "first.txt")
    second = write_run(tmp_path / "second.txt", corner="ss_cold")
    second.write_text(second.read_text().replace("vcm_v 0.85", "vcm_v 1.45"))
    markdown = tmp_path / "eyes.md"
    code = eye.main(["report", str(first), str(second), "--markdown", str(markdown),
                     "--image", str(tmp_path / "eye.png")])
    assert code != 0
    assert not markdown.exists()


GARBLED = {
    "not a number": lambda text: text.replace("ui_s ", "ui_s x", 1),
    "no end": lambda text: text[:text.index("end_s")],
    "unknown line": lambda text: text.replace("vcm_v 0.85", "vcm_v 0.85\nq 1 2", 1),
    "short edge line": lambda text: text.replace("\no ", "\no 1\no ", 1),
    "header missing": lambda text: text.replace("ui_s", "# ui_s", 1),
    "pattern not PRBS": lambda text: text.replace("pattern 000000", "pattern 100000", 1),
    "pattern too short": lambda text: text.replace("bits 600", "bits 601", 1),
    "edges out of order": lambda text: text + "o 1e-9 1\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_run_fails(tmp_path, case):
    print(f"eye: garbled run, {case}")
    path = write_run(tmp_path / "run.txt")
    garbled = GARBLED[case](path.read_text())
    assert garbled != path.read_text()
    path.write_text(garbled)
    with pytest.raises(eye.EyeError):
        measure(path)
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "measure", str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FAIL" in result.stderr


def test_missing_run_fails(tmp_path):
    print("eye: run file that does not exist")
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "measure", str(tmp_path / "none.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    code = eye.main(["report", str(tmp_path / "none.txt"), "--markdown", str(tmp_path / "eyes.md"),
                     "--image", str(tmp_path / "eye.png")])
    assert code != 0
    assert not (tmp_path / "eyes.md").exists()
