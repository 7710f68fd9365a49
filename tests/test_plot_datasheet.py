"""Datasheet plot input tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
from rxmeasure import MeasureError  # noqa: E402


def write_cmsweep(folder, lines):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("rxmeasure: cmsweep: measuring\n" + "\n".join(lines) + "\n")


def test_cmsweep_delays_known_answer(tmp_path):
    write_cmsweep(tmp_path / "tt", ["tpd_rise_cm1450_ps = 700", "tpd_fall_cm1450_ps = 650",
                                    "errors_cm250 = 0", "tpd_rise_cm250_ps = 600",
                                    "tpd_fall_cm250_ps = 640"])
    vcm, rise, fall = plot_datasheet.cmsweep_delays(tmp_path / "tt")
    assert vcm.tolist() == [0.25, 1.45]
    assert rise.tolist() == [600, 700]
    assert fall.tolist() == [640, 650]


def test_cmsweep_delays_missing_fall_fails(tmp_path):
    write_cmsweep(tmp_path / "tt", ["tpd_rise_cm250_ps = 600"])
    with pytest.raises(MeasureError, match="lacks a rise or a fall"):
        plot_datasheet.cmsweep_delays(tmp_path / "tt")


def test_cmsweep_delays_garbled_fails(tmp_path):
    write_cmsweep(tmp_path / "tt", ["tpd_rise_cm250_ps = 6x0", "tpd_fall_cm250_ps = 640"])
    with pytest.raises(MeasureError):
        plot_datasheet.cmsweep_delays(tmp_path / "tt")


def test_cmsweep_delays_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plot_datasheet.cmsweep_delays(tmp_path / "tt")


def test_offset_samples_by_corner(tmp_path):
    for name, value in (("tt_vcm_0.25_sample_1", 1.5), ("tt_vcm_0.85_sample_2", -2.0),
                        ("ss_cold_vcm_0.25_sample_1", 4.25)):
        folder = tmp_path / "offset" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"noise\nvos_mv = {value}\n")
    samples = plot_datasheet.offset_samples(tmp_path)
    assert sorted(samples["tt"].tolist()) == [-2.0, 1.5]
    assert samples["ss_cold"].tolist() == [4.25]


def test_offset_samples_missing_figure_fails(tmp_path):
    folder = tmp_path / "offset" / "tt_vcm_0.25_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(MeasureError, match="no vos_mv"):
        plot_datasheet.offset_samples(tmp_path)
