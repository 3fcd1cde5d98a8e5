"""SPICE view."""
from __future__ import annotations

from pathlib import Path

from ..describe import (MIM_MODEL, RES_MODEL, CapArray, Capacitor, DiffPair, Diode, Mirror, MirrorPair, Mos,
                        DrainTarget, PowerDetector, ResArray, Resistor, SwitchDevice, TargetNetwork)
from ..primitives import mirrorpair
from ..primitives.resarray import chain, units_of


def _um(length_nm: int) -> str:
    """Whole nanometres as micrometres, every digit kept."""
    text = f"{length_nm // 1000}.{length_nm % 1000:03d}".rstrip("0")
    return text.rstrip(".")


# W is a device's total width (finger width times nf) in micrometres: the kit's models
# scale it by 1u themselves.
def _device(name: str, d: str, g: str, s: str, b: str, mos: Mos, fingers: int, units: int = 1) -> str:
    line = f"X{name} {d} {g} {s} {b} {mos.model} w={_um(mos.w.nm * fingers)} l={_um(mos.l.nm)} nf={fingers}"
    return line + _units(units)


def _units(units: int) -> str:
    """m units in parallel. The kit draws one mismatch for each instance and scales it by
    1/sqrt(w l mult), so mult=m gives the instance the mismatch of the mean of m separate
    units, as the extracted netlist has them; m alone would count the units as one. LVS
    drops mult."""
    return "" if units == 1 else f" m={units} mult={units}"


def _cap_units(units: int) -> str:
    return " m=1" if units == 1 else _units(units)


def mirror_devices(cell: Mirror, names=("diode", "out", "dummy")) -> list[str]:
    rail, body = cell.rail_net, cell.ring.net
    p = cell.pairs_per_unit
    diode, out, dummy = names
    return [
        f"* match: {diode} {out}",
        _device(diode, cell.diode_net, cell.diode_net, rail, body, cell.device, 2 * p),
        _device(out, cell.output_net, cell.diode_net, rail, body, cell.device, 2 * p * cell.ratio),
        _device(dummy, rail, rail, rail, body, cell.device, 2 * cell.dummies),
    ]


def diode_devices(cell: Diode, names=("diode", "dummy")) -> list[str]:
    rail, body = cell.rail_net, cell.ring.net
    diode, dummy = names
    return [_device(diode, cell.diode_net, cell.diode_net, rail, body, cell.device, 2 * cell.pairs),
            _device(dummy, rail, rail, rail, body, cell.device, 2 * cell.dummies)]


def diode(cell: Diode) -> str:
    return _subckt(cell, [f"* {cell.name}: diode-connected {cell.device.kind}, {cell.pairs} finger pairs,",
                          f"* {cell.dummies} dummy finger(s) at each row end; written by tekmatchcell.views.spice"],
                   diode_devices(cell))


def mirror(cell: Mirror) -> str:
    return _subckt(cell, [
        f"* {cell.name}: {cell.device.kind} current mirror 1:{cell.ratio}, row order {''.join(cell.order)},",
        f"* {cell.dummies} dummy finger(s) at each row end; written by tekmatchcell.views.spice",
    ], mirror_devices(cell))


def diffpair_devices(cell: DiffPair, names=("a", "b", "dummy")) -> list[str]:
    p, body = cell.pairs_per_device, cell.body_net
    a, b, dummy = names
    return [
        f"* match: {a} {b}",
        _device(a, cell.outn, cell.inp, cell.tail, body, cell.device, 2 * p),
        _device(b, cell.outp, cell.inn, cell.tail, body, cell.device, 2 * p),
        _device(dummy, cell.tail, body, cell.tail, body, cell.device, 2 * cell.dummies),
    ]


def diffpair(cell: DiffPair) -> str:
    return _subckt(cell, [
        f"* {cell.name}: {cell.device.kind} differential pair, row order {''.join(cell.order)},",
        f"* {cell.dummies} dummy finger(s) at each row end; written by tekmatchcell.views.spice",
    ], diffpair_devices(cell))


def resarray_devices(cell: ResArray, names=("Ra", "Rb", "rdummy"), inner: str = "") -> list[str]:
    """The resistors' units; `inner` prefixes the nodes between units, so that several
    arrays can share one subcircuit."""
    w, l, body = _um(cell.w.nm), _um(cell.l.nm), cell.supply_net
    ports = set(cell.ports)
    lines, matched = [], []
    for group, stem in zip(("A", "B"), names):
        for j, units in enumerate(chain(cell, group), 1):
            bottom, top = (node if node in ports else inner + node for node in units[1:])
            matched.append(f"{stem}{j}")
            lines.append(f"X{stem}{j} {bottom} {top} {body} {RES_MODEL} w={w} l={l}")
    dummies = sum(1 for unit in units_of(cell) if unit == "D")
    lines += [f"X{names[2]}{k} {body} {body} {body} {RES_MODEL} w={w} l={l}" for k in range(1, dummies + 1)]
    return ["* match: " + " ".join(matched)] + lines


def resarray(cell: ResArray) -> str:
    return _subckt(cell, [
        f"* {cell.name}: res_xhigh_po resistors A ({cell.units_a} units) and B ({cell.units_b} units) in series,",
        f"* row order {''.join(cell.order)}, {cell.dummies} dummy unit(s) at each end; written by tekmatchcell.views.spice",
    ], resarray_devices(cell))


def switch(cell: SwitchDevice) -> str:
    res = RES_MODEL
    body, vss = cell.body_node, cell.outer_ring.net
    return _subckt(cell, [
        f"* {cell.name}: nfet RF switch device, {cell.fingers} fingers in a deep n-well isolated p-well,",
        "* gate and body fed through res_xhigh_po resistors; written by tekmatchcell.views.spice",
    ], [
        "* match: m",
        _device("m", cell.d, cell.gate_node, cell.s, body, cell.device, cell.fingers),
        _device("dummy", cell.s, body, cell.s, body, cell.device, 2 * cell.dummies),
        f"XRgate {cell.gate_node} {cell.g} {vss} {res} w={_um(cell.r_gate_w.nm)} l={_um(cell.r_gate_l.nm)}",
        f"XRbody {body} {cell.b} {vss} {res} w={_um(cell.r_body_w.nm)} l={_um(cell.r_body_l.nm)}",
    ])


def mimarray_devices(cell: CapArray, names=("Ca", "Cb", "Cdummy")) -> list[str]:
    """Ca and Cb, top plate first, `m` units each of w by l. The dummies' top plates are
    tied to the bottom plate, so each dummy is shorted."""
    size = f"w={_um(cell.unit_w.nm)} l={_um(cell.unit_l.nm)}"
    a, b, dummy = names
    return [
        f"* match: {a} {b}",
        f"X{a} {cell.top_a} {cell.bottom} {MIM_MODEL} {size}{_cap_units(cell.units_per_cap)}",
        f"X{b} {cell.top_b} {cell.bottom} {MIM_MODEL} {size}{_cap_units(cell.units_per_cap)}",
        f"X{dummy} {cell.bottom} {cell.bottom} {MIM_MODEL} {size}{_cap_units(cell.dummies)}",
    ]


def mimarray(cell: CapArray) -> str:
    return _subckt(cell, [
        f"* {cell.name}: two matched {MIM_MODEL} capacitors of {cell.units_per_cap} units each, "
        f"array {'/'.join(cell.order)},",
        f"* {cell.dummies} dummy units with their top plates on {cell.bottom}; "
        "written by tekmatchcell.views.spice",
    ], mimarray_devices(cell))


def capacitor(cell: Capacitor, name: str) -> str:
    return (f"X{name} {cell.top} {cell.bottom} {MIM_MODEL} w={_um(cell.unit_w.nm)} "
            f"l={_um(cell.unit_l.nm)}{_cap_units(cell.units)}")


def capacitor_cell(cell: Capacitor) -> str:
    return _subckt(cell, [f"* {cell.name}: {MIM_MODEL} of {cell.units} unit(s) in a p+ tap ring;",
                          "* written by tekmatchcell.views.spice"], [capacitor(cell, "C")])


def resistor(cell: Resistor, name: str) -> list[str]:
    nodes = [cell.n] + [f"{name.lower()}_{k}" for k in range(1, cell.units)] + [cell.p]
    return [f"X{name}{k + 1} {nodes[k]} {nodes[k + 1]} {cell.body} {RES_MODEL} w={_um(cell.w.nm)} l={_um(cell.l.nm)}"
            for k in range(cell.units)]


def target_devices(cell: TargetNetwork | DrainTarget) -> list[str]:
    """The diode as units of one finger with its row's dummies, and each resistor as its units in series."""
    if isinstance(cell, DrainTarget):
        return [*resistor(cell.upper, "Rupper"), *resistor(cell.lower, "Rlower")]
    row = cell.diode_row
    return [
        _device("MPdiode", cell.node, cell.node, row.rail_net, row.ring.net, cell.diode, 1, cell.diode_units),
        _device("MPdiodedummy", row.rail_net, row.rail_net, row.rail_net, row.ring.net, cell.diode, 1, 2 * row.dummies),
        *resistor(cell.load, "Rdiode"),
        *resistor(cell.upper, "Rupper"),
        *resistor(cell.link, "Rlink"),
        *resistor(cell.lower, "Rlower"),
    ]


def resistor_cell(cell: Resistor) -> str:
    return _subckt(cell, [f"* {cell.name}: {RES_MODEL} of {cell.units} unit(s) in series in a p+ tap ring;",
                          "* written by tekmatchcell.views.spice"], resistor(cell, "R"))


def mirror_pair_devices(cell: MirrorPair, names=("MP2", "MP3", "MP2R", "MP3R", "MPdummy", "MPiso")) -> list[str]:
    """Each device as `m` units of `fingers` fingers. The kit's pfet models choose their bin
    by the total width, so a narrow unit written as one wide nf device falls in a bin fitted
    for wide fingers and fails at some corners; m keeps each unit in its own bin. The
    isolation fingers between unlike drains are off pfets, one line for each pair of nets."""
    text = "".join(cell.order)
    rail, body, n = cell.ring.net, cell.ring.net, cell.fingers
    diode_a, out_a, diode_b, out_b, dummy, iso = names
    isolations: dict[tuple[str, str], int] = {}
    for pair in mirrorpair.isolation_pairs(cell):
        key = tuple(sorted(pair))
        isolations[key] = isolations.get(key, 0) + 1
    return [
        f"* match: {diode_a} {out_a} {diode_b} {out_b}",
        _device(diode_a, cell.diode_a, cell.diode_a, rail, body, cell.device, n, text.count("a")),
        _device(out_a, cell.output_a, cell.diode_a, rail, body, cell.device, n, text.count("A")),
        _device(diode_b, cell.diode_b, cell.diode_b, rail, body, cell.device, n, text.count("b")),
        _device(out_b, cell.output_b, cell.diode_b, rail, body, cell.device, n, text.count("B")),
        _device(dummy, rail, rail, rail, body, cell.device, n, mirrorpair.dummy_count(cell)),
        *[_device(f"{iso}{k + 1}", one, rail, other, body, cell.device, n, units)
          for k, ((one, other), units) in enumerate(isolations.items())],
    ]


def mirror_pair(cell: MirrorPair) -> str:
    return _subckt(cell, [
        f"* {cell.name}: two matched {cell.device.kind} mirrors 1:{cell.ratio}, rows {' '.join(cell.order)};",
        "* written by tekmatchcell.views.spice"], mirror_pair_devices(cell))


def power_detector(cell: PowerDetector) -> str:
    """The detector as one flat subcircuit, one block of lines for each matched group."""
    lines = [
        "* rectifier MN1 and its replica MN1'",
        *diffpair_devices(cell.rectifier, ("MN1", "MN1R", "MNdummy")),
        "* mirrors MP2/MP3 and MP2'/MP3'",
        *mirror_pair_devices(cell.mirrors),
        "* output resistors Rout and Rout'",
        *resarray_devices(cell.load, ("Rout", "RoutR", "Routdummy"), "rout_"),
        "* filter capacitors Cf and Cf'",
        *mimarray_devices(cell.filter, ("Cf", "CfR", "Cfdummy")),
        "* coupling capacitors Cc and Cc'",
        capacitor(cell.coupling, "Cc"),
        capacitor(cell.replica_coupling, "CcR"),
        "* gate bias resistors Rb and Rb'",
        *resarray_devices(cell.gate_bias, ("Rb", "RbR", "Rbdummy"), "rb_"),
        f"* servo: target {'network' if isinstance(cell.target, TargetNetwork) else 'divider'}, "
        "amplifier, its load and tail reference, vbias bypass",
        *target_devices(cell.target),
        *diffpair_devices(cell.amplifier, ("MPtarget", "MPsense", "MPampdummy")),
        *mirror_devices(cell.amplifier_load, ("MNload", "MNout", "MNloaddummy")),
        *mirror_devices(cell.current_reference, ("MPref", "MPtail", "MPrefdummy")),
        *resistor(cell.reference_resistor, "Rref"),
        capacitor(cell.bypass, "Cbyp"),
    ]
    return _subckt(cell, [
        f"* {cell.name}: 2.4 GHz power detector, rectifier, replica and servo bias;",
        "* written by tekmatchcell.views.spice",
    ], lines)


def block_devices(placed) -> list[str]:
    """One placed primitive's devices, each name prefixed by the instance's name."""
    cell, stem = placed.cell, placed.name
    if isinstance(cell, Mirror):
        return mirror_devices(cell, (f"{stem}_diode", f"{stem}_out", f"{stem}_dummy"))
    if isinstance(cell, DiffPair):
        return diffpair_devices(cell, (f"{stem}_a", f"{stem}_b", f"{stem}_dummy"))
    if isinstance(cell, ResArray):
        return resarray_devices(cell, (f"{stem}_a", f"{stem}_b", f"{stem}_dummy"), f"{stem}_")
    if isinstance(cell, CapArray):
        return mimarray_devices(cell, (f"{stem}_a", f"{stem}_b", f"{stem}_dummy"))
    if isinstance(cell, Capacitor):
        return [capacitor(cell, stem)]
    if isinstance(cell, Diode):
        return diode_devices(cell, (f"{stem}_diode", f"{stem}_dummy"))
    if isinstance(cell, Resistor):
        return resistor(cell, stem)
    if isinstance(cell, MirrorPair):
        return mirror_pair_devices(cell, tuple(f"{stem}_{part}" for part in ("diode_a", "out_a", "diode_b", "out_b",
                                                                             "dummy", "iso")))
    raise ValueError(f"instance {stem}: no SPICE lines for a {type(cell).__name__} in a block")


def block(cell) -> str:
    """A block as one flat subcircuit of its instances' devices."""
    lines = []
    for placed in cell.instances:
        lines += [f"* {placed.name}: {placed.cell.name}"] + block_devices(placed)
    return _subckt(cell, [f"* {cell.name}: block of {len(cell.instances)} placed primitives;",
                          "* written by tekmatchcell.views.spice"], lines)


def _subckt(cell, header: list[str], body: list[str]) -> str:
    return "\n".join(header + [f".subckt {cell.name} {' '.join(cell.ports)}"] + body + [".ends"]) + "\n"


def write(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
