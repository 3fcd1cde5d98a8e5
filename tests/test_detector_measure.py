"""Tests of the detector figures."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from tekmatchcell.measure.detector import (
    CurveFigures, curve_figures, dynamic_range, first_crossing, fit_line, is_settled, log_error_db,
    qualifying_windows, range_figures, settle_ns, settle_times, supply_power_mw, sweep_figures,
    window_edges, window_means, worst_figures)
from tekmatchcell.measure.ngspice import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
HAND_CURVE = ROOT / "tests" / "cases" / "detector_hand_curve.txt"
PERIOD = 1 / 2.4e9
SWEEP = np.arange(-30.0, 6.0)


def _all_settled(pin):
    return np.ones(len(pin), dtype=bool)


def _linear(pin, at_minus_35=0.0):
    # 30 mV/dB, zero at -35 dBm plus a shift
    return at_minus_35 + 0.03 * (np.asarray(pin) + 35)


def _three_point_bow(log_error, middle):
    # y = line + e * (1, -2, 1): the bow is orthogonal to the line, so the least-squares line
    # stays middle - 0.1, middle, middle + 0.1 V, and the middle point's log error is the one asked for.
    line = np.array([middle - 0.1, middle, middle + 0.1])
    e = middle * (10 ** (log_error / 20) - 1) / 2
    return np.array([0.0, 1.0, 2.0]), line + e * np.array([1.0, -2.0, 1.0])


# Hand calculation

def _hand_curve():
    table = np.loadtxt(HAND_CURVE, comments="#")
    return table[:, 0], table[:, 1]


def test_hand_curve_line_and_log_error():
    pin, y = _hand_curve()
    # Window -2 ... 0 dBm, y = 300, 420, 560 mV.
    # slope = (560 - 300) / 2 = 130 mV/dB; the line passes the mean 426.667 mV at -1 dBm,
    # so intercept (line at 0 dBm) = 426.667 + 130 = 556.667 mV.
    slope, intercept = fit_line(pin[2:5], y[2:5])
    assert 1e3 * slope == pytest.approx(130.0, abs=1e-9)
    assert 1e3 * intercept == pytest.approx(556.6667, abs=1e-4)

    # At -1 dBm: |426.667 - 420| / 426.667 = 6.667 / 426.667 = 1/64,
    # log error = 20 log10(65/64) = 0.134668 dB.
    line = slope * pin[2:5] + intercept
    errors = log_error_db(y[2:5], line)
    assert errors[1] == pytest.approx(0.134668, abs=1e-6)
    # At -2 dBm: 3.333 / 296.667, 0.097050 dB. At 0 dBm: 3.333 / 556.667, 0.051856 dB.
    assert errors[0] == pytest.approx(0.097050, abs=1e-6)
    assert errors[2] == pytest.approx(0.051856, abs=1e-6)


def test_hand_curve_interpolated_edges_of_one_window():
    pin, y = _hand_curve()
    # The line of -2 ... 0 dBm held: 166.667 mV at -3 dBm and 686.667 mV at +1 dBm.
    # Upper: at +1 dBm |686.667 - 580| / 686.667 = 0.155340, log error 1.254194 dB > 1;
    #   edge = 0 + (1 - 0.051856) / (1.254194 - 0.051856) * 1 = +0.788583 dBm.
    # Lower: at -3 dBm |166.667 - 130| / 166.667 = 0.22, log error 20 log10(1.22) = 1.727197 dB;
    #   edge = -2 - (1 - 0.097050) / (1.727197 - 0.097050) * 1 = -2.553907 dBm.
    # Width 3.342490 dB.
    lower, upper = window_edges(pin, y, _all_settled(pin), 2, 4)
    assert lower == pytest.approx(-2.553907, abs=1e-5)
    assert upper == pytest.approx(0.788583, abs=1e-5)
    assert upper - lower == pytest.approx(3.342490, abs=1e-5)


def test_hand_curve_sweep_log_error_is_the_minus_6_mv_curve():
    pin, y = _hand_curve()
    # y - 6 mV moves the line down 6 mV and keeps the residuals: at -1 dBm
    # 6.667 / 420.667 = 0.0158479, 20 log10(1.0158479) = 0.136573 dB, the largest of the window.
    figures = sweep_figures(pin, y, _all_settled(pin), window=(-2.0, 0.0), min_width_db=3.0)
    assert figures.log_error_db == pytest.approx(0.136573, abs=1e-6)
    assert figures.slope_mv_per_db == pytest.approx(130.0, abs=1e-9)
    assert figures.log_errors_db == pytest.approx([0.097050, 0.134668, 0.051856], abs=1e-6)


def test_sweep_figures_is_the_worst_of_the_three_curves():
    pin, y = _hand_curve()
    settled = _all_settled(pin)
    curves = [curve_figures(pin, y + shift, settled, (-2.0, 0.0), 3.0) for shift in (0.0, 6e-3, -6e-3)]
    figures = sweep_figures(pin, y, settled, window=(-2.0, 0.0), min_width_db=3.0)
    assert (figures.log_error_db, figures.dr_db, figures.mdp_dbm) == tuple(worst_figures(curves))


# Edge choices

def test_edge_stays_when_the_held_line_is_not_positive_beyond_it():
    pin, y = _hand_curve()
    # Window -3 ... -1 dBm, y = 130, 300, 420 mV: slope 145 mV/dB, 283.333 mV at -2 dBm.
    # Held line at -4 dBm: 283.333 - 2 * 145 = -6.667 mV, log error infinite: lower edge stays at -3.
    # Held line at 0 dBm: 573.333 mV, |573.333 - 560| / 573.333 = 0.023256, 0.19966 dB <= 1:
    # the upper edge goes to the next point, 0 dBm, and no further.
    assert window_edges(pin, y, _all_settled(pin), 1, 3) == (-3.0, 0.0)


def test_edge_stays_at_the_end_of_the_sweep():
    pin, y = _hand_curve()
    # Window +1 ... +2 dBm: the line through 580 and 590 mV gives 570 mV at 0 dBm, 0.15 dB,
    # so the lower edge goes to 0 dBm; +2 dBm is the last point of the sweep.
    assert window_edges(pin, y, _all_settled(pin), 5, 6) == (0.0, 2.0)


def test_edge_does_not_extend_into_an_unsettled_point():
    pin, y = _hand_curve()
    settled = _all_settled(pin)
    settled[5] = False
    lower, upper = window_edges(pin, y, settled, 2, 4)
    assert lower == pytest.approx(-2.553907, abs=1e-5)
    assert upper == 0.0


# Limits

@pytest.mark.parametrize("middle", [0.5, 0.45])
def test_a_log_error_of_exactly_1_db_qualifies(middle):
    # At 0.45 V the fit and the logarithm land 1.1e-15 dB over 1 dB: the round-off allowance
    # keeps it in.
    pin, y = _three_point_bow(1.0, middle)
    slope, intercept = fit_line(pin, y)
    assert log_error_db(y, slope * pin + intercept)[1] == pytest.approx(1.0, abs=1e-12)
    assert window_edges(pin, y, _all_settled(pin), 0, 2) == (0.0, 2.0)


@pytest.mark.parametrize("middle", [0.5, 0.45])
def test_a_log_error_of_1_001_db_does_not_qualify(middle):
    pin, y = _three_point_bow(1.001, middle)
    assert window_edges(pin, y, _all_settled(pin), 0, 2) is None


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_settle_rule_at_exactly_its_limit(sense):
    # 0.2 % of 0.5 V + 10 uV = 1.010 mV; at 0 V the floor alone, 10 uV
    assert is_settled([0.5, 0.0], [0.5 + sense * 1.010e-3, sense * 10e-6]).all()


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_settle_rule_just_over_its_limit(sense):
    assert not is_settled([0.5, 0.0], [0.5 + sense * 1.011e-3, sense * 10.01e-6]).any()


def test_an_18_db_window_gives_mdp():
    pin = np.arange(-30.0, -11.0)
    assert dynamic_range(pin, _linear(pin, -0.12), _all_settled(pin)) == (18.0, -30.0)


def test_a_window_just_under_18_db_gives_no_mdp():
    pin = np.arange(-30.0, -11.0)
    y = _linear(pin, -0.12)
    # The last point sits 1.0001 dB below the line of the others: their window's upper edge
    # stops at -12.0001 dBm, and the window with it, refitted, fails at its low end.
    y[-1] *= 2 - 10 ** (1.0001 / 20)
    dr_db, mdp_dbm = dynamic_range(pin, y, _all_settled(pin))
    assert dr_db == pytest.approx(17.9999, abs=1e-6)
    assert mdp_dbm is None


# Worst, widest, lowest in both orders

@pytest.mark.parametrize("worst", [0, 1, 2])
def test_the_worst_of_y_and_y_plus_minus_6_mv_at_each_position(worst):
    curves = [CurveFigures(0.4, 20.0, -25.0), CurveFigures(0.5, 21.0, -24.0), CurveFigures(0.6, 22.0, -26.0)]
    curves[worst] = CurveFigures(0.9, 10.0, -15.0)
    assert worst_figures(curves) == (0.9, 10.0, -15.0)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_mdp_is_none_when_any_of_the_three_has_none(missing):
    curves = [CurveFigures(0.4, 20.0, -25.0) for _ in range(3)]
    curves[missing] = CurveFigures(0.4, 20.0, None)
    assert worst_figures(curves).mdp_dbm is None


@pytest.mark.parametrize("at_minus_18, finite", [(0.005, False), (0.007, True)])
def test_the_minus_6_mv_curve_decides_when_its_line_crosses_zero(at_minus_18, finite):
    # A straight y is 5 or 7 mV at -18 dBm: y - 6 mV reaches -1 or +1 mV there.
    y = at_minus_18 + 0.03 * (SWEEP + 18)
    figures = sweep_figures(SWEEP, y, _all_settled(SWEEP))
    assert math.isfinite(figures.log_error_db) == finite
    assert figures.log_errors_db == pytest.approx(np.zeros(19), abs=1e-9)


@pytest.mark.parametrize("gap, widest", [(-20.0, (-19.0, 5.0)), (0.0, (-30.0, -1.0))])
def test_the_widest_window_first_and_last(gap, widest):
    settled = SWEEP != gap
    figures = sweep_figures(SWEEP, _linear(SWEEP), settled, window=(-30.0, -25.0))
    assert figures.dr_db == pytest.approx(widest[1] - widest[0], abs=1e-9)
    assert figures.mdp_dbm == widest[0]
    assert figures.unsettled == 1


@pytest.mark.parametrize("gap", [-21.0, -9.0])
def test_the_lowest_mdp_of_two_18_db_windows(gap):
    # -40 ... +10 dBm split at the gap: an 18 dB and a 30 dB window, the narrow one low or high.
    pin = np.arange(-40.0, 11.0)
    dr_db, mdp_dbm = dynamic_range(pin, _linear(pin, 0.3), pin != gap)
    assert dr_db == 30.0
    assert mdp_dbm == -40.0


@pytest.mark.parametrize("edges", [[(-20.0, -2.0), (-30.0, -12.0)], [(-30.0, -12.0), (-20.0, -2.0)]])
def test_range_figures_in_both_orders(edges):
    assert range_figures(edges + [(-10.0, 9.5)]) == (19.5, -30.0)
    assert range_figures(list(reversed(edges)) + [(-40.0, -30.0)]) == (18.0, -30.0)


@pytest.mark.parametrize("at", [0, -1])
def test_the_largest_log_error_first_and_last_in_the_window(at):
    pin = np.arange(-18.0, 1.0)
    y = _linear(pin)
    y[at] *= 0.8
    figures = sweep_figures(pin, y, _all_settled(pin), offset_v=0.0)
    assert np.argmax(figures.log_errors_db) == at % len(pin)
    assert figures.log_error_db == figures.log_errors_db.max()


@pytest.mark.parametrize("currents", [[0.5e-3, 0.2e-3, 0.3e-3], [0.2e-3, 0.3e-3, 0.5e-3]])
def test_power_is_the_largest_point_in_both_orders(currents):
    assert supply_power_mw(1.8, currents) == pytest.approx(0.9, abs=1e-12)


def test_a_negative_supply_current_is_a_sign_error():
    with pytest.raises(MeasureError, match="negative"):
        supply_power_mw(1.8, [0.5e-3, -0.2e-3])


# Curves that never qualify

@pytest.mark.parametrize("level", [0.0, -0.1])
def test_zero_or_negative_y_has_no_window_and_an_infinite_log_error(level):
    y = np.full(len(SWEEP), level)
    figures = sweep_figures(SWEEP, y, _all_settled(SWEEP))
    assert figures.log_error_db == math.inf
    assert figures.dr_db == 0.0
    assert figures.mdp_dbm is None
    assert qualifying_windows(SWEEP, y, _all_settled(SWEEP)) == []


# Window means and a slow tail

def _sweep_transient(levels, point_s=20e-9, tau_s=1e-9, tail=None, ripple_v=5e-3, seed=1):
    # Variable steps of 10 to 30 ps; each point settles from the last with tau_s, under a
    # carrier ripple; `tail` = (point, volts, tau) adds a slow decay to one point.
    rng = np.random.default_rng(seed)
    end = len(levels) * point_s
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(10e-12, 30e-12, int(end / 10e-12)))])
    t = np.append(t[t < end], end)
    index = np.minimum((t / point_s).astype(int), len(levels) - 1)
    since = t - index * point_s
    previous = np.asarray(levels)[np.maximum(index - 1, 0)]
    y = levels[index] + (previous - levels[index]) * np.exp(-since / tau_s)
    y += ripple_v * np.sin(2 * np.pi * t / PERIOD)
    if tail is not None:
        point, volts, tail_s = tail
        y += np.where(index == point, volts * np.exp(-since / tail_s), 0.0)
    starts = np.arange(len(levels)) * point_s
    return t, y, starts, np.full(len(levels), point_s)


def test_window_means_of_a_settled_sweep_match_its_levels():
    levels = _linear(SWEEP)
    t, y, starts, lengths = _sweep_transient(levels)
    late, early = window_means(t, y, starts, lengths, PERIOD, tau_max=2e-9)
    assert late == pytest.approx(levels, abs=20e-6)
    assert is_settled(late, early).all()


def test_a_slow_tail_is_unsettled_voids_its_windows_and_is_counted():
    levels = _linear(SWEEP)
    point = int(np.flatnonzero(SWEEP == -10.0)[0])
    t, y, starts, lengths = _sweep_transient(levels, tail=(point, 0.05, 6e-9))
    late, early = window_means(t, y, starts, lengths, PERIOD, tau_max=2e-9)
    settled = is_settled(late, early)
    assert list(np.flatnonzero(~settled)) == [point]

    figures = sweep_figures(SWEEP, late, settled)
    assert figures.unsettled == 1
    assert figures.log_error_db == math.inf
    # -30 ... -11 dBm is the widest window left, 19 dB, its edges held off -10 dBm
    assert figures.dr_db == pytest.approx(19.0, abs=1e-9)
    assert figures.mdp_dbm == -30.0


def test_window_means_trapezoid_on_a_ramp_by_hand():
    # v = t / 1 ns on samples 0, 0.3, 1.1, ... ns: linear, so the trapezoid is exact.
    # Point 0 ... 20 ns, tau_max 1 ns: late window 11.667 ... 20 ns, mean 15.833;
    # early window ends 3 ns earlier, mean 12.833.
    t = np.concatenate([[0.0, 0.3e-9], np.arange(1.1e-9, 19.9e-9, 0.7e-9), [20e-9]])
    late, early = window_means(t, t / 1e-9, [0.0], [20e-9], PERIOD, tau_max=1e-9)
    assert late[0] == pytest.approx(20 - 10 * PERIOD / 1e-9, abs=1e-9)
    assert early[0] == pytest.approx(17 - 10 * PERIOD / 1e-9, abs=1e-9)


@pytest.mark.parametrize("starts, lengths, message", [
    ([0.0, 20e-9], [20e-9, 20.5e-9], "runs past the data"),
    ([0.0, 20e-9], [20e-9, 14e-9], "shorter than its two windows"),
    ([0.0, 15e-9], [20e-9, 20e-9], "overlap"),
])
def test_a_schedule_the_data_cannot_hold_is_an_error(starts, lengths, message):
    t = np.linspace(0.0, 40e-9, 2001)
    with pytest.raises(MeasureError, match=message):
        window_means(t, np.ones_like(t), starts, lengths, PERIOD, tau_max=2e-9)


def test_nan_data_is_an_error():
    t = np.linspace(0.0, 20e-9, 1001)
    v = np.ones_like(t)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        window_means(t, v, [0.0], [20e-9], PERIOD, tau_max=2e-9)


@pytest.mark.parametrize("text, message", [
    (None, "no such"),
    ("", "empty"),
    ("0.0 0.1\n1e-9 abc\n", "not a row of numbers"),
    ("0.0 0.1\n1e-9 nan\n", "not finite"),
])
def test_a_missing_empty_or_garbled_table_is_an_error(tmp_path, text, message):
    path = tmp_path / "sweep_tran.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        table = read_wrdata(path, ("y",))
        window_means(table["scale"], table["y"], [0.0], [20e-9], PERIOD, tau_max=2e-9)


def test_a_good_table_reads_into_window_means(tmp_path):
    t = np.linspace(0.0, 20e-9, 1001)
    path = tmp_path / "sweep_tran.txt"
    path.write_text("".join(f"{x:.9e} {0.25:.9e}\n" for x in t))
    table = read_wrdata(path, ("y",))
    late, early = window_means(table["scale"], table["y"], [0.0], [20e-9], PERIOD, tau_max=2e-9)
    assert (late[0], early[0]) == pytest.approx((0.25, 0.25), abs=1e-12)


# Sweep inputs that can't be judged

@pytest.mark.parametrize("pin, y, message", [
    ([-2.0, -1.0, 0.0], [0.1, 0.2], "unequal length"),
    ([0.0], [0.1], "at least 2"),
    ([-2.0, -1.0, 0.5], [0.1, 0.2, 0.3], "uniform"),
    ([-2.0, 0.0, -1.0], [0.1, 0.2, 0.3], "sorted"),
    ([-2.0, -1.0, 0.0], [0.1, np.nan, 0.3], "not finite"),
])
def test_a_sweep_that_cannot_be_judged_is_an_error(pin, y, message):
    with pytest.raises(MeasureError, match=message):
        sweep_figures(pin, y, np.ones(len(y), dtype=bool), window=(-2.0, 0.0))


def test_a_sweep_without_the_fixed_window_is_an_error():
    pin = np.arange(-10.0, 1.0)
    with pytest.raises(MeasureError, match="window"):
        sweep_figures(pin, _linear(pin), _all_settled(pin))


def test_a_line_needs_two_points():
    with pytest.raises(MeasureError, match="at least 2"):
        fit_line([0.0], [0.1])


# Slope and settling against closed forms

def test_slope_of_an_ideal_log_detector():
    # y = A ln(P / 1 uW) with P in mW = 10^(Pin/10): dy/dPin = A ln(10) / 10 per dB;
    # A = 0.13029 V gives 30.000 mV/dB.
    volts_per_neper = 0.03 * 10 / math.log(10)
    y = volts_per_neper * np.log(10 ** (SWEEP / 10) / 1e-3)
    figures = sweep_figures(SWEEP, y, _all_settled(SWEEP))
    assert figures.slope_mv_per_db == pytest.approx(30.0, abs=1e-9)


def _step_response(tau_rise, tau_fall, t_on=50e-9, t_off=150e-9, end=300e-9, volts=0.5, ripple=0.0, seed=2):
    # First-order RC, on at t_on and off at t_off, on variable steps of 5 to 35 ps
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(5e-12, 35e-12, int(end / 5e-12)))])
    t = np.append(t[t < end], end)
    high = volts * (1 - math.exp(-(t_off - t_on) / tau_rise))
    rise = volts * (1 - np.exp(-np.clip(t - t_on, 0, None) / tau_rise))
    fall = high * np.exp(-np.clip(t - t_off, 0, None) / tau_fall)
    y = np.where(t < t_off, rise, fall)
    return t, y * (1 + ripple * np.sin(2 * np.pi * t / PERIOD))


def test_rc_rise_and_fall_are_tau_ln_9():
    t, y = _step_response(5e-9, 8e-9)
    rise_s, fall_s = settle_times(t, y, 50e-9, 150e-9)
    assert rise_s == pytest.approx(5e-9 * math.log(9), rel=1e-3)
    assert fall_s == pytest.approx(8e-9 * math.log(9), rel=1e-3)


def test_carrier_ripple_does_not_move_the_edges():
    t, y = _step_response(5e-9, 8e-9, ripple=0.2)
    rise_s, fall_s = settle_times(t, y, 50e-9, 150e-9)
    assert rise_s == pytest.approx(5e-9 * math.log(9), rel=1e-2)
    assert fall_s == pytest.approx(8e-9 * math.log(9), rel=1e-2)


@pytest.mark.parametrize("tau_rise, tau_fall", [(8e-9, 5e-9), (5e-9, 8e-9)])
def test_settle_ns_is_the_slower_edge_in_both_orders(tau_rise, tau_fall):
    t, y = _step_response(tau_rise, tau_fall)
    assert settle_ns(t, y, 50e-9, 150e-9) == pytest.approx(8 * math.log(9), rel=1e-3)


def test_a_level_that_has_not_settled_is_an_error():
    t, y = _step_response(30e-9, 5e-9)
    with pytest.raises(MeasureError, match="not settled before t_off"):
        settle_times(t, y, 50e-9, 150e-9)


def test_no_step_is_an_error():
    t, _ = _step_response(5e-9, 5e-9)
    with pytest.raises(MeasureError, match="no step"):
        settle_times(t, np.zeros_like(t), 50e-9, 150e-9)


def test_an_off_edge_that_does_not_return_is_an_error():
    t, y = _step_response(5e-9, 5e-9)
    y = np.where(t < 150e-9, y, 1.0 - 0.5 * np.exp(-np.clip(t - 150e-9, 0, None) / 5e-9))
    with pytest.raises(MeasureError, match="does not return"):
        settle_times(t, y, 50e-9, 150e-9)


def test_an_edge_that_never_reaches_its_level_is_an_error():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="never reaches"):
        first_crossing(t, 0.8 * (1 - np.exp(-t / 1e-9)), 0.9, 0.0, 10e-9)


def test_a_signal_already_past_its_level_is_an_error():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="already"):
        first_crossing(t, np.ones_like(t), 0.5, 0.0, 10e-9)


def test_nan_in_a_step_response_is_an_error():
    t, y = _step_response(5e-9, 5e-9)
    y[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        settle_times(t, y, 50e-9, 150e-9)
