"""Tests of the low-Vq redesign's description, sizing and views."""
from __future__ import annotations

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks import build_views  # noqa: E402
from blocks.power_detector import sizing  # noqa: E402
from tekmatchcell.describe import DrainTarget, Resistor  # noqa: E402
from tekmatchcell.units import UnitError, nm  # noqa: E402
from tekmatchcell.views import spice  # noqa: E402

SIZED = sizing.HELD_DRAIN
CELL = SIZED.cell


# Kit resistor by hand

def test_xhigh_po_piece_by_hand():
    # w = 2 um, l = 26.25 um: weff = 1.944 um, heads 2 * 188.2 / (1.944 + 1.41) = 112.2 ohm,
    # body 2000 * (26.25 - 0.0592) / 1.944 = 26945 ohm, together 27057 ohm
    assert sizing.xhigh_po_ohm(2.0, 26.25) == pytest.approx(27057, rel=2e-4)


def test_a_piece_of_given_resistance_and_area():
    w, l = sizing.xhigh_po_piece(356.0, 269.5)
    assert w * l == pytest.approx(269.5, rel=1e-6)
    assert sizing.xhigh_po_ohm(w, l) == pytest.approx(356.0, rel=1e-6)
    # a wider piece of the same resistance is longer, so a smaller area asks for a narrower one
    narrow, _ = sizing.xhigh_po_piece(356.0, 100.0)
    assert narrow < w


# Sizing

def test_sizing_meets_its_own_targets():
    t = SIZED.targets
    assert SIZED.r_out_ohm == pytest.approx(t.vq_v / (t.mirror_ratio * t.i_q_a), rel=2e-3)
    share = SIZED.r_lower_ohm / (SIZED.r_lower_ohm + SIZED.r_upper_ohm)
    assert share * sizing.VDD_V == pytest.approx(t.drain_v, abs=0.5e-3)
    assert SIZED.c_f_f == pytest.approx(t.filter_f, rel=2e-3)
    assert SIZED.r_b_ohm * (SIZED.c_c_f + SIZED.c_g_f) <= SIZED.r_out_ohm * SIZED.c_f_f


def test_matched_areas_give_their_share_of_the_offset():
    # MN1: 240 um by 0.3 um = 72 um^2 a device; 28 / V * 3.9 mV um * sqrt(2 / 72) = 1.82 %
    rect = CELL.rectifier.device
    assert rect.w.um * rect.l.um * 2 * CELL.rectifier.pairs_per_device == pytest.approx(72, rel=0.01)
    parts = sizing.held_drain_sigma_parts(SIZED, -40)
    assert parts["MN1"] == pytest.approx(0.0182, rel=0.01)
    # Rout: two pieces of 39.21 um by 6.855 um a side; 4.64 % um * sqrt(2 / 537.6) = 0.283 %
    assert parts["Rout"] == pytest.approx(0.00283, rel=0.01)


def test_hot_rectifier_takes_the_weak_inversion_slope():
    # at 125 C, 1 / (1.3 * 0.0343 V) = 22.4 per volt, under the 28 per volt cap
    hot = sizing.held_drain_sigma_parts(SIZED, 125)["MN1"]
    cold = sizing.held_drain_sigma_parts(SIZED, -40)["MN1"]
    assert hot / cold == pytest.approx(22.4 / 28, rel=0.01)


def test_the_point_length_covers_the_slowest_time_constant():
    assert sizing.held_drain_point_cycles(SIZED) / sizing.F_RF_HZ >= 10 * sizing.held_drain_tau_max_s(SIZED)


def test_the_schedule_file_follows_the_sizing():
    text = (ROOT / "benches" / "redesign" / "detector_schedule.sp").read_text()
    assert f".param point_cycles={sizing.held_drain_point_cycles(SIZED)}" in text
    assert f".param tau_max={sizing.held_drain_tau_max_s(SIZED) * 1e9:.2f}n" in text


def test_the_rectifier_parameters_of_the_benches_follow_the_sizing():
    rect = CELL.rectifier.device
    fingers = 2 * CELL.rectifier.pairs_per_device
    text = (ROOT / "benches" / "redesign" / "detector_design.sp").read_text()
    assert f".param rect_w={rect.w.um * fingers:g} rect_l={rect.l.um:g} rect_nf={fingers}" in text


def test_the_benches_outlast_the_start_up():
    text = (ROOT / "benches" / "redesign" / "detector_design.sp").read_text()
    t_start = float(text.split(".param t_start=")[1].split("u")[0]) * 1e-6
    assert t_start >= 0.1e-6 + 2 * sizing.held_drain_start_s(SIZED)


def test_window_variants_move_the_drain_target_both_ways():
    variants = sizing.held_drain_variants()
    drains = {name: t.drain_v for name, t in variants.items()}
    design = drains["design"]
    assert drains["drain_m20"] == pytest.approx(design - 0.020)
    assert drains["drain_p10"] == pytest.approx(design + 0.010)
    three_sigma = 3 * sizing.held_drain_bias_sigma_v(SIZED)
    assert drains["bias_low"] == pytest.approx(design - three_sigma)
    assert drains["bias_high"] == pytest.approx(design + three_sigma)


# Description

def test_drain_target_checks_its_ends():
    with pytest.raises(UnitError, match="lower runs from"):
        replace(CELL.target, lower=replace(CELL.target.lower, n="vdd"))
    with pytest.raises(UnitError, match="upper must be a Resistor"):
        DrainTarget("target", "not a resistor", CELL.target.lower)


def test_the_servo_must_sense_the_replica_drain_with_the_right_sign():
    # the inputs of the drawn detector's order would turn the loop's feedback positive
    swapped = replace(CELL.amplifier, inp="vtarget", inn="refmirror")
    with pytest.raises(UnitError, match="senses the replica's drain"):
        replace(CELL, amplifier=swapped)
    with pytest.raises(UnitError, match="senses the replica's drain"):
        replace(CELL, amplifier=replace(CELL.amplifier, inp="vref"))


def test_the_held_net_is_the_replica_drain():
    assert CELL.held == "refmirror"
    assert sizing.CELL.held == "vref"


def test_only_the_four_devices():
    text = spice.power_detector(CELL)
    models = {word for line in text.splitlines() if line.startswith("X") for word in line.split()
              if word.startswith("sky130_fd_pr__")}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po",
                      "sky130_fd_pr__cap_mim_m3_1"}


# Views

def test_units_in_parallel_draw_the_mismatch_of_their_mean():
    text = spice.power_detector(CELL)
    mp3 = next(line for line in text.splitlines() if line.startswith("XMP3 "))
    assert mp3.endswith("m=4 mult=4")
    cc = next(line for line in text.splitlines() if line.startswith("XCc "))
    assert cc.endswith("m=1")


def test_the_divider_is_written_as_its_units():
    text = spice.power_detector(CELL)
    assert "* servo: target divider" in text
    upper = [line for line in text.splitlines() if line.startswith("XRupper")]
    assert len(upper) == CELL.target.upper.units
    assert upper[-1].split()[2] == "vdd"


def test_mismatch_alone_switches_off_every_other_device():
    text = spice.power_detector(CELL)
    alone = build_views.mismatch_alone(text, sizing.MISMATCH_GROUPS["only_rectifier"])
    for line in alone.splitlines():
        if not line.startswith("X"):
            continue
        name = line.split()[0][1:]
        mults = [word for word in line.split() if word.startswith("mult=")]
        if name in ("MN1", "MN1R"):
            assert mults == []
        else:
            assert mults == [f"mult={build_views.MISMATCH_OFF}"]


def test_mismatch_alone_keeps_the_group_units():
    text = spice.power_detector(CELL)
    alone = build_views.mismatch_alone(text, sizing.MISMATCH_GROUPS["only_mirrors"])
    mp3 = next(line for line in alone.splitlines() if line.startswith("XMP3 "))
    assert mp3.endswith("m=4 mult=4")


def test_the_redesign_views_are_written_for_every_variant(tmp_path):
    built = build_views.build_redesign(tmp_path)
    splits = set(sizing.MISMATCH_GROUPS) | {f"drawn_{name}" for name in sizing.MISMATCH_GROUPS}
    assert set(built) == set(sizing.held_drain_variants()) | splits
    for name in built:
        assert (tmp_path / name / "power_detector.spice").read_text().startswith("* power_detector")


# Bias rows of the redesign's configuration

def _rows() -> dict[str, dict]:
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "redesign" / "detector.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("bench, temp, name", [("offset", -40, "cold"), ("offset", 125, "hot"),
                                              ("startup", -40, "cold"), ("startup", 27, "room"),
                                              ("startup", 125, "hot")])
def test_vref_rows_hold_the_sizing_bounds_of_their_condition(process, bench, temp, name):
    row = _rows()[f"{bench}_vref_{process}_{name}"]
    low, high = sizing.held_drain_vref_bounds(process, temp)
    assert (row["min"], row["max"]) == (round(low, 4), round(high, 4))
    assert row["corners"] == [process] and row["at"] == {"temp": [temp]}


@pytest.mark.parametrize("bench", ["offset", "startup"])
def test_supply_rows_hold_the_sizing_bounds(bench):
    row = _rows()[f"{bench}_supply"]
    low, high = sizing.held_drain_supply_bounds()
    assert (row["min"], row["max"]) == (round(low, 1), round(high, 1))


def test_neighbouring_conditions_do_not_pass_each_other():
    # a part biased as at ss, 125 C would not pass the rows of ff, -40 C, nor the reverse
    ss_hot, ff_cold = sizing.held_drain_vref_bounds("ss", 125), sizing.held_drain_vref_bounds("ff", -40)
    assert sizing.HELD_DRAIN_VQ_V[("ss", 125)] > ff_cold[1]
    assert sizing.HELD_DRAIN_VQ_V[("ff", -40)] < ss_hot[0]


def test_a_dead_or_starting_bias_fails_the_rows():
    # bias_dead put Vref at 2.0 uV to 170 mV on the drawn detector (issue 10's run); the
    # study's C12 drifted 1,647 uV in its last 0.5 us while it was still starting
    rows = _rows()
    assert all(2e-6 < row["min"] for name, row in rows.items() if "_vref_" in name)
    assert rows["offset_drift"]["max"] < 1647 and rows["startup_drift"]["max"] < 1647


def test_drift_rows_sit_just_past_a_settled_part():
    # the design's samples drifted at most 0.005 uV over the last 0.5 us; 60 uV is the
    # allowance of the issue, a hundredth of the 6 mV offset allowance
    rows = _rows()
    assert rows["offset_drift"]["max"] == 60.0 and rows["startup_drift"]["max"] == 60.0


def test_offset_budget_by_hand_at_ss_cold():
    # mirrors: two diode units of 2.93 um by 2 um (11.72 um^2) against four output units;
    # 3.1 / V * 6.4 mV um * sqrt(2 / 11.72 + 2 / 23.44) = 1.00 %. sigma_rel = sqrt(1.82^2
    # + 1.00^2 + 0.28^2) % = 2.10 %; Vq 68.7 mV: sigma 1.441 mV; y(-18 dBm) 29.62 mV:
    # ratio 0.0487; faulted 0.1 * 68.7 + 3 * 1.441 = 11.19 mV
    assert sizing.held_drain_sigma_parts(SIZED, -40)["mirrors"] == pytest.approx(0.0100, abs=1e-4)
    budget = next(b for b in sizing.held_drain_budget(SIZED) if (b.process, b.temp) == ("ss", -40))
    assert budget.sigma_rel == pytest.approx(0.0210, abs=2e-4)
    assert budget.sigma_v == pytest.approx(1.441e-3, rel=0.01)
    assert budget.ratio == pytest.approx(0.0487, rel=0.01)
    assert budget.rise == pytest.approx(29.62 / 68.7, rel=1e-3)
    assert budget.faulted_v == pytest.approx(11.19e-3, rel=0.01)


# Drain window

def test_window_use_by_hand():
    # 3 sigma of the bias path, 3 * 2.21 mV = 6.64 mV, plus 0.145 / 1.8 * 0.18 V = 14.5 mV
    use = sizing.held_drain_window_use(SIZED)
    assert use["use_v"] == pytest.approx(0.00664 + 0.0145, abs=1e-4)
    assert use["fits_below"] and not use["fits_above"]


@pytest.mark.parametrize("edges, below, above", [((-0.0212, 0.030), True, True),
                                                 ((-0.0210, 0.030), False, True),
                                                 ((-0.030, 0.0212), True, True),
                                                 ((-0.030, 0.0210), True, False)])
def test_window_use_just_past_each_edge(monkeypatch, edges, below, above):
    monkeypatch.setattr(sizing, "DRAIN_WINDOW_V", edges)
    use = sizing.held_drain_window_use(SIZED)
    assert (use["fits_below"], use["fits_above"]) == (below, above)
