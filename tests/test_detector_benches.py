"""Tests of the power detector benches' post script."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "detector_post.py"

# The fixture tables, named as the decks write them. The sweep case has 36 points of 30 ns
# with a 1 ns "RF period" and tau_max of 1 ns; y = 15 mV/dB * (Pin + 31 dBm), exactly
# linear; the supply draws 100 uA + 1 uA per point; at Pin <= -24 dBm the gate swings
# with the amplitude that makes y 0.9 times the square-law prediction.
SWEEP_TABLES = ("detector_sweep.txt", "detector_points.txt", "detector_window.txt", "detector_rectifier.txt")
STEP_TABLES = ("detector_step.txt", "detector_step_schedule.txt")
SERVO_TABLES = ("detector_servo.txt", "detector_servo_schedule.txt")
SERVO_LOG = "overshoot_pct_meas = 25.0001\nsettle_ns_meas = 28.4\nstep_mv_meas = 6.0\n"


def _case(folder: Path, tables: tuple[str, ...], log: str = "") -> Path:
    for name in tables:
        shutil.copy(CASES / name, folder / name)
    (folder / "run.log").write_text(log)
    return folder


def _post(folder: Path, bench: str, vdd: str = "1.8") -> subprocess.CompletedProcess:
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(POST), bench], capture_output=True, text=True, env=env, cwd=ROOT)


def _figures(done: subprocess.CompletedProcess) -> dict[str, str]:
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def _rewrite_y(path: Path, change) -> None:
    """Replace Vdet in a sweep trace by Vref + change(time, y)."""
    rows = []
    for line in path.read_text().splitlines():
        words = [float(word) for word in line.split()]
        words[1] = words[3] + change(words[0], words[1] - words[3])
        rows.append(" ".join(f"{word: .10e}" for word in words))
    path.write_text("\n".join(rows) + "\n")


# Sweep

@pytest.mark.parametrize("bench", ["sweep", "loaded"])
def test_sweep_figures_of_a_linear_response(tmp_path, bench):
    print(f"post {bench} on the linear fixture")
    figures = _figures(_post(_case(tmp_path, SWEEP_TABLES), bench))
    assert float(figures["log_error_db"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["dr_db"]) == pytest.approx(35.0)
    assert float(figures["mdp_dbm"]) == pytest.approx(-30.0)
    assert float(figures["slope_mv_per_db"]) == pytest.approx(15.0)
    assert figures["unsettled"] == "0"
    # y = 15 mV/dB (Pin + 31 dBm) is 195 mV at the window's start, -18 dBm
    assert float(figures["y18_mv"]) == pytest.approx(195.0, rel=1e-6)


def test_quiescent_output_is_the_first_sample(tmp_path):
    print("post sweep reads Vq from the operating point at t = 0")
    folder = _case(tmp_path, SWEEP_TABLES)
    trace = (folder / "detector_sweep.txt").read_text().splitlines()
    first = float(trace[0].split()[1])
    figures = _figures(_post(folder, "sweep"))
    assert float(figures["vq_v"]) == pytest.approx(first, rel=1e-9)


def test_power_by_hand(tmp_path):
    # by hand: the largest mean current is 100 uA + 35 * 1 uA = 135 uA, at +5 dBm;
    # 1.8 V * 135 uA = 0.243 mW
    figures = _figures(_post(_case(tmp_path, SWEEP_TABLES), "sweep"))
    assert float(figures["power_mw"]) == pytest.approx(0.243, rel=1e-9)


def test_squarelaw_ratio_by_hand(tmp_path):
    # by hand at -30 dBm: Iq = 15 uA and Vq = 0.6 V give M Rout = 40 kohm;
    # d2Id/dVgs2 = (14.515625 - 2 * 15 + 15.515625) uA / (5 mV)^2 = 1.25e-3 A/V^2;
    # Vm = 36.515 mV gives 40e3 * 0.25 * 1.25e-3 * Vm^2 = 16.667 mV against y = 15 mV: 0.9.
    # Every point at or below -24 dBm has the same ratio, so the least-squares one is 0.9.
    figures = _figures(_post(_case(tmp_path, SWEEP_TABLES), "sweep"))
    assert float(figures["squarelaw_ratio"]) == pytest.approx(0.9, rel=1e-6)


def test_a_doubled_curvature_halves_the_squarelaw_ratio(tmp_path):
    folder = _case(tmp_path, SWEEP_TABLES)
    table = folder / "detector_rectifier.txt"
    rows = [[float(word) for word in line.split()] for line in table.read_text().splitlines()]
    for row, change in zip(rows, (1.5625e-8, 0.0, 1.5625e-8)):
        row[1] += change
    table.write_text("\n".join(" ".join(f"{word: .10e}" for word in row) for row in rows) + "\n")
    assert float(_figures(_post(folder, "sweep"))["squarelaw_ratio"]) == pytest.approx(0.45, rel=1e-6)


def test_the_squarelaw_ratio_takes_no_point_above_minus_29_dbm(tmp_path):
    # y halved at -28 to -24 dBm (points 2 to 6, 60 to 210 ns) leaves the ratio at 0.9
    folder = _case(tmp_path, SWEEP_TABLES)
    _rewrite_y(folder / "detector_sweep.txt", lambda time, y: y / 2 if 60e-9 < time <= 210e-9 else y)
    assert float(_figures(_post(folder, "sweep"))["squarelaw_ratio"]) == pytest.approx(0.9, rel=1e-6)


def test_the_squarelaw_ratio_takes_the_point_at_minus_29_dbm(tmp_path):
    # y halved at -29 dBm only: predicted 16.667 and 33.333 mV against y 15 and 15 mV, so the
    # least-squares ratio is (16.667 * 15 + 33.333 * 15) / (16.667^2 + 33.333^2) = 0.54
    folder = _case(tmp_path, SWEEP_TABLES)
    _rewrite_y(folder / "detector_sweep.txt", lambda time, y: y / 2 if 30e-9 < time <= 60e-9 else y)
    assert float(_figures(_post(folder, "sweep"))["squarelaw_ratio"]) == pytest.approx(0.54, rel=1e-3)


def test_the_two_paths_are_compared_point_by_point(tmp_path):
    # the fixture's meas column is 0.02 mV high at -10 dBm, and its log error 0.01 dB high
    # at -5 dBm
    figures = _figures(_post(_case(tmp_path, SWEEP_TABLES), "sweep"))
    assert float(figures["y_twice_mv"]) == pytest.approx(0.02, rel=1e-6)
    assert float(figures["log_error_twice_db"]) == pytest.approx(0.01, rel=1e-6)


def test_an_unsettled_point_is_counted_and_voids_its_windows(tmp_path):
    # y starts 10 mV high and reaches its level at 10 ns: the early window of the first
    # point (7 to 27 ns) is 0.225 mV above its late one (10 to 30 ns)
    folder = _case(tmp_path, SWEEP_TABLES)
    _rewrite_y(folder / "detector_sweep.txt", lambda time, y: y + 10e-3 if time == 0 else y)
    figures = _figures(_post(folder, "sweep"))
    assert figures["unsettled"] == "1"
    assert float(figures["dr_db"]) == pytest.approx(34.0)
    assert float(figures["mdp_dbm"]) == pytest.approx(-29.0)


def test_no_wide_window_prints_no_mdp(tmp_path):
    # every other point 30 % high: no window of three or more points stays within 1 dB
    folder = _case(tmp_path, SWEEP_TABLES)
    _rewrite_y(folder / "detector_sweep.txt", lambda time, y: y * (1.3 if int(time / 30e-9) % 2 else 1.0))
    figures = _figures(_post(folder, "sweep"))
    assert figures["mdp_dbm"] == "none"
    assert float(figures["dr_db"]) < 18.0


def test_a_supply_that_is_not_a_number_fails(tmp_path):
    done = _post(_case(tmp_path, SWEEP_TABLES), "sweep", vdd="")
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


# Offset

def test_offset_and_its_difference_from_meas(tmp_path):
    # by hand, at the end of the ramp's transient: 1000 * (0.6015 - 0.6) = 1.5 mV
    figures = _figures(_post(_case(tmp_path, ("detector_offset.txt",), "offset_mv_meas = 1.5001\n"), "offset"))
    assert float(figures["offset_mv"]) == pytest.approx(1.5, abs=1e-9)
    assert float(figures["offset_twice_mv"]) == pytest.approx(1e-4, abs=1e-9)


def test_a_garbled_offset_table_fails(tmp_path):
    folder = _case(tmp_path, ("detector_offset.txt",), "offset_mv_meas = 1.5\n")
    (folder / "detector_offset.txt").write_text(" 3.0e-06  6.015e-01  3.0e-06\n")
    done = _post(folder, "offset")
    assert done.returncode != 0 and "columns" in done.stderr


def test_an_offset_table_of_one_row_fails(tmp_path):
    folder = _case(tmp_path, ("detector_offset.txt",), "offset_mv_meas = 1.5\n")
    (folder / "detector_offset.txt").write_text(" 3.0e-06  6.015e-01  3.0e-06  6.0e-01\n")
    done = _post(folder, "offset")
    assert done.returncode != 0 and "not a transient" in done.stderr


def test_offset_without_the_meas_line_fails(tmp_path):
    done = _post(_case(tmp_path, ("detector_offset.txt",), "nothing\n"), "offset")
    assert done.returncode != 0 and "offset_mv_meas" in done.stderr


# Step

def test_settling_by_hand(tmp_path):
    # by hand: y ramps 0 to 0.3 V over 10 ns from 50 ns and back over 15 ns from 150 ns.
    # The one-period running mean delays a ramp by half a period and keeps its slope, so
    # the 10-90 % times are 0.8 * 10 = 8 ns and 0.8 * 15 = 12 ns: 12 ns.
    figures = _figures(_post(_case(tmp_path, STEP_TABLES, "settle_ns_meas = 12.0001\n"), "step"))
    assert float(figures["settle_ns"]) == pytest.approx(12.0, abs=1e-9)
    assert float(figures["settle_twice_ns"]) == pytest.approx(1e-4, abs=1e-9)


def test_a_garbled_step_schedule_fails(tmp_path):
    folder = _case(tmp_path, STEP_TABLES, "settle_ns_meas = 12\n")
    (folder / "detector_step_schedule.txt").write_text("0 5e-8 0 1.5e-7\n")
    done = _post(folder, "step")
    assert done.returncode != 0 and "columns" in done.stderr


# Servo

def _rewrite_vref(path: Path, change) -> None:
    """Replace vref in the servo trace by change(time, vref)."""
    rows = []
    for line in path.read_text().splitlines():
        time, vref = (float(word) for word in line.split())
        rows.append(f"{time: .10e} {change(time, vref): .10e}")
    path.write_text("\n".join(rows) + "\n")


def test_servo_figures_by_hand(tmp_path):
    # by hand: vref 600 mV before the step at 200 ns and 606 mV at the end, a change of 6 mV.
    # Its peak, 607.5 mV at 210 ns, is 1.5 mV past the change: 25 %. It falls linearly to
    # 606 mV at 230 ns and enters the 2 % band (0.12 mV) at 210 + 20 * 1.38 / 1.5 = 228.4 ns.
    print("post servo on the fixture with a known overshoot")
    figures = _figures(_post(_case(tmp_path, SERVO_TABLES, SERVO_LOG), "servo"))
    assert float(figures["overshoot_pct"]) == pytest.approx(25.0, rel=1e-6)
    assert float(figures["settle_ns"]) == pytest.approx(28.4, rel=1e-6)
    assert float(figures["step_mv"]) == pytest.approx(6.0, rel=1e-6)
    assert float(figures["overshoot_twice_pct"]) == pytest.approx(1e-4, abs=1e-6)
    assert float(figures["settle_twice_ns"]) == pytest.approx(0.0, abs=1e-6)


def test_servo_falling_step_by_hand(tmp_path):
    # the fixture mirrored about 600 mV: a change of -6 mV with the same 25 % and 28.4 ns
    folder = _case(tmp_path, SERVO_TABLES, SERVO_LOG.replace("6.0", "-6.0"))
    _rewrite_vref(folder / "detector_servo.txt", lambda time, vref: 1.2 - vref)
    figures = _figures(_post(folder, "servo"))
    assert float(figures["overshoot_pct"]) == pytest.approx(25.0, rel=1e-6)
    assert float(figures["settle_ns"]) == pytest.approx(28.4, rel=1e-6)
    assert float(figures["step_mv"]) == pytest.approx(-6.0, rel=1e-6)


def test_servo_without_overshoot_by_hand(tmp_path):
    # by hand: a straight rise from 600 mV at 200 ns to 606 mV at 230 ns has no overshoot, and
    # reaches 98 % of its change at 200 + 0.98 * 30 = 229.4 ns
    folder = _case(tmp_path, SERVO_TABLES, SERVO_LOG)
    _rewrite_vref(folder / "detector_servo.txt",
                  lambda time, vref: 0.6 + 0.006 * min(max(time - 200e-9, 0.0) / 30e-9, 1.0))
    figures = _figures(_post(folder, "servo"))
    assert float(figures["overshoot_pct"]) == 0.0
    assert float(figures["settle_ns"]) == pytest.approx(29.4, rel=1e-6)


def test_a_servo_still_moving_at_the_end_fails(tmp_path):
    # vref creeps by 1 mV over the last 100 ns: the two end windows differ by 0.5 mV, far
    # more than 0.5 % of the change
    folder = _case(tmp_path, SERVO_TABLES, SERVO_LOG)
    _rewrite_vref(folder / "detector_servo.txt", lambda time, vref: vref + 1e-3 * max(time - 300e-9, 0.0) / 100e-9)
    done = _post(folder, "servo")
    assert done.returncode != 0 and "not settled before the end" in done.stderr


def test_a_servo_without_a_step_fails(tmp_path):
    folder = _case(tmp_path, SERVO_TABLES, SERVO_LOG)
    _rewrite_vref(folder / "detector_servo.txt", lambda time, vref: 0.6)
    done = _post(folder, "servo")
    assert done.returncode != 0 and "no step in vref" in done.stderr


def test_servo_without_the_meas_lines_fails(tmp_path):
    done = _post(_case(tmp_path, SERVO_TABLES, "overshoot_pct_meas = none\n"), "servo")
    assert done.returncode != 0 and "overshoot_pct_meas" in done.stderr


# Missing and garbled tables, every bench with more than one table

CASES_OF = {"sweep": (SWEEP_TABLES, ""), "servo": (SERVO_TABLES, SERVO_LOG)}


@pytest.mark.parametrize("bench, missing", [(bench, table) for bench, (tables, _) in CASES_OF.items() for table in tables])
def test_a_missing_table_fails(tmp_path, bench, missing):
    tables, log = CASES_OF[bench]
    folder = _case(tmp_path, tables, log)
    (folder / missing).unlink()
    done = _post(folder, bench)
    assert done.returncode != 0
    assert "no such wrdata file" in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("bench, table, garble, message", [
    ("sweep", "detector_sweep.txt", lambda text: text.replace("6.0000000000e-01", "abc", 1), "not a row of numbers"),
    ("sweep", "detector_points.txt", lambda text: text.split("\n", 1)[1], "35 points"),
    ("sweep", "detector_window.txt", lambda text: text.replace("\n", " 1.0\n", 1), "columns"),
    ("sweep", "detector_window.txt", lambda text: text.split("\n", 1)[1], "fixed window"),
    ("sweep", "detector_rectifier.txt", lambda text: text.split("\n", 1)[1], "3 expected"),
    ("servo", "detector_servo.txt", lambda text: text.replace("6.0750000000e-01", "abc", 1), "not a row of numbers"),
    ("servo", "detector_servo.txt", lambda text: text.replace("\n", " 1.0\n", 1), "columns"),
    ("servo", "detector_servo.txt", lambda text: "", "empty wrdata file"),
    ("servo", "detector_servo_schedule.txt", lambda text: "0 2e-7 0\n", "columns"),
    ("servo", "detector_servo_schedule.txt", lambda text: text + "0 2.1e-7 0 5e-8\n", "differs from row to row"),
])
def test_a_garbled_table_fails(tmp_path, bench, table, garble, message):
    tables, log = CASES_OF[bench]
    folder = _case(tmp_path, tables, log)
    path = folder / table
    path.write_text(garble(path.read_text()))
    done = _post(folder, bench)
    assert done.returncode != 0
    assert message in done.stderr and " = " not in done.stdout


def test_an_unknown_bench_is_refused(tmp_path):
    done = _post(tmp_path, "nobench")
    assert done.returncode == 2 and "usage" in done.stderr


def test_fixtures_come_from_their_generator(tmp_path):
    print("rewrite the fixture tables and compare them with the committed ones")
    subprocess.run([sys.executable, str(CASES / "make_detector_fixtures.py"), str(tmp_path)], check=True)
    for table in SWEEP_TABLES + STEP_TABLES + SERVO_TABLES + ("detector_offset.txt",):
        assert (tmp_path / table).read_bytes() == (CASES / table).read_bytes(), table


def test_sweep_deck_follows_the_sizing():
    print("point length, tau_max and the rectifier's size in the deck against the sizing code")
    import re
    sys.path.insert(0, str(ROOT))
    from blocks.power_detector import sizing
    deck = "\n".join((ROOT / "benches" / name).read_text()
                     for name in ("detector_schedule.sp", "detector_design.sp", "detector_sweep_common.sp"))
    params = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(line for line in deck.splitlines() if line.startswith(".param"))))
    assert int(params["point_cycles"]) == sizing.point_cycles(sizing.SIZED)
    assert float(params["tau_max"].rstrip("n")) == pytest.approx(sizing.tau_max_s(sizing.SIZED) * 1e9, abs=5e-3)
    rectifier = sizing.CELL.rectifier
    fingers = 2 * rectifier.pairs_per_device
    assert float(params["rect_w"]) == pytest.approx(rectifier.device.w.um * fingers)
    assert float(params["rect_l"]) == pytest.approx(rectifier.device.l.um)
    assert int(params["rect_nf"]) == fingers


def _params(name: str) -> dict[str, str]:
    import re
    deck = (ROOT / "benches" / name).read_text()
    return dict(re.findall(r"(\w+)=([\w.]+)", " ".join(line for line in deck.splitlines() if line.startswith(".param"))))


def test_the_reference_sweep_has_twice_the_points_length_at_an_8_ps_step():
    print("schedule of the reference sweep against the bench's")
    bench, reference = _params("detector_schedule.sp"), _params("detector_sweep_reference.sp")
    assert int(reference["point_cycles"]) == 2 * int(bench["point_cycles"])
    assert reference["tstep"] == "8p" and bench["tstep"] == "30p"
    assert reference["tau_max"] == bench["tau_max"]


@pytest.mark.parametrize("deck", ["detector_sweep.sp", "detector_loaded.sp"])
def test_both_sweeps_take_the_one_schedule(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert text.index(".include detector_schedule.sp") < text.index(".include detector_sweep_common.sp")
    assert text.index(".include detector_design.sp") < text.index(".include detector_sweep_common.sp")


@pytest.mark.parametrize("deck", ["detector_sweep.sp", "detector_loaded.sp", "detector_offset.sp",
                                  "detector_startup.sp", "detector_step.sp", "detector_servo.sp"])
def test_each_redesign_deck_takes_its_own_design_file(deck):
    print(f"benches/redesign/{deck} includes its own design file and the shared body")
    text = (ROOT / "benches" / "redesign" / deck).read_text()
    assert ".include detector_design.sp" in text
    assert "\n.include ../detector_" in text
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("folder", ["", "redesign/"])
def test_only_benches_that_start_from_an_operating_point_take_the_nodeset(folder):
    # a nodeset on the ramp-started benches sets the operating point at VDD = 0 from 1 V
    # guesses, and one extracted offset sample of the drawn detector then ran for minutes
    print(f"nodeset includes of benches/{folder}")
    for deck, starts_from_op in (("detector_sweep.sp", True), ("detector_loaded.sp", True),
                                 ("detector_step.sp", True), ("detector_offset.sp", False),
                                 ("detector_startup.sp", False), ("detector_servo.sp", False)):
        text = (ROOT / "benches" / folder / deck).read_text()
        assert (".include detector_nodeset.sp" in text) == starts_from_op, deck
    assert ".nodeset" not in (ROOT / "benches" / folder / "detector_design.sp").read_text()


def test_no_shared_body_names_a_design():
    print("the shared bodies carry no nodeset and no rectifier size")
    for body in (ROOT / "benches").glob("detector_*_common.sp"):
        text = body.read_text()
        assert ".nodeset" not in text and "rect_w=" not in text, body.name
