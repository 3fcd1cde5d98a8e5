"""Power detector figures."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from tekmatchcell.measure.ngspice import MeasureError

RF_PERIOD_S = 1 / 2.4e9
MEAN_CYCLES = 20

# Round-off allowances, far below any printed digit: a limit met exactly must still count
# as met after the float arithmetic of a fit, a logarithm or a difference.
LIMIT_ROUND_OFF_DB = 1e-9
SETTLE_ROUND_OFF_V = 1e-12


@dataclass(frozen=True)
class SweepFigures:
    log_error_db: float        # worst of y, y +- offset; inf when the fixed window can't be judged
    dr_db: float               # worst (smallest); 0.0 when no window qualifies
    mdp_dbm: float | None      # worst (highest); None when no window of >= min_width_db qualifies
    slope_mv_per_db: float
    unsettled: int
    log_errors_db: np.ndarray  # per point of the fixed window, on y itself


class CurveFigures(NamedTuple):
    log_error_db: float
    dr_db: float
    mdp_dbm: float | None


def _vector(name: str, values) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a vector of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a vector")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _same_length(**vectors: np.ndarray) -> int:
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vectors of unequal length: {lengths}")
    return next(iter(lengths.values()))


def _number(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} = {value!r} is not finite")
    return number


def _positive(name: str, value) -> float:
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} = {value!r} is not positive")
    return number


def _cycles(value) -> int:
    if _number("cycles", value) != int(value) or value < 1:
        raise MeasureError(f"cycles = {value!r} is not a whole number >= 1")
    return int(value)


# Lines and log errors

def fit_line(pin, y) -> tuple[float, float]:
    """Least-squares line y = slope * pin + intercept."""
    pin = _vector("Pin", pin)
    y = _vector("y", y)
    if _same_length(pin=pin, y=y) < 2:
        raise MeasureError("a line needs at least 2 points")
    spread = pin - pin.mean()
    sxx = float(spread @ spread)
    if sxx == 0:
        raise MeasureError("Pin holds a single value")
    slope = float(spread @ (y - y.mean())) / sxx
    return slope, float(y.mean() - slope * pin.mean())


def log_error_db(y, ideal) -> np.ndarray:
    """Equation (2-1) of the thesis, per point: 20 log10(1 + |(ideal - y) / ideal|).
    A point where the ideal line is zero or negative has an infinite log error."""
    y = _vector("y", y)
    ideal = _vector("ideal", ideal)
    _same_length(y=y, ideal=ideal)
    errors = np.full(len(y), math.inf)
    positive = ideal > 0
    errors[positive] = 20 * np.log10(1 + np.abs((ideal[positive] - y[positive]) / ideal[positive]))
    return errors


def is_settled(late, early, rel=2e-3, floor_v=10e-6) -> np.ndarray:
    """Per point: |late - early| <= rel * |late| + floor_v."""
    late = _vector("late means", late)
    early = _vector("early means", early)
    _same_length(late=late, early=early)
    return np.abs(late - early) <= rel * np.abs(late) + floor_v + SETTLE_ROUND_OFF_V


# Sweep

def _sweep(pin, y, settled) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    pin = _vector("Pin", pin)
    y = _vector("y", y)
    settled = np.asarray(settled)
    if settled.dtype != bool or settled.ndim != 1:
        raise MeasureError("settled is not a vector of booleans")
    if _same_length(pin=pin, y=y, settled=settled) < 2:
        raise MeasureError("a sweep needs at least 2 points")
    steps = np.diff(pin)
    if np.any(steps <= 0):
        raise MeasureError("Pin is not sorted ascending")
    if not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
        raise MeasureError("Pin is not on a uniform grid")
    return pin, y, settled


def _window_points(pin: np.ndarray, window: tuple[float, float]) -> tuple[int, int]:
    low, high = window
    tolerance = 1e-6 * (pin[1] - pin[0])
    first = np.flatnonzero(np.abs(pin - low) <= tolerance)
    last = np.flatnonzero(np.abs(pin - high) <= tolerance)
    if len(first) != 1 or len(last) != 1 or last[0] <= first[0]:
        raise MeasureError(f"the sweep has no points at both ends of the window {low} ... {high} dBm")
    return int(first[0]), int(last[0])


def _edge(pin, y, settled, line, edge: int, outer: int, limit_db: float) -> float:
    # The line stays the window's own. Edges never pass the next grid point, and stay put
    # at the sweep's end or before an unsettled point.
    if not 0 <= outer < len(pin) or not settled[outer]:
        return float(pin[edge])

    # Held line <= 0 at the next point: its log error is infinite, and interpolating toward
    # an infinite value reaches the limit at the edge point itself, so the edge stays.
    if line[outer] <= 0:
        return float(pin[edge])

    inner_error, outer_error = log_error_db(y[[edge, outer]], line[[edge, outer]])
    if outer_error <= limit_db + LIMIT_ROUND_OFF_DB:
        return float(pin[outer])
    fraction = max(0.0, (limit_db - inner_error) / (outer_error - inner_error))
    return float(pin[edge] + fraction * (pin[outer] - pin[edge]))


def _edges(pin, y, settled, first: int, last: int, limit_db: float) -> tuple[float, float] | None:
    inside = slice(first, last + 1)
    if not settled[inside].all():
        return None
    slope, intercept = fit_line(pin[inside], y[inside])
    line = slope * pin + intercept
    if np.any(line[inside] <= 0):
        return None
    if np.any(log_error_db(y[inside], line[inside]) > limit_db + LIMIT_ROUND_OFF_DB):
        return None
    return (_edge(pin, y, settled, line, first, first - 1, limit_db),
            _edge(pin, y, settled, line, last, last + 1, limit_db))


def window_edges(pin, y, settled, first: int, last: int, limit_db=1.0) -> tuple[float, float] | None:
    """Interpolated edges (dBm) of the window of points first ... last, or None when it does
    not qualify: an unsettled point, its line <= 0 at one of its points, or a log error
    over limit_db."""
    pin, y, settled = _sweep(pin, y, settled)
    if not 0 <= first < last < len(pin):
        raise MeasureError(f"no window of points {first} ... {last} in a sweep of {len(pin)}")
    return _edges(pin, y, settled, first, last, limit_db)


def qualifying_windows(pin, y, settled, limit_db=1.0) -> list[tuple[float, float]]:
    """Interpolated edges of every qualifying window, by first point, then last."""
    pin, y, settled = _sweep(pin, y, settled)
    found = []
    for first in range(len(pin) - 1):
        for last in range(first + 1, len(pin)):
            if not settled[last]:
                break
            edges = _edges(pin, y, settled, first, last, limit_db)
            if edges is not None:
                found.append(edges)
    return found


def range_figures(edges, min_width_db=18.0) -> tuple[float, float | None]:
    """(dr_db, mdp_dbm) of a list of window edges: the widest width (0.0 for none), and the
    lowest lower edge of the windows at least min_width_db wide (None for none)."""
    widths = [upper - lower for lower, upper in edges]
    dr_db = max(widths, default=0.0)
    wide = [lower for (lower, _), width in zip(edges, widths) if width >= min_width_db]
    return dr_db, min(wide, default=None)


def dynamic_range(pin, y, settled, min_width_db=18.0, limit_db=1.0) -> tuple[float, float | None]:
    """(dr_db, mdp_dbm) of one curve."""
    return range_figures(qualifying_windows(pin, y, settled, limit_db), min_width_db)


def _fixed_window(pin, y, first: int, last: int) -> tuple[float, np.ndarray]:
    inside = slice(first, last + 1)
    slope, intercept = fit_line(pin[inside], y[inside])
    return slope, log_error_db(y[inside], slope * pin[inside] + intercept)


def curve_figures(pin, y, settled, window=(-18.0, 0.0), min_width_db=18.0, limit_db=1.0) -> CurveFigures:
    """Log error, dr and mdp of one curve. The log error is inf when the window's line is
    <= 0 at one of its points or when one of its points is unsettled: it can't be judged,
    and inf fails any limit."""
    pin, y, settled = _sweep(pin, y, settled)
    first, last = _window_points(pin, window)
    _, errors = _fixed_window(pin, y, first, last)
    worst = float(errors.max()) if settled[first:last + 1].all() else math.inf
    return CurveFigures(worst, *dynamic_range(pin, y, settled, min_width_db, limit_db))


def worst_figures(figures) -> CurveFigures:
    """The worst of each figure: largest log error, smallest dr, highest mdp (None when any
    curve has none)."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no curves to judge")
    mdps = [f.mdp_dbm for f in figures]
    return CurveFigures(max(f.log_error_db for f in figures),
                        min(f.dr_db for f in figures),
                        None if None in mdps else max(mdps))


def sweep_figures(pin_dbm, y_v, settled, offset_v=6e-3, window=(-18.0, 0.0), min_width_db=18.0,
                  limit_db=1.0) -> SweepFigures:
    """Figures of a power sweep. log_error_db, dr_db and mdp_dbm are the worst over y,
    y + offset_v and y - offset_v; the slope and the per-point log errors are on y itself,
    settled or not.
    inf in log_error_db is a failing value, never a stand-in: the caller prints it as such."""
    pin, y, settled = _sweep(pin_dbm, y_v, settled)
    if _number("offset_v", offset_v) < 0:
        raise MeasureError(f"offset_v = {offset_v!r} is negative")
    _positive("min_width_db", min_width_db)
    _positive("limit_db", limit_db)

    # Worst of the three offsets
    worst = worst_figures(curve_figures(pin, y + shift, settled, window, min_width_db, limit_db)
                          for shift in (0.0, offset_v, -offset_v))

    # Fixed window on y itself
    first, last = _window_points(pin, window)
    slope, errors = _fixed_window(pin, y, first, last)
    return SweepFigures(worst.log_error_db, worst.dr_db, worst.mdp_dbm, 1e3 * slope,
                        int(np.count_nonzero(~settled)), errors)


# Transient means

def _transient(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = _vector("time", t)
    v = _vector("signal", v)
    if _same_length(time=t, signal=v) < 2:
        raise MeasureError("a transient needs at least 2 samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _cumulative(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])


def _integral_at(t, v, cumulative, x) -> np.ndarray:
    # Trapezoid up to x, the signal taken linear between samples.
    x = np.clip(np.asarray(x, dtype=float), t[0], t[-1])
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    step = x - t[k]
    at_x = v[k] + (v[k + 1] - v[k]) * step / (t[k + 1] - t[k])
    return cumulative[k] + step * (v[k] + at_x) / 2


def _means(t, v, cumulative, start, end) -> np.ndarray:
    return (_integral_at(t, v, cumulative, end) - _integral_at(t, v, cumulative, start)) / (end - start)


def window_means(t, v, starts, lengths, period, tau_max, cycles=MEAN_CYCLES) -> tuple[np.ndarray, np.ndarray]:
    """(late, early) means of v per point of the schedule. Late: the last `cycles` RF periods
    of the point. Early: the same length, ending exactly 3 * tau_max before the point's end;
    it must lie inside the point. Trapezoidal over the transient's own time steps."""
    t, v = _transient(t, v)
    starts = _vector("starts", starts)
    lengths = _vector("lengths", lengths)
    if _same_length(starts=starts, lengths=lengths) < 1:
        raise MeasureError("an empty schedule")
    period = _positive("period", period)
    guard = 3 * _positive("tau_max", tau_max)
    width = _cycles(cycles) * period
    ends = starts + lengths

    # Schedule against the data
    slack = 1e-3 * period
    short = np.flatnonzero(lengths < width + guard - slack)
    if len(short):
        raise MeasureError(f"point {short[0]} lasts {lengths[short[0]]:.4g} s, shorter than its two windows "
                           f"({cycles} cycles + 3 tau_max = {width + guard:.4g} s)")
    if np.any(starts[1:] < ends[:-1] - slack):
        raise MeasureError("the schedule's points overlap or are out of order")
    if starts[0] < t[0] - slack or ends[-1] > t[-1] + slack:
        raise MeasureError(f"the schedule ({starts[0]:.4g} ... {ends[-1]:.4g} s) runs past the data "
                           f"({t[0]:.4g} ... {t[-1]:.4g} s)")

    cumulative = _cumulative(t, v)
    late = _means(t, v, cumulative, ends - width, ends)
    early = _means(t, v, cumulative, ends - guard - width, ends - guard)
    return late, early


def supply_power_mw(vdd_v, current_a) -> float:
    """Largest supply power over the sweep, mW: vdd_v times the mean current drawn from the
    supply at each point (the late means of window_means, as for y). ngspice's i(vdd) is
    negative when the source delivers current, so the caller passes -i(vdd); a negative
    current here is a sign error and refused."""
    vdd_v = _positive("vdd_v", vdd_v)
    current_a = _vector("supply current", current_a)
    if len(current_a) == 0:
        raise MeasureError("no supply current")
    if np.any(current_a < 0):
        raise MeasureError("a supply current is negative: pass the current drawn from the supply")
    return 1e3 * vdd_v * float(current_a.max())


# Step response

def first_crossing(t, v, level, start, stop, rising=True) -> float:
    """First time in (start, stop] that v reaches level, interpolated between samples.
    v already at or past the level at start, or never reaching it, is an error."""
    t, v = _transient(t, v)
    level = _number("level", level)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the span {start:.4g} ... {stop:.4g} s is not inside the data")
    sense = 1.0 if rising else -1.0
    inside = (t > start) & (t <= stop)
    times = np.concatenate([[start], t[inside]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside]])
    past = sense * (values - level) >= 0
    if past[0]:
        raise MeasureError(f"the signal is already at or past {level:.6g} V at {start:.4g} s")
    hits = np.flatnonzero(past)
    if not len(hits):
        raise MeasureError(f"the signal never reaches {level:.6g} V between {start:.4g} and {stop:.4g} s")
    k = hits[0]
    return float(times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1]))


def settle_times(t, y, t_on, t_off, *, period=RF_PERIOD_S, cycles=MEAN_CYCLES, rel=2e-3,
                 floor_v=10e-6) -> tuple[float, float]:
    """(rise_s, fall_s): the 10-90 % time after t_on and the 90-10 % time after t_off.
    Levels: the mean of y over the last `cycles` RF periods before t_on, before t_off and
    before the data's end. Each level must agree with the mean over the window before it
    within rel * |step| + floor_v, or the edge can't be judged."""
    t, y = _transient(t, y)
    period = _positive("period", period)
    t_on = _number("t_on", t_on)
    t_off = _number("t_off", t_off)
    width = _cycles(cycles) * period
    slack = 1e-3 * period
    if t_on - 2 * width < t[0] - slack or t_off - 2 * width < t_on or t[-1] - 2 * width < t_off:
        raise MeasureError(f"each state needs 2 x {cycles} RF cycles of data: t_on {t_on:.4g}, "
                           f"t_off {t_off:.4g}, data {t[0]:.4g} ... {t[-1]:.4g} s")

    # Settled levels
    cumulative = _cumulative(t, y)

    def level(end: float) -> tuple[float, float]:
        ends = np.array([end, end - width])
        last, before = _means(t, y, cumulative, ends - width, ends)
        return float(last), float(before)

    low, low_before = level(t_on)
    high, high_before = level(t_off)
    final, final_before = level(t[-1])
    rise_step = high - low
    fall_step = final - high
    if abs(rise_step) <= floor_v or abs(fall_step) <= floor_v:
        raise MeasureError(f"no step in y: {low:.6g}, {high:.6g}, {final:.6g} V")
    if (rise_step > 0) == (fall_step > 0):
        raise MeasureError(f"y does not return after t_off: {low:.6g}, {high:.6g}, {final:.6g} V")
    # Judged against the step, as the 10 and 90 % levels are
    for name, value, before, step in (("t_on", low, low_before, rise_step),
                                      ("t_off", high, high_before, rise_step),
                                      ("the end", final, final_before, fall_step)):
        if abs(value - before) > rel * abs(step) + floor_v:
            raise MeasureError(f"y has not settled before {name}: {before:.6g} then {value:.6g} V")

    # Edges on the one-period running mean
    # The running mean over one RF period cancels the carrier ripple, which would otherwise
    # decide the crossings. It delays both crossings of an exponential edge alike; an ideal
    # step comes out 0.8 period (0.33 ns) long.
    times = t[t >= t[0] + period]
    smooth = (_integral_at(t, y, cumulative, times) - _integral_at(t, y, cumulative, times - period)) / period

    def edge(start: float, stop: float, before: float, step: float) -> float:
        begin = first_crossing(times, smooth, before + 0.1 * step, start, stop, step > 0)
        return first_crossing(times, smooth, before + 0.9 * step, begin, stop, step > 0) - begin

    return edge(t_on, t_off, low, rise_step), edge(t_off, float(t[-1]), high, fall_step)


def settle_ns(t, y, t_on, t_off, **options) -> float:
    """The larger of the rise and fall times, ns."""
    return 1e9 * max(settle_times(t, y, t_on, t_off, **options))
