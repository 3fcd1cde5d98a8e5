"""Readers of ngspice output."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """An input that can't be read or holds no value."""


def read_wrdata(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of a `wrdata FILE v1 v2 ...` table: each vector is written as a pair of
    columns (scale, value), in the order given to wrdata, which `names` repeats. The
    sweep's scale comes back under the key "scale"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {2 * len(names)} expected for {names}")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty wrdata file")
    table = np.array(rows)
    columns = {name: table[:, 2 * i + 1] for i, name in enumerate(names)}
    columns["scale"] = table[:, 0]
    return columns


def at(columns: dict[str, np.ndarray], name: str, scale: float, tolerance: float = 1e-9) -> float:
    """The value of a column at a sweep point that the table holds exactly."""
    hits = np.flatnonzero(np.abs(columns["scale"] - scale) <= tolerance)
    if len(hits) != 1:
        raise MeasureError(f"the sweep holds {len(hits)} points at {scale}, one expected")
    return float(columns[name][hits[0]])


def printed(path: Path, name: str) -> float:
    """The last value printed as 'name = number' in a run log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if not found:
        raise MeasureError(f"{path}: no line '{name} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: '{name} = {found[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value
