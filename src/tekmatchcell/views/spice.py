"""SPICE view."""
from __future__ import annotations

from pathlib import Path

from ..describe import MIM_MODEL, RES_MODEL, CapArray, DiffPair, Mirror, Mos, ResArray, SwitchDevice
from ..primitives.resarray import chain, units_of


def _um(length_nm: int) -> str:
    """Whole nanometres as micrometres, every digit kept."""
    text = f"{length_nm // 1000}.{length_nm % 1000:03d}".rstrip("0")
    return text.rstrip(".")


# W is a device's total width (finger width times nf) in micrometres: the kit's models
# scale it by 1u themselves.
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


def resarray(cell: ResArray) -> str:
    w, l, body = _um(cell.w.nm), _um(cell.l.nm), cell.supply_net
    model = RES_MODEL
    lines = [
        f"* {cell.name}: res_xhigh_po resistors A ({cell.units_a} units) and B ({cell.units_b} units) in series,",
        f"* row order {''.join(cell.order)}, {cell.dummies} dummy unit(s) at each end; written by tekmatchcell.views.spice",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    names = []
    for group in ("A", "B"):
        for j, (_, bottom, top) in enumerate(chain(cell, group), 1):
            name = f"R{group.lower()}{j}"
            names.append(name)
            lines.append(f"X{name} {bottom} {top} {body} {model} w={w} l={l}")
    lines.insert(3, "* match: " + " ".join(names))
    dummies = sum(1 for unit in units_of(cell) if unit == "D")
    lines += [f"Xrdummy{k} {body} {body} {body} {model} w={w} l={l}" for k in range(1, dummies + 1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def switch(cell: SwitchDevice) -> str:
    res = RES_MODEL
    body, vss = cell.body_node, cell.outer_ring.net
    lines = [
        f"* {cell.name}: nfet RF switch device, {cell.fingers} fingers in a deep n-well isolated p-well,",
        "* gate and body fed through res_xhigh_po resistors; written by tekmatchcell.views.spice",
        f".subckt {cell.name} {' '.join(cell.ports)}",
        "* match: m",
        _device("m", cell.d, cell.gate_node, cell.s, body, cell.device, cell.fingers),
        _device("dummy", cell.s, body, cell.s, body, cell.device, 2 * cell.dummies),
        f"XRgate {cell.gate_node} {cell.g} {vss} {res} w={_um(cell.r_gate_w.nm)} l={_um(cell.r_gate_l.nm)}",
        f"XRbody {body} {cell.b} {vss} {res} w={_um(cell.r_body_w.nm)} l={_um(cell.r_body_l.nm)}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def mimarray(cell: CapArray) -> str:
    """The cell's subcircuit: Ca and Cb, top plate first, `m` units each of w by l. The
    dummies' top plates are tied to the bottom plate, so each dummy is shorted."""
    size = f"w={_um(cell.unit_w.nm)} l={_um(cell.unit_l.nm)}"
    lines = [
        f"* {cell.name}: two matched {MIM_MODEL} capacitors of {cell.units_per_cap} units each, "
        f"array {'/'.join(cell.order)},",
        f"* {cell.dummies} dummy units with their top plates on {cell.bottom}; "
        "written by tekmatchcell.views.spice",
        f".subckt {cell.name} {' '.join(cell.ports)}",
        "* match: Ca Cb",
        f"XCa {cell.top_a} {cell.bottom} {MIM_MODEL} {size} m={cell.units_per_cap}",
        f"XCb {cell.top_b} {cell.bottom} {MIM_MODEL} {size} m={cell.units_per_cap}",
        f"XCdummy {cell.bottom} {cell.bottom} {MIM_MODEL} {size} m={cell.dummies}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def write(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
