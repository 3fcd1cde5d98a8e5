"""Tests of the reference sweep's record and of the rows that read it."""
from __future__ import annotations

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.power_detector import reference  # noqa: E402
from tekmatchcell.measure.ngspice import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("detector_post", ROOT / "benches" / "detector_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

GOOD = "# a reference\nlog_error_db = 1.02\ndr_db = 22.4\nmdp_dbm = -17.6\n"


def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "detector_reference.txt"
    path.write_text(text)
    return path


def test_the_reference_reads_its_three_figures(tmp_path):
    assert post.read_reference(_write(tmp_path, GOOD)) == {"log_error_db": 1.02, "dr_db": 22.4, "mdp_dbm": -17.6}


@pytest.mark.parametrize("text, message", [
    (None, "no reference sweep"),
    (GOOD.replace("22.4", "twenty"), "line 3"),
    (GOOD.replace("dr_db = 22.4", "dr_db 22.4"), "line 3"),
    (GOOD.replace("22.4", "inf"), "line 3"),
    (GOOD.replace("mdp_dbm = -17.6\n", ""), "no mdp_dbm"),
])
def test_a_missing_or_garbled_reference_fails(tmp_path, text, message):
    path = tmp_path / "detector_reference.txt" if text is None else _write(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        post.read_reference(path)


@pytest.mark.parametrize("bench, distance", [
    ({"log_error_db": 1.05, "dr_db": 22.2, "mdp_dbm": -17.4}, (0.03, 0.2, 0.2)),
    ({"log_error_db": 0.99, "dr_db": 22.6, "mdp_dbm": -17.8}, (0.03, 0.2, 0.2)),
])
def test_each_distance_is_taken_either_way_round(bench, distance):
    reference_figures = {"log_error_db": 1.02, "dr_db": 22.4, "mdp_dbm": -17.6}
    got = post.against_reference(bench, reference_figures)
    assert (got["cut_log_error_db"], got["cut_range_db"], got["cut_mdp_db"]) == pytest.approx(distance)


@pytest.mark.parametrize("process, temp, at", [("tt", "27", True), ("tt", "27.0", True), ("ss", "27", False),
                                               ("tt", "-40", False), ("ff", "warm", False)])
def test_the_reference_condition_is_tt_at_27_c(monkeypatch, process, temp, at):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert post.at_reference_condition() is at


def test_a_garbled_temperature_at_tt_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        post.at_reference_condition()


def _sweep_case(folder: Path) -> Path:
    for name in ("detector_sweep.txt", "detector_points.txt", "detector_window.txt", "detector_rectifier.txt"):
        shutil.copy(CASES / name, folder / name)
    (folder / "run.log").write_text("")
    return folder


def test_the_sweep_prints_its_distance_from_the_reference_only_at_tt_27_c(tmp_path, monkeypatch):
    # the linear fixture gives log_error 0 dB, range 35 dB and mdp -30 dBm
    print("post sweep on the linear fixture against a reference of 0.03 dB, 34.9 dB, -29.85 dBm")
    monkeypatch.setattr(post, "REFERENCE", _write(tmp_path, "log_error_db = 0.03\ndr_db = 34.9\nmdp_dbm = -29.85\n"))
    folder = _sweep_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = post.sweep_with_reference(folder)
    assert figures["cut_log_error_db"] == pytest.approx(0.03, abs=1e-9)
    assert figures["cut_range_db"] == pytest.approx(0.1)
    assert figures["cut_mdp_db"] == pytest.approx(0.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert "cut_log_error_db" not in post.sweep_with_reference(folder)


def test_the_committed_reference_is_readable():
    figures = post.read_reference(post.REFERENCE)
    assert set(figures) == set(post.REFERENCE_FIGURES)


# The record's generator

def _post_log(folder: Path, condition: str, text: str) -> None:
    run = folder / condition / "spec" / "sweep" / reference.CONDITIONS[condition]
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_the_generator_writes_tt_and_notes_ss(tmp_path):
    _post_log(tmp_path, "tt", "log_error_db = 1.02\ndr_db = 22.4\nmdp_dbm = -17.6\npower_mw = 0.6\n")
    _post_log(tmp_path, "ss", "log_error_db = 0.91\ndr_db = 22.7\nmdp_dbm = -18.2\n")
    out = tmp_path / "record.txt"
    reference.main(tmp_path, out)
    figures = post.read_reference(out)
    assert figures == {"log_error_db": 1.02, "dr_db": 22.4, "mdp_dbm": -17.6}
    assert "log_error_db = 0.91" in out.read_text().splitlines()[4]


@pytest.mark.parametrize("ss_text, message", [(None, "missing"), ("log_error_db = 0.91\ndr_db = 22.7\n", "no mdp_dbm"),
                                              ("log_error_db = x\ndr_db = 22.7\nmdp_dbm = -18\n", "can't read")])
def test_the_generator_refuses_a_missing_or_garbled_run(tmp_path, ss_text, message):
    _post_log(tmp_path, "tt", "log_error_db = 1.02\ndr_db = 22.4\nmdp_dbm = -17.6\n")
    if ss_text is not None:
        _post_log(tmp_path, "ss", ss_text)
    with pytest.raises(SystemExit, match=message):
        reference.main(tmp_path, tmp_path / "record.txt")
