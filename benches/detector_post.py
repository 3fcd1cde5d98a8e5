"""Power detector figures, second path."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from tekmatchcell.measure.detector import (
    is_settled,
    settle_times,
    supply_power_mw,
    sweep_figures,
    window_means,
)
from tekmatchcell.measure.ngspice import MeasureError, printed, read_wrdata

PIN_DBM = np.arange(-30.0, 5.5, 1.0)  # the specification's sweep
WINDOW_DBM = (-18.0, 0.0)  # its fixed window
SQUARELAW_TOP_DBM = -29.0  # the square-law check's points: Pin at or below this
INFINITE_DB = 1e29  # the deck's stand-in for an infinite log error is 1e30


def column_constant(table: dict[str, np.ndarray], name: str) -> float:
    """A schedule value that the deck writes on every row."""
    values = table[name]
    if not np.allclose(values, values[0], rtol=1e-9, atol=0):
        raise MeasureError(f"{name} differs from row to row: {values.min():.6g} ... {values.max():.6g}")
    return float(values[0])


def supply_volts() -> float:
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        volts = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not (math.isfinite(volts) and volts > 0):
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return volts


def twice(numpy_errors: np.ndarray, meas_errors: np.ndarray) -> float:
    """Largest difference of the two paths' log errors, point by point. The deck writes an
    infinite log error (its line at or below 0) as 1e30; two infinite ones agree."""
    meas_errors = np.where(meas_errors >= INFINITE_DB, math.inf, meas_errors)
    differ = ~(np.isinf(numpy_errors) & np.isinf(meas_errors))
    return float(np.max(np.abs(numpy_errors[differ] - meas_errors[differ]), initial=0.0))


def squarelaw_ratio(pin, y, gate_amplitude, rectifier) -> float:
    """Measured y against the square-law prediction M Rout (1/4) (d2Id/dVgs2) Vm^2, where
    M Rout = Vq / Iq, as the least-squares factor over the points at or below -29 dBm."""
    gate = rectifier["scale"]
    current = rectifier["drain_current"]
    if len(gate) != 3:
        raise MeasureError(f"the rectifier's DC run has {len(gate)} gate steps, 3 expected")
    step = np.diff(gate)
    if not (step[0] > 0 and math.isclose(step[0], step[1], rel_tol=1e-6)):
        raise MeasureError(f"the rectifier's gate steps are not equal: {step}")
    quiescent_current = current[1]
    quiescent_output = rectifier["vdet"][1]
    if not quiescent_current > 0:
        raise MeasureError(f"the rectifier's quiescent current is {quiescent_current:.6g} A")
    curvature = (current[2] - 2 * current[1] + current[0]) / step[0] ** 2
    low = pin <= SQUARELAW_TOP_DBM + 1e-9
    if np.count_nonzero(low) < 2:
        raise MeasureError(f"fewer than 2 points at or below {SQUARELAW_TOP_DBM} dBm")
    predicted = quiescent_output / quiescent_current * 0.25 * curvature * gate_amplitude[low] ** 2
    return float(predicted @ y[low] / (predicted @ predicted))


def sweep(folder: Path) -> dict[str, object]:
    """Figures of benches sweep and loaded."""
    trace = read_wrdata(folder / "detector_sweep.txt", ("vdet", "vref", "supply", "rfgate"))
    points = read_wrdata(folder / "detector_points.txt", ("start", "length", "period", "tau_max", "y_meas"))
    window = read_wrdata(folder / "detector_window.txt", ("log_error_meas",))
    rectifier = read_wrdata(folder / "detector_rectifier.txt", ("drain_current", "vdet"))
    pin = points["scale"]
    if len(pin) != len(PIN_DBM) or not np.allclose(pin, PIN_DBM):
        raise MeasureError(f"the deck's sweep has {len(pin)} points from {pin[0]:g} dBm, "
                           f"the specification's {len(PIN_DBM)} from {PIN_DBM[0]:g} dBm in 1 dB steps")
    fixed = PIN_DBM[(PIN_DBM >= WINDOW_DBM[0]) & (PIN_DBM <= WINDOW_DBM[1])]
    if len(window["scale"]) != len(fixed) or not np.allclose(window["scale"], fixed):
        raise MeasureError(f"the deck's fixed window is not {WINDOW_DBM[0]:g} ... {WINDOW_DBM[1]:g} dBm")
    period = column_constant(points, "period")
    tau_max = column_constant(points, "tau_max")
    time = trace["scale"]

    # Point means
    def means(signal):
        return window_means(time, signal, points["start"], points["length"], period, tau_max)

    y, y_early = means(trace["vdet"] - trace["vref"])
    supply, _ = means(-trace["supply"])
    carrier = 2 * np.pi * time / period
    gate_swing = trace["rfgate"] - trace["rfgate"][0]  # about the operating point at t = 0
    gate_cos, _ = means(gate_swing * np.cos(carrier))
    gate_sin, _ = means(gate_swing * np.sin(carrier))
    gate_amplitude = 2 * np.hypot(gate_cos, gate_sin)

    # Figures
    figures = sweep_figures(pin, y, is_settled(y, y_early), window=WINDOW_DBM)
    return {
        "log_error_db": figures.log_error_db,
        "dr_db": figures.dr_db,
        "mdp_dbm": figures.mdp_dbm,
        "power_mw": supply_power_mw(supply_volts(), supply),
        "slope_mv_per_db": figures.slope_mv_per_db,
        "unsettled": figures.unsettled,
        "y_twice_mv": 1e3 * float(np.max(np.abs(y - points["y_meas"]))),
        "log_error_twice_db": twice(figures.log_errors_db, window["log_error_meas"]),
        "squarelaw_ratio": squarelaw_ratio(pin, y, gate_amplitude, rectifier),
        "y18_mv": 1e3 * float(y[np.isclose(pin, WINDOW_DBM[0])][0]),
        "vq_v": float(trace["vdet"][0]),
    }


REFERENCE = Path(__file__).resolve().parent / "detector_reference.txt"
REFERENCE_FIGURES = ("log_error_db", "dr_db", "mdp_dbm")
REFERENCE_CONDITION = ("tt", 27.0)  # where the reference sweep ran: process, temperature


def read_reference(path: Path) -> dict[str, float]:
    """The reference sweep's figures, as `name = value` lines under comment lines."""
    if not path.is_file():
        raise MeasureError(f"{path}: no reference sweep; run make reference-detector")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: can't read {line!r}") from None
        if not equals or not math.isfinite(figures[name.strip()]):
            raise MeasureError(f"{path}, line {number}: can't read {line!r}")
    missing = [name for name in REFERENCE_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def at_reference_condition() -> bool:
    """The run is at the process and temperature of the reference sweep."""
    process, temp = os.environ.get("SIGNOFF_PROCESS", ""), os.environ.get("SIGNOFF_TEMP", "")
    try:
        return process == REFERENCE_CONDITION[0] and float(temp) == REFERENCE_CONDITION[1]
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP = {temp!r} is not a temperature") from None


def against_reference(figures: dict[str, object], reference: dict[str, float]) -> dict[str, float]:
    """How far the bench's log error, range and mdp lie from the reference sweep's."""
    return {"cut_log_error_db": abs(figures["log_error_db"] - reference["log_error_db"]),
            "cut_range_db": abs(figures["dr_db"] - reference["dr_db"]),
            "cut_mdp_db": abs(figures["mdp_dbm"] - reference["mdp_dbm"])}


def sweep_with_reference(folder: Path) -> dict[str, object]:
    """Figures of bench sweep, and at the reference's condition their distance from it."""
    figures = sweep(folder)
    if at_reference_condition():
        figures.update(against_reference(figures, read_reference(REFERENCE)))
    return figures


def offset(folder: Path) -> dict[str, object]:
    """Figures of bench offset."""
    trace = read_wrdata(folder / "detector_offset.txt", ("vdet", "vref"))
    if len(trace["scale"]) < 2 or np.any(np.diff(trace["scale"]) <= 0):
        raise MeasureError("the offset table is not a transient")
    offset_mv = 1e3 * float(trace["vdet"][-1] - trace["vref"][-1])
    return {
        "offset_mv": offset_mv,
        "offset_twice_mv": abs(offset_mv - printed(folder / "run.log", "offset_mv_meas")),
    }


def step(folder: Path) -> dict[str, object]:
    """Figures of bench step."""
    trace = read_wrdata(folder / "detector_step.txt", ("vdet", "vref"))
    schedule = read_wrdata(folder / "detector_step_schedule.txt", ("t_on", "t_off", "period"))
    t_on, t_off, period = (column_constant(schedule, name) for name in ("t_on", "t_off", "period"))
    rise, fall = settle_times(trace["scale"], trace["vdet"] - trace["vref"], t_on, t_off, period=period)
    settle_ns = 1e9 * max(rise, fall)
    return {
        "settle_ns": settle_ns,
        "settle_twice_ns": abs(settle_ns - printed(folder / "run.log", "settle_ns_meas")),
    }


SERVO_BAND = 0.02  # settling band, a fraction of the change of vref
SERVO_LEVEL_AGREEMENT = 5e-3  # a level against the window before it, a fraction of the change


def last_entry(time: np.ndarray, distance: np.ndarray, band: float) -> float:
    """The last time that distance falls to band from above, interpolated between samples;
    the first time when it never leaves the band."""
    outside = np.flatnonzero(distance > band)
    if not len(outside):
        return float(time[0])
    k = outside[-1]
    if k == len(time) - 1:
        raise MeasureError(f"the signal is still {distance[k]:.4g} of its change away at the end of the data")
    return float(time[k] + (distance[k] - band) / (distance[k] - distance[k + 1]) * (time[k + 1] - time[k]))


def servo(folder: Path) -> dict[str, object]:
    """Figures of bench servo."""
    trace = read_wrdata(folder / "detector_servo.txt", ("vref",))
    schedule = read_wrdata(folder / "detector_servo_schedule.txt", ("t_step", "window"))
    t_step, window = (column_constant(schedule, name) for name in ("t_step", "window"))
    time, vref = trace["scale"], trace["vref"]

    # Levels before the step and at the end
    # Two points of two level windows each; with one "cycle" of one window and a guard of
    # 3 x window / 3, window_means gives each point's last window and the one before it.
    end = float(time[-1])
    late, early = window_means(time, vref, np.array([t_step - 2 * window, end - 2 * window]),
                               np.array([2 * window, 2 * window]), window, window / 3, cycles=1)
    change = float(late[1] - late[0])
    if abs(change) <= 1e-6:
        raise MeasureError(f"no step in vref: {late[0]:.6g} V before, {late[1]:.6g} V at the end")
    for name, level, before in (("the step", late[0], early[0]), ("the end", late[1], early[1])):
        if abs(level - before) > SERVO_LEVEL_AGREEMENT * abs(change):
            raise MeasureError(f"vref has not settled before {name}: {before:.6g} then {level:.6g} V")

    # Overshoot and settling
    after = time > t_step
    fraction = np.concatenate([[np.interp(t_step, time, vref)], vref[after]]) - late[0]
    fraction /= change
    times = np.concatenate([[t_step], time[after]])
    overshoot_pct = max(0.0, 100 * (float(fraction.max()) - 1))
    settle_ns = 1e9 * (last_entry(times, np.abs(fraction - 1), SERVO_BAND) - t_step)
    step_mv = 1e3 * change
    log = folder / "run.log"
    return {
        "overshoot_pct": overshoot_pct,
        "settle_ns": settle_ns,
        "step_mv": step_mv,
        "overshoot_twice_pct": abs(overshoot_pct - printed(log, "overshoot_pct_meas")),
        "settle_twice_ns": abs(settle_ns - printed(log, "settle_ns_meas")),
        "step_twice_mv": abs(step_mv - printed(log, "step_mv_meas")),
    }


BENCHES = {"sweep": sweep_with_reference, "reference": sweep, "redesign": sweep, "loaded": sweep, "offset": offset,
           "step": step, "servo": servo}


def text(value) -> str:
    """A figure as printed: none where the specification gives no value, inf where the
    figure can't be judged; signoff reads either as a row with no value, which fails."""
    if value is None:
        return "none"
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: detector_post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"detector_post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
