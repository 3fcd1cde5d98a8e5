"""Quantities with their units."""
from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5


class UnitError(ValueError):
    """A value without its unit, off the grid, zero or negative."""


@dataclass(frozen=True, order=True)
class Length:
    nm: int

    def __post_init__(self):
        if isinstance(self.nm, bool) or not isinstance(self.nm, int):
            raise UnitError(f"a length is a whole number of nanometres, not {self.nm!r}")
        if self.nm % GRID_NM:
            raise UnitError(f"{self.nm} nm is off the {GRID_NM} nm grid")

    @property
    def um(self) -> float:
        return self.nm / 1000.0

    def __str__(self) -> str:
        return f"{self.nm} nm"


def nm(value: int) -> Length:
    return Length(value)


def um(value: float) -> Length:
    """A length given in micrometres; it must land on the grid."""
    whole = round(value * 1000)
    if abs(whole - value * 1000) > 1e-6:
        raise UnitError(f"{value} um is not a whole number of nanometres")
    return Length(whole)


@dataclass(frozen=True, order=True)
class Current:
    a: float

    def __post_init__(self):
        _real(self.a, "current")

    @property
    def ua(self) -> float:
        return self.a * 1e6


def ua(value: float) -> Current:
    return Current(value * 1e-6)


@dataclass(frozen=True, order=True)
class Resistance:
    ohm: float

    def __post_init__(self):
        _real(self.ohm, "resistance")


def kohm(value: float) -> Resistance:
    return Resistance(value * 1e3)


@dataclass(frozen=True, order=True)
class Capacitance:
    f: float

    def __post_init__(self):
        _real(self.f, "capacitance")

    @property
    def ff(self) -> float:
        return self.f * 1e15


def ff(value: float) -> Capacitance:
    return Capacitance(value * 1e-15)


def _real(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise UnitError(f"a {what} is a real number in SI units, not {value!r}")


def positive(owner: str, field: str, value, kind) -> None:
    """Raise naming the field when value is not a positive quantity of the given kind."""
    if not isinstance(value, kind):
        raise UnitError(f"{owner}.{field} = {value!r} has no unit; give a {kind.__name__}")
    magnitude = value.nm if isinstance(value, Length) else next(iter(vars(value).values()))
    if magnitude <= 0:
        raise UnitError(f"{owner}.{field} = {value} must be more than zero")


def count(owner: str, field: str, value, least: int = 1) -> None:
    """Raise naming the field when value is not a whole count of at least `least`."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise UnitError(f"{owner}.{field} = {value!r} is not a whole count")
    if value < least:
        raise UnitError(f"{owner}.{field} = {value} must be at least {least}")
