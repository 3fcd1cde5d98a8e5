"""SPICE view: the cell's subcircuit on sky130_fd_pr devices with the drawn W, L and nf.

W is the total width of a device (finger width times nf), in micrometres, as the kit's
models read it (they scale by 1u)."""
from __future__ import annotations

from pathlib import Path

from ..describe import DiffPair, Mirror, Mos


def _um(length_nm: int) -> str:
    """Whole nanometres as micrometres, every digit kept."""
    text = f"{length_nm // 1000}.{length_nm % 1000:03d}".rstrip("0")
    return text.rstrip(".")


def _device(name: str, d: str, g: str, s: str, b: str, mos: Mos, fingers: int) -> str:
    return f"X{name} {d} {g} {s} {b} {mos.model} w={_um(mos.w.nm * fingers)} l={_um(mos.l.nm)} nf={fingers}"


def mirror(cell: Mirror) -> str:
    rail, body = cell.rail_net, cell.ring.net
    p = cell.pairs_per_unit
    lines = [
        f"* {cell.name}: {cell.device.kind} current mirror 1:{cell.ratio}, row order {''.join(cell.order)},",
        f"* {cell.dummies} dummy finger(s) at each row end; written by tekmatchcell.views.spice",
        f".subckt {cell.name} {' '.join(cell.ports)}",
        "* match: diode out",
        _device("diode", cell.diode_net, cell.diode_net, rail, body, cell.device, 2 * p),
        _device("out", cell.output_net, cell.diode_net, rail, body, cell.device, 2 * p * cell.ratio),
        _device("dummy", rail, rail, rail, body, cell.device, 2 * cell.dummies),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def diffpair(cell: DiffPair) -> str:
    p, body = cell.pairs_per_device, cell.body_net
    lines = [
        f"* {cell.name}: {cell.device.kind} differential pair, row order {''.join(cell.order)},",
        f"* {cell.dummies} dummy finger(s) at each row end; written by tekmatchcell.views.spice",
        f".subckt {cell.name} {' '.join(cell.ports)}",
        "* match: a b",
        _device("a", cell.outn, cell.inp, cell.tail, body, cell.device, 2 * p),
        _device("b", cell.outp, cell.inn, cell.tail, body, cell.device, 2 * p),
        _device("dummy", cell.tail, body, cell.tail, body, cell.device, 2 * cell.dummies),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def write(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
