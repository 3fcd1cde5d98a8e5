"""Range budget of the detector."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from tekmatchcell.measure.detector import sweep_figures  # noqa: E402

PIN_DBM = np.arange(-30.0, 6.0)


def knee_curve(knee_dbm: float, slope_mv_per_db: float) -> np.ndarray:
    """y = Y ln(1 + P / Pk): square law below the knee Pk, log-linear above it, with
    slope_mv_per_db the slope of its log-linear part."""
    scale_v = slope_mv_per_db * 1e-3 * 10 / np.log(10)
    return scale_v * np.log1p(10 ** ((PIN_DBM - knee_dbm) / 10))


def main() -> None:
    knees = (-26, -24, -22, -21, -20, -18, -16)
    slopes = (8, 15, 30)
    print("log error of the fixed window -18 ... 0 dBm, worst of y and y +- 6 mV, dB")
    print("knee, dBm " + "".join(f"{s:>10d} mV/dB" for s in slopes))
    for knee in knees:
        row = [sweep_figures(PIN_DBM, knee_curve(knee, s), np.ones(len(PIN_DBM), bool)).log_error_db for s in slopes]
        print(f"{knee:>9d} " + "".join(f"{e:>16.2f}" for e in row))


if __name__ == "__main__":
    main()
