"""Layout rule check of matched cells."""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

# --- GDS layers read: (layer, datatype) -------------------------------------------------
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
# text that names a metal's net
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
# conducting layers, and the pairs that touch each other. "poly_wire" is poly NOT the
# resistor marker; "via3_capm" is via3 on a capm, "via3_met3" via3 off every capm.
CONDUCTORS = ("sd", "tap", "poly_wire", "li", "met1", "met2", "met3", "capm", "met4")
CONTACTS = (("sd", "licon"), ("tap", "licon"), ("poly_wire", "licon"), ("licon", "li"),
            ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
            ("met2", "via2"), ("via2", "met3"), ("met3", "via3_met3"), ("via3_met3", "met4"),
            ("capm", "via3_capm"), ("via3_capm", "met4"))
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDSII stream

# --- rule constants ----------------------------------------------------------------------
CENTROID_TOLERANCE_NM = 5   # rule (a): device centroid to group centroid, in x and in y

COMMON_CENTROID = "common-centroid"
INTERDIGITATED = "interdigitated"

# rule (d): the kinds of ring tap, by the implant over the whole tap
P_TAP = "p+"
N_TAP = "n+"
MIXED_TAP = "mixed"
TAP_TEXT = {P_TAP: "p+ (all under psdm)", N_TAP: "n+ (all under nsdm)",
            MIXED_TAP: "neither all p+ nor all n+"}

RES = "res"     # kind of a poly resistor body
MIM = "mim"     # kind of a MIM capacitor unit
NOUN = {"nfet": "gate", "pfet": "gate", RES: "body", MIM: "capm"}   # what a unit is called
UNITS = {"nfet": "nfet gates", "pfet": "pfet gates", RES: "resistor bodies", MIM: "capms"}


class LayoutCheckError(Exception):
    """An input that the check can't read or can't judge; the message names the file."""


@dataclass(frozen=True)
class SpiceDevice:
    name: str                 # instance name without the leading X
    model: str
    nodes: tuple[str, ...]    # the nets, in the line's order (MOS: d g s b; R: r0 r1 [sub]; C: top bottom)
    m: int = 1                # units in parallel (the m= parameter)
    size_nm: tuple[int, int] | None = None   # a resistor's or capacitor's w and l, in nm

    @property
    def kind(self) -> str | None:
        model = self.model.lower()
        if "nfet" in model:
            return "nfet"
        if "pfet" in model:
            return "pfet"
        if "cap_mim" in model:
            return MIM
        if re.search(r"res_\w*po", model):
            return RES
        return None

    # MOS terminals
    @property
    def drain(self) -> str:
        return self.nodes[0]

    @property
    def gate(self) -> str:
        return self.nodes[1]

    @property
    def source(self) -> str:
        return self.nodes[2]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[SpiceDevice, ...]
    groups: tuple[tuple[str, ...], ...]   # one per `* match:` line


class _Placed:
    """A device unit's centre, from its box in nm; is_dummy from its nets and group."""

    @property
    def x_nm(self) -> float:
        return (self.x0_nm + self.x1_nm) / 2

    @property
    def y_nm(self) -> float:
        return (self.y0_nm + self.y1_nm) / 2

    @property
    def noun(self) -> str:
        return NOUN[self.kind]


@dataclass(frozen=True)
class Finger(_Placed):
    """One poly finger over diffusion: its nets, its gate box in nm, its diffusion."""
    kind: str
    gate: str
    source: str
    drain: str
    x0_nm: int
    y0_nm: int
    x1_nm: int
    y1_nm: int
    diffusion: int           # index of the merged diffusion polygon under the gate
    device: str = ""         # the SPICE device that it joins
    group: tuple[str, ...] = ()   # the matched group of that device, if any
    member: str = ""         # the device of the group that it counts for in rule (a)

    @property
    def is_dummy(self) -> bool:
        return not self.group and self.source == self.drain


@dataclass(frozen=True)
class Unit(_Placed):
    """One resistor body (kind RES) or one capm (kind MIM): its two nets and its box in nm.

    For a resistor, a and b are the nets of its two heads (the lower or left head first);
    for a MIM unit, a is the top plate's net and b the bottom plate's."""
    kind: str
    a: str
    b: str
    x0_nm: int
    y0_nm: int
    x1_nm: int
    y1_nm: int
    device: str = ""
    group: tuple[str, ...] = ()
    member: str = ""

    @property
    def is_dummy(self) -> bool:
        return not self.group and self.a == self.b


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str            # "a", "b", "c" or "d"
    group: str           # the group's device names joined by commas, or "none"
    what: str
    x_nm: float
    y_nm: float

    def __str__(self) -> str:
        return (f"{self.cell}: ({self.rule}) group {self.group}: {self.what} "
                f"at ({self.x_nm / 1000:.3f}, {self.y_nm / 1000:.3f}) um")


# --- reading -----------------------------------------------------------------------------

def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    """The GDS, its one top cell; anything else is an error that names the file."""
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    data = path.read_bytes()
    if not data:
        raise LayoutCheckError(f"{path}: the GDS file is empty")
    if not data.startswith(GDS_HEADER):
        raise LayoutCheckError(f"{path}: not a GDSII stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutCheckError(f"{path}: the GDS can't be read: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise LayoutCheckError(f"{path}: needs one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def read_subckt(path: Path, cell: str) -> Subckt:
    """The .subckt named `cell`: its ports, its X lines and its `* match:` lines."""
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such SPICE file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LayoutCheckError(f"{path}: the SPICE file is empty")
    lines = _joined_lines(text)
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                body, ports = [], tuple(w for w in words[2:] if "=" not in w)
        elif words and words[0].lower() == ".ends":
            break
        else:
            body.append(line)
    if body is None:
        raise LayoutCheckError(f"{path}: no .subckt {cell} (the GDS's top cell)")
    groups = tuple(tuple(m.group(1).split()) for line in body
                   if (m := re.match(r"\*\s*match:\s*(.*)$", line.strip(), re.IGNORECASE)))
    groups = tuple(g for g in groups if g)
    if not groups:
        raise LayoutCheckError(f"{path}: .subckt {cell} has no `* match:` line")
    devices = tuple(_device(line, path) for line in body if line.strip()[:1] in ("X", "x"))
    return Subckt(cell, ports, devices, groups)


def _joined_lines(text: str) -> list[str]:
    """SPICE lines with their `+` continuations joined on."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# nets that each kind of device line must have (a resistor's substrate net may be left off)
NODE_COUNTS = {"nfet": (4,), "pfet": (4,), RES: (2, 3), MIM: (2,)}


def _device(line: str, path: Path) -> SpiceDevice:
    """`Xname d g s b model w=.. l=.. nf=..`, `Xname r0 r1 sub model w=.. l=..` or
    `Xname top bottom model w=.. l=.. m=..`."""
    words = [w for w in line.split() if "=" not in w]
    params = dict(w.split("=", 1) for w in line.split() if "=" in w and not w.startswith("="))
    if len(words) < 3:
        raise LayoutCheckError(f"{path}: can't read the device line {line.strip()!r}")
    device = SpiceDevice(words[0][1:], words[-1], tuple(words[1:-1]))
    counts = NODE_COUNTS.get(device.kind, ())
    if device.kind is None and len(words) < 6:
        raise LayoutCheckError(f"{path}: can't read the device line {line.strip()!r}")
    if counts and len(device.nodes) not in counts:
        raise LayoutCheckError(f"{path}: the {device.kind} line {line.strip()!r} has "
                               f"{len(device.nodes)} nets, not {' or '.join(map(str, counts))}")
    if device.kind in (RES, MIM):
        m = {k.lower(): v for k, v in params.items()}.get("m", "1")
        if not re.fullmatch(r"[1-9][0-9]*", m):
            raise LayoutCheckError(f"{path}: m={m} of {line.strip()!r} is not a whole count")
        device = replace(device, m=int(m), size_nm=_size_nm(params, line, path))
    return device


def _size_nm(params: dict[str, str], line: str, path: Path) -> tuple[int, int] | None:
    """w and l of a resistor or capacitor line in nm, or None where the line gives neither."""
    given = {k.lower(): v for k, v in params.items()}
    if "w" not in given and "l" not in given:
        return None
    try:
        return tuple(round(float(given[key]) * 1000) for key in ("w", "l"))
    except (KeyError, ValueError):
        raise LayoutCheckError(f"{path}: can't read w and l of {line.strip()!r}") from None


SIZE_TOLERANCE_NM = 5     # a body's or capm's drawn sides against the line's w and l


def _size_fits(piece, device: SpiceDevice) -> bool:
    """A resistor body or MIM unit joins only a line of its drawn w and l (either way round)."""
    if isinstance(piece, Finger) or device.size_nm is None:
        return True
    drawn = sorted((piece.x1_nm - piece.x0_nm, piece.y1_nm - piece.y0_nm))
    return all(abs(a - b) <= SIZE_TOLERANCE_NM for a, b in zip(drawn, sorted(device.size_nm)))


# --- extraction --------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class TapRing:
    """One hole of a merged tap polygon: the hole, the implant over the tap, the tap's net."""
    hole: db.Polygon         # in database units
    kind: str                # P_TAP, N_TAP or MIXED_TAP
    net: str
    x_nm: float              # centre of the hole's bounding box
    y_nm: float


@dataclass(frozen=True)
class Extraction:
    fingers: list[Finger]
    units: list[Unit]              # resistor bodies and MIM units
    labels: frozenset[str]         # every net name that a label of the GDS gives
    rings: list[TapRing]
    nwell: db.Region               # in database units


def extract(layout: db.Layout, top: db.Cell, path: Path) -> Extraction:
    """Every MOS finger, resistor body and MIM unit, with its nets, from the GDS alone."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in DRAWN.items()}
    layer["gate"] = layer["diff"] & layer["poly"]
    layer["sd"] = layer["diff"] - layer["poly"]
    layer["poly_wire"] = layer["poly"] - layer["poly_res"]
    layer["body"] = layer["poly"] & layer["poly_res"]
    layer["via3_capm"] = layer["via3"] & layer["capm"]
    layer["via3_met3"] = layer["via3"] - layer["capm"]
    gates = {"nfet": layer["gate"] & layer["nsdm"], "pfet": layer["gate"] & layer["psdm"]}
    if layer["gate"].is_empty() and layer["body"].is_empty() and layer["capm"].is_empty():
        raise LayoutCheckError(f"{path}: no device: no gate (no poly over diffusion), no resistor "
                               "body (poly AND 66/13) and no MIM plate (capm)")
    _gates_have_one_implant(layer["gate"], gates, layout.dbu, path)
    for name in ("gate", "sd", "poly_wire", "via3_capm", "via3_met3"):
        l2n.register(layer[name], name)
    for kind, region in gates.items():
        l2n.register(region, f"{kind}.gate")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": layer["sd"], "G": region, "P": layer["poly_wire"]})
    _connect(l2n, layout, layer)
    l2n.extract_netlist()   # devices stay one per gate: the netlist is never combined
    circuit = l2n.netlist().circuit_by_name(top.name)
    polygons = {kind: list(region.merged().each()) for kind, region in gates.items()}
    diffusions = list(layer["diff"].merged().each())
    fingers = [_finger(device, polygons, diffusions, layout.dbu, path) for device in circuit.each_device()]
    units = (_resistor_bodies(l2n, layer, layout.dbu, path)
             + _mim_units(l2n, layer, layout.dbu, path))
    labels = frozenset(n.expanded_name() for n in circuit.each_net() if n.name)
    return Extraction(fingers, units, labels, _tap_rings(l2n, layout, top, layer["tap"], path),
                      _flat(layout, top, "nwell"))


def _flat(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(layout.layer(*DRAWN[name]))).merged()


def _tap_rings(l2n: db.LayoutToNetlist, layout: db.Layout, top: db.Cell, tap_layer: db.Region,
               path: Path) -> list[TapRing]:
    """Each hole of each merged tap polygon, with the kind of tap and the tap's net."""
    psdm, nsdm = _flat(layout, top, "psdm"), _flat(layout, top, "nsdm")
    nm = layout.dbu * 1000
    rings = []
    for polygon in _flat(layout, top, "tap").each():
        if not polygon.holes():
            continue
        tap = db.Region(polygon)
        if (tap - psdm).is_empty() and (tap & nsdm).is_empty():
            kind = P_TAP
        elif (tap - nsdm).is_empty() and (tap & psdm).is_empty():
            kind = N_TAP
        else:
            kind = MIXED_TAP
        net = _probe(l2n, tap_layer, _inner_point(polygon))
        if net is None:
            raise LayoutCheckError(f"{path}: the tap ring at {_where(polygon.bbox(), layout.dbu)} "
                                   "can't be probed for its net")
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            box = hole.bbox()
            rings.append(TapRing(hole, kind, net, (box.left + box.right) / 2 * nm,
                                 (box.bottom + box.top) / 2 * nm))
    return rings


def _gates_have_one_implant(gate: db.Region, gates: dict, dbu: float, path: Path) -> None:
    for region, what in ((gate - gates["nfet"] - gates["pfet"], "neither nsdm nor psdm"),
                         (gates["nfet"] & gates["pfet"], "both nsdm and psdm")):
        if not region.is_empty():
            box = region.bbox()
            raise LayoutCheckError(f"{path}: a gate under {what} at "
                                   f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um")


def _connect(l2n: db.LayoutToNetlist, layout: db.Layout, layer: dict) -> None:
    for name in CONDUCTORS:
        l2n.connect(layer[name])
    for a, b in CONTACTS:
        l2n.connect(layer[a], layer[b])
    for metal, ld in LABELS.items():
        l2n.connect(layer[metal], l2n.make_text_layer(layout.layer(*ld), f"{metal}.label"))


def _net_name(device: db.Device, terminal: str) -> str:
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    return net.expanded_name() if net is not None else "(open)"


def _finger(device: db.Device, gates: dict[str, list], diffusions: list, dbu: float, path: Path) -> Finger:
    """The device's gate polygon (the one under its position) and its diffusion."""
    kind = device.device_class().name
    centre = device.trans.disp
    spot = db.Point(round(centre.x / dbu), round(centre.y / dbu))
    boxes = [p.bbox() for p in gates[kind] if p.inside(spot)]
    under = [i for i, p in enumerate(diffusions) if p.inside(spot)]
    if len(boxes) != 1 or len(under) != 1:
        raise LayoutCheckError(f"{path}: can't place the {kind} gate at "
                               f"({centre.x:.3f}, {centre.y:.3f}) um")
    box, nm = boxes[0], dbu * 1000
    return Finger(kind, _net_name(device, "G"), _net_name(device, "S"), _net_name(device, "D"),
                  *_box_nm(box, dbu), under[0])


def _box_nm(box: db.Box, dbu: float) -> tuple[int, int, int, int]:
    nm = dbu * 1000
    return round(box.left * nm), round(box.bottom * nm), round(box.right * nm), round(box.top * nm)


def _where(box: db.Box, dbu: float) -> str:
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def _inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon, off its edges: the vertex mean of one of its trapezoids."""
    for part in polygon.decompose_trapezoids():
        points = list(part.each_point())
        spot = db.Point(round(sum(p.x for p in points) / len(points)),
                        round(sum(p.y for p in points) / len(points)))
        if polygon.inside(spot):
            return spot
    return polygon.bbox().center()


def _probe(l2n: db.LayoutToNetlist, region: db.Region, spot: db.Point) -> str | None:
    net = l2n.probe_net(region, spot)
    return net.expanded_name() if net is not None else None


def _resistor_bodies(l2n: db.LayoutToNetlist, layer: dict, dbu: float, path: Path) -> list[Unit]:
    """One unit per body polygon; its nets those of the two heads (conducting poly) it touches."""
    units = []
    for body in layer["body"].merged().each():
        heads = list(layer["poly_wire"].interacting(db.Region(body)).merged().each())
        box = body.bbox()
        if len(heads) != 2:
            raise LayoutCheckError(f"{path}: the resistor body at {_where(box, dbu)} touches "
                                   f"{len(heads)} contact head(s) of poly, not 2")
        heads.sort(key=lambda h: (h.bbox().center().y, h.bbox().center().x))
        a, b = (_probe(l2n, layer["poly_wire"], _inner_point(h)) for h in heads)
        if a is None or b is None:
            raise LayoutCheckError(f"{path}: a head of the resistor body at {_where(box, dbu)} "
                                   "can't be probed for its net")
        units.append(Unit(RES, a, b, *_box_nm(box, dbu)))
    return units


def _mim_units(l2n: db.LayoutToNetlist, layer: dict, dbu: float, path: Path) -> list[Unit]:
    """One unit per capm polygon; top = its own net, bottom = the met3's under it."""
    units = []
    for plate in layer["capm"].merged().each():
        spot, box = _inner_point(plate), plate.bbox()
        top, bottom = _probe(l2n, layer["capm"], spot), _probe(l2n, layer["met3"], spot)
        if bottom is None:
            raise LayoutCheckError(f"{path}: the capm at {_where(box, dbu)} has no met3 under it")
        units.append(Unit(MIM, top, bottom, *_box_nm(box, dbu)))
    return units


# --- joining the devices to the SPICE devices ----------------------------------------------

def _group_of(subckt: Subckt, spice: Path) -> dict[str, tuple[str, ...]]:
    group_of: dict[str, tuple[str, ...]] = {}
    for group in subckt.groups:
        for name in group:
            if name in group_of:
                raise LayoutCheckError(f"{spice}: device {name} is in two `* match:` lines")
            group_of[name] = group
    return group_of


def _is_anonymous(net: str) -> bool:
    """A net that no label names: KLayout calls it $N."""
    return net.startswith("$")


def _terminals(device: SpiceDevice) -> tuple[str, ...]:
    """The nets that a piece's nets are matched to: d g s, r0 r1, or top bottom."""
    return device.nodes[:3] if device.kind in ("nfet", "pfet") else device.nodes[:2]


def _pairings(piece, device: SpiceDevice) -> list[list[tuple[str, str]]]:
    """Each way of reading the piece's nets as the device's: (layout net, SPICE net) pairs."""
    if isinstance(piece, Finger):
        d, g, s = _terminals(device)
        return [[(piece.gate, g), (piece.source, s), (piece.drain, d)],
                [(piece.gate, g), (piece.source, d), (piece.drain, s)]]
    one, other = _terminals(device)
    if piece.kind == MIM:
        return [[(piece.a, one), (piece.b, other)]]
    return [[(piece.a, one), (piece.b, other)], [(piece.a, other), (piece.b, one)]]


def _fits(piece, device: SpiceDevice, nets: dict[str, str], taken: set[str],
          free: set[str]) -> list[dict[str, str]]:
    """Each way that the piece's nets can stand for the device's: the new net matches it needs.

    A net already matched must stand for the same SPICE net; an unlabelled net not yet
    matched may stand for a free SPICE net (no port, no label) that no other net stands for."""
    ways = []
    if not _size_fits(piece, device):
        return ways
    for pairs in _pairings(piece, device):
        new: dict[str, str] = {}
        for net, want in pairs:
            have = nets.get(net, new.get(net))
            if have is None and _is_anonymous(net) and want in free and want not in taken \
                    and want not in new.values():
                new[net] = want
            elif have != want:
                break
        else:
            if new not in ways:
                ways.append(new)
    return ways


def _alike(device: SpiceDevice, matched: frozenset[str] = frozenset()) -> tuple:
    """Devices that no layout can tell apart. Resistors or capacitors: one kind, one model,
    the same two nets. A MOS line of a matched group is a class of its own (its fingers all
    join it); MOS lines outside every group with one model and the same four nets, such as
    the dummies of two primitives placed in one block, are one class."""
    if device.kind in ("nfet", "pfet"):
        if device.name in matched:
            return device.kind, device.name, ()
        return device.kind, device.model.lower(), tuple(device.nodes[:4])
    a, b = _terminals(device)
    return device.kind, device.model.lower(), (a, b) if device.kind == MIM else tuple(sorted((a, b)))


def _where_piece(piece) -> str:
    place = f"({piece.x_nm / 1000:.3f}, {piece.y_nm / 1000:.3f}) um"
    if isinstance(piece, Finger):
        return f"the {piece.kind} finger at {place} (gate {piece.gate}, source/drain {piece.source} {piece.drain})"
    what = "resistor body" if piece.kind == RES else "MIM unit (capm)"
    return f"the {what} at {place} (nets {piece.a} {piece.b})"


def join(fingers: list[Finger], units: list[Unit], subckt: Subckt, labels: frozenset[str],
         spice: Path) -> tuple[list[Finger], list[Unit], dict[str, str]]:
    """Each finger, resistor body and MIM unit with the SPICE device, the matched group and
    the member of that group that it belongs to; and the SPICE net that each net of those
    pieces stands for.

    Labelled nets stand for the SPICE nets of their names. The others are learnt: a piece
    that one SPICE device (or one class of alike resistors or capacitors) alone fits
    joins it, and the nets it fits by are then known; this runs until nothing more is
    learnt. A piece left with no fit, or with more than one, is an error."""
    group_of = _group_of(subckt, spice)
    pieces = list(fingers) + list(units)
    devices = [d for d in subckt.devices if d.kind is not None]
    free = {n for d in devices for n in _terminals(d)} - set(subckt.ports) - labels
    nets = {n: n for p in pieces for n in _nets_of(p) if not _is_anonymous(n)}
    taken = set(nets.values())
    matched = frozenset(group_of)
    classes: dict[int, tuple] = {}   # piece index -> the _alike key of the devices that it joins
    learning = True
    while learning:
        learning = False
        for i, piece in enumerate(pieces):
            if i in classes:
                continue
            options = {}
            for d in devices:
                if d.kind == piece.kind:
                    for new in _fits(piece, d, nets, taken, free):
                        options[(_alike(d, matched), tuple(sorted(new.items())))] = new
            if len(options) == 1:
                (key, _), new = next(iter(options.items()))
                classes[i] = key
                nets.update(new)
                taken.update(new.values())
                learning = True
    for i, piece in enumerate(pieces):
        if i not in classes:
            fits = {_alike(d, matched) for d in devices if d.kind == piece.kind and _fits(piece, d, nets, taken, free)}
            how = "no SPICE device" if not fits else "more than one SPICE device"
            raise LayoutCheckError(f"{spice}: {_where_piece(piece)} joins {how} of .subckt {subckt.name}")
    joined = list(pieces)
    for key in sorted(set(classes.values())):
        alike = [d for d in devices if _alike(d, matched) == key]
        mine = sorted((i for i, k in classes.items() if k == key),
                      key=lambda i: (pieces[i].y_nm, pieces[i].x_nm))
        if key[0] in ("nfet", "pfet"):
            slots = [alike[0].name] * len(mine)
        else:
            slots = _unit_slots(alike, [pieces[i] for i in mine], key, group_of, spice)
        for i, name in zip(mine, slots):
            joined[i] = replace(pieces[i], device=name, group=group_of.get(name, ()))
    named = {p.device for p in joined}
    for d in devices:
        if d.kind in (RES, MIM) and d.name not in named:
            raise LayoutCheckError(f"{spice}: {d.name} (m={d.m}) joins no {NOUN[d.kind]} of the GDS")
    missing = sorted(set(group_of) - named)
    if missing:
        raise LayoutCheckError(f"{spice}: matched device(s) {', '.join(missing)} join no device of the GDS")
    members = _members(subckt)
    joined = [replace(p, member=members.get(p.device, p.device)) for p in joined]
    return joined[:len(fingers)], joined[len(fingers):], nets


def _nets_of(piece) -> tuple[str, ...]:
    return (piece.gate, piece.source, piece.drain) if isinstance(piece, Finger) else (piece.a, piece.b)


def _unit_slots(alike: list[SpiceDevice], units: list[Unit], key: tuple, group_of: dict,
                spice: Path) -> list[str]:
    """The device that each unit of one class joins: the lines in order, each m units."""
    names = " ".join(d.name for d in alike)
    if len(alike) > 1 and any(d.name in group_of for d in alike):
        raise LayoutCheckError(f"{spice}: matched devices {names} have the same nets; "
                               "the GDS can't tell them apart")
    want = sum(d.m for d in alike)
    if len(units) != want:
        what = "resistor bodies" if key[0] == RES else "MIM units (capm)"
        raise LayoutCheckError(f"{spice}: {len(units)} {what} of the GDS join {names} "
                               f"(nets {' '.join(key[2])}), whose m adds up to {want}")
    return [d.name for d in alike for _ in range(d.m)]


def _members(subckt: Subckt) -> dict[str, str]:
    """Resistor units of one group in series (a shared net that is no port) or in parallel
    (both nets shared) are one resistor: each unit's name to the resistor's, "Ra1+Ra2+..".

    Every other device counts as itself."""
    by_name = {d.name: d for d in subckt.devices}
    members: dict[str, str] = {}
    for group in subckt.groups:
        units = [by_name[n] for n in group if n in by_name and by_name[n].kind == RES]
        parent = {d.name: d.name for d in units}

        def root(name: str) -> str:
            while parent[name] != name:
                name = parent[name]
            return name

        for i, one in enumerate(units):
            for other in units[i + 1:]:
                one_nets, other_nets = set(_terminals(one)), set(_terminals(other))
                if (one_nets & other_nets) - set(subckt.ports) or one_nets == other_nets:
                    parent[root(other.name)] = root(one.name)
        for d in units:
            members[d.name] = "+".join(u.name for u in units if root(u.name) == root(d.name))
    return members


# --- rows ------------------------------------------------------------------------------------

def rows_of(fingers: list[Finger]) -> list[list[Finger]]:
    """Fingers on one diffusion with one gate y span, each row ordered by the gate's x."""
    rows: dict[tuple[int, int, int], list[Finger]] = {}
    for f in fingers:
        rows.setdefault((f.diffusion, f.y0_nm, f.y1_nm), []).append(f)
    return _ordered(rows.values())


def resistor_rows(units: list[Unit]) -> list[list[Unit]]:
    """Resistor bodies with one y span, each row ordered by x."""
    rows: dict[tuple[int, int], list[Unit]] = {}
    for u in units:
        if u.kind == RES:
            rows.setdefault((u.y0_nm, u.y1_nm), []).append(u)
    return _ordered(rows.values())


def mim_rows(units: list[Unit]) -> list[list[Unit]]:
    """MIM units with one centre y: the rows of the array, each ordered by x."""
    rows: dict[float, list[Unit]] = {}
    for u in units:
        if u.kind == MIM:
            rows.setdefault(u.y_nm, []).append(u)
    return _ordered(rows.values())


def _ordered(rows) -> list[list]:
    ordered = [sorted(row, key=lambda f: f.x_nm) for row in rows]
    return sorted(ordered, key=lambda row: (row[0].y_nm, row[0].x_nm))


# --- (a) the order of a matched group --------------------------------------------------------
# A placed unit is (device, x, y); a row is a list of them.

def is_common_centroid(rows, tolerance: float = CENTROID_TOLERANCE_NM) -> bool:
    """Every device's mean centre lies within `tolerance` of the group's, in x and in y."""
    _, dx, dy = worst_offset(rows)
    return abs(dx) <= tolerance and abs(dy) <= tolerance


def worst_offset(rows) -> tuple[str, float, float]:
    """The device whose mean centre lies furthest from the group's, in x or in y, and its
    offset (x, y) from the group's mean centre."""
    placed = [f for row in rows for f in row]
    gx, gy = _mean(placed)
    offsets = []
    for device in sorted({name for name, _, _ in placed}):
        dx, dy = _mean([f for f in placed if f[0] == device])
        offsets.append((device, dx - gx, dy - gy))
    return max(offsets, key=lambda o: max(abs(o[1]), abs(o[2])))


def runs_cycle(rows) -> bool:
    """Every row reads as runs of one length cycling through all devices in one order.

    The cycle must come round again (more runs than devices): AABB is two blocks; ABA,
    ABAB and AABBAA cycle."""
    devices = {name for row in rows for name, _, _ in row}
    for row in rows:
        if not row:
            continue
        runs = _runs([name for name, _, _ in sorted(row, key=lambda f: f[1])])
        names, lengths = [n for n, _ in runs], {k for _, k in runs}
        cycle = names[:len(devices)]
        if len(lengths) != 1 or set(cycle) != devices or len(names) <= len(devices):
            return False
        if any(name != cycle[i % len(cycle)] for i, name in enumerate(names)):
            return False
    return True


def is_interdigitated(rows, tolerance: float = CENTROID_TOLERANCE_NM) -> bool:
    """The runs cycle in every row, and the device centroids coincide as for common-centroid.

    A row that cycles but whose centroids lie apart (ABAB: one run apart) is not matched."""
    return runs_cycle(rows) and is_common_centroid(rows, tolerance)


def placement(rows) -> str | None:
    """INTERDIGITATED, COMMON_CENTROID (centroids coincide, the runs don't cycle) or None."""
    if is_interdigitated(rows):
        return INTERDIGITATED
    if is_common_centroid(rows):
        return COMMON_CENTROID
    return None


def _mean(placed) -> tuple[float, float]:
    return (sum(x for _, x, _ in placed) / len(placed), sum(y for _, _, y in placed) / len(placed))


def _runs(names: list[str]) -> list[tuple[str, int]]:
    runs: list[tuple[str, int]] = []
    for name in names:
        if runs and runs[-1][0] == name:
            runs[-1] = (name, runs[-1][1] + 1)
        else:
            runs.append((name, 1))
    return runs


def check_order(cell: str, subckt: Subckt, rows: list[list]) -> list[Finding]:
    findings = []
    for group in subckt.groups:
        placed = [[(f.member, f.x_nm, f.y_nm) for f in row if f.group == group] for row in rows]
        placed = [row for row in placed if row]
        if placed and placement(placed) is None:
            gx, gy = _mean([f for row in placed for f in row])
            order = " / ".join(" ".join(f"{n}*{k}" for n, k in _runs([f[0] for f in row])) for row in placed)
            device, dx, dy = worst_offset(placed)
            findings.append(Finding(cell, "a", ",".join(group),
                                    f"order {order} is neither common-centroid nor interdigitated: "
                                    f"the centroid of {device} lies {dx:+.1f} nm in x and {dy:+.1f} nm "
                                    f"in y off the group's (limit {CENTROID_TOLERANCE_NM} nm)", gx, gy))
    return findings


# --- (b) dummies at the row ends ----------------------------------------------------------------

def _groups_text(units) -> str:
    return " ".join(",".join(g) for g in sorted({u.group for u in units if u.group}))


def check_row_ends(cell: str, rows: list[list]) -> list[Finding]:
    findings = []
    for row in rows:
        if not any(f.group for f in row):
            continue
        for end in [row[0]] if len(row) == 1 else [row[0], row[-1]]:
            if not end.is_dummy:
                noun = "finger" if isinstance(end, Finger) else end.noun
                findings.append(Finding(cell, "b", _groups_text(row),
                                        f"row end {noun} of {end.device} is not a dummy", end.x_nm, end.y_nm))
    return findings


# MIM units this close belong to one array; separate capacitors of a block lie further apart,
# each in its own ring (an array's units stand 0.84 to 1.6 um apart)
ARRAY_GAP_NM = 2000


def mim_arrays(units: list[Unit]) -> list[list[Unit]]:
    """The MIM units, split into arrays: units within ARRAY_GAP_NM of each other, chained."""
    mim = [u for u in units if u.kind == MIM]
    parent = list(range(len(mim)))

    def root(i: int) -> int:
        while parent[i] != i:
            i = parent[i]
        return i

    for i, one in enumerate(mim):
        for j in range(i + 1, len(mim)):
            other = mim[j]
            gap_x = max(one.x0_nm, other.x0_nm) - min(one.x1_nm, other.x1_nm)
            gap_y = max(one.y0_nm, other.y0_nm) - min(one.y1_nm, other.y1_nm)
            if max(gap_x, gap_y) <= ARRAY_GAP_NM:
                parent[root(j)] = root(i)
    arrays: dict[int, list[Unit]] = {}
    for i, u in enumerate(mim):
        arrays.setdefault(root(i), []).append(u)
    return list(arrays.values())


def check_array_edge(cell: str, units: list[Unit]) -> list[Finding]:
    """In each array that holds a matched group, every MIM unit on the array's outer
    boundary is a dummy; an array of one row or column is a row."""
    findings = []
    for mim in mim_arrays(units):
        xs, ys = sorted({u.x_nm for u in mim}), sorted({u.y_nm for u in mim})
        if not any(u.group for u in mim):
            continue
        if len(xs) < 2 or len(ys) < 2:
            findings += check_row_ends(cell, [sorted(mim, key=lambda u: (u.x_nm, u.y_nm))])
            continue
        edge = [u for u in mim if u.x_nm in (xs[0], xs[-1]) or u.y_nm in (ys[0], ys[-1])]
        findings += [Finding(cell, "b", _groups_text(mim),
                             f"capm of {u.device} on the array's outer boundary is not a dummy", u.x_nm, u.y_nm)
                     for u in sorted(edge, key=lambda u: (u.y_nm, u.x_nm)) if not u.is_dummy]
    return findings


# --- (c) the closed tap ring ----------------------------------------------------------------------

def check_ring(cell: str, layout: db.Layout, top: db.Cell, devices: list) -> list[Finding]:
    """Each gate, resistor body and capm lies in a hole of the merged tap."""
    tap = db.Region(top.begin_shapes_rec(layout.layer(*DRAWN["tap"]))).merged()
    if tap.is_empty():
        x = (min(f.x0_nm for f in devices) + max(f.x1_nm for f in devices)) / 2
        y = (min(f.y0_nm for f in devices) + max(f.y1_nm for f in devices)) / 2
        return [Finding(cell, "c", "all", "no tap at all, so no ring encloses the devices", x, y)]
    holes = tap.holes()
    per_nm = 1 / (layout.dbu * 1000)
    findings = []
    for f in devices:
        shape = db.Region(db.Box(round(f.x0_nm * per_nm), round(f.y0_nm * per_nm),
                                 round(f.x1_nm * per_nm), round(f.y1_nm * per_nm)))
        if not (shape - holes).is_empty():
            findings.append(Finding(cell, "c", ",".join(f.group) or "none",
                                    f"{f.noun} of {f.device} lies in no closed tap ring", f.x_nm, f.y_nm))
    return findings


# --- (d) the ring's tap type and net ---------------------------------------------------------------

def check_ring_kind(cell: str, rings: list[TapRing], nwell: db.Region, devices: list,
                    subckt: Subckt, nets: dict[str, str], dbu: float, spice: Path) -> list[Finding]:
    """The innermost ring round each device: its tap of the kind and on the net the device's
    body needs. One finding per ring and unmet kind, and per ring and unmet net."""
    per_nm = 1 / (dbu * 1000)
    held: dict[int, list] = {}
    for piece in devices:
        box = db.Region(db.Box(round(piece.x0_nm * per_nm), round(piece.y0_nm * per_nm),
                               round(piece.x1_nm * per_nm), round(piece.y1_nm * per_nm)))
        around = [i for i, ring in enumerate(rings) if (box - db.Region(ring.hole)).is_empty()]
        if around:
            held.setdefault(min(around, key=lambda i: rings[i].hole.area()), []).append(piece)
    body = _BodyNets(subckt, spice)
    findings = []
    for i, pieces in sorted(held.items()):
        ring = rings[i]
        groups = _groups_text(pieces) or "none"
        kinds: dict[str, list] = {}
        bodies: dict[str, list] = {}
        for piece in pieces:
            x, y = round(piece.x_nm * per_nm), round(piece.y_nm * per_nm)
            on_nwell = (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) - nwell).is_empty()
            kinds.setdefault(_wanted_kind(piece, on_nwell), []).append(piece)
            bodies.setdefault(body.of(piece), []).append(piece)
        for kind, wanting in sorted(kinds.items()):
            if kind != ring.kind:
                findings.append(Finding(cell, "d", groups,
                                        f"ring tap is {TAP_TEXT[ring.kind]}; the {_names(wanting)} "
                                        f"need {TAP_TEXT[kind]}", ring.x_nm, ring.y_nm))
        stands_for = nets.get(ring.net, None if _is_anonymous(ring.net) else ring.net)
        for net, wanting in sorted(bodies.items()):
            if stands_for != net:
                have = ring.net
                if stands_for is None:
                    have += " (no label, and no device terminal on it)"
                elif stands_for != ring.net:
                    have += f" (the SPICE net {stands_for})"
                findings.append(Finding(cell, "d", groups,
                                        f"ring tap is on net {have}, not on {net}, "
                                        f"the body net of the {_names(wanting)}", ring.x_nm, ring.y_nm))
    return findings


def _wanted_kind(piece, on_nwell: bool) -> str:
    """p+ round an nfet, n+ round a pfet; round a resistor or a capm, the tap of the well
    under its centre (n+ on n-well, else p+)."""
    if piece.kind in ("nfet", "pfet"):
        return P_TAP if piece.kind == "nfet" else N_TAP
    return N_TAP if on_nwell else P_TAP


def _names(pieces) -> str:
    """'nfet gates of diode, out' and the like, one phrase per kind of unit."""
    by_kind: dict[str, set[str]] = {}
    for piece in pieces:
        by_kind.setdefault(piece.kind, set()).add(piece.device)
    return "; ".join(f"{UNITS[kind]} of {', '.join(sorted(names))}" for kind, names in sorted(by_kind.items()))


class _BodyNets:
    """The SPICE net of each device's body: a MOS line's bulk (its fourth net), a resistor
    line's third net; for a MIM line or a resistor line of two nets, the one port of the
    subckt that no device line names, or where every port is named (a block), the one bulk
    net of all its nfet lines, the substrate's."""

    def __init__(self, subckt: Subckt, spice: Path):
        self.by_name = {d.name: d for d in subckt.devices}
        named = {n for d in subckt.devices for n in d.nodes}
        self.free_ports = [port for port in subckt.ports if port not in named]
        if not self.free_ports:
            bulks = sorted({d.nodes[3] for d in subckt.devices if d.kind == "nfet"})
            self.free_ports = bulks if len(bulks) == 1 else []
        self.subckt, self.spice = subckt, spice

    def of(self, piece) -> str:
        device = self.by_name[piece.device]
        if device.kind in ("nfet", "pfet"):
            return device.nodes[3]
        if device.kind == RES and len(device.nodes) == 3:
            return device.nodes[2]
        if len(self.free_ports) != 1:
            ports = " ".join(self.free_ports) or "none"
            raise LayoutCheckError(f"{self.spice}: the ring net of {device.name} is the one port of "
                                   f".subckt {self.subckt.name} that no device line names, or else "
                                   f"the one bulk net of its nfets; such nets: {ports}")
        return self.free_ports[0]


# --- the whole check of one cell ------------------------------------------------------------------

def check_cell(gds: Path, spice: Path) -> tuple[str, list[Finding]]:
    """The cell's name and its findings; an input that can't be judged raises LayoutCheckError."""
    gds, spice = Path(gds), Path(spice)
    layout, top = read_layout(gds)
    found = extract(layout, top, gds)
    subckt = read_subckt(spice, top.name)
    fingers, units, nets = join(found.fingers, found.units, subckt, found.labels, spice)
    devices = fingers + units
    rows = rows_of(fingers) + resistor_rows(units)
    findings = (check_order(top.name, subckt, rows + mim_rows(units))
                + check_row_ends(top.name, rows) + check_array_edge(top.name, units)
                + check_ring(top.name, layout, top, devices)
                + check_ring_kind(top.name, found.rings, found.nwell, devices, subckt, nets,
                                  layout.dbu, spice))
    return top.name, findings


# --- the command line ------------------------------------------------------------------------------

USAGE = "usage: python -m tekmatchcell.layoutcheck GDS SPICE [GDS SPICE ...]"


def main(argv: list[str]) -> int:
    """Check each (GDS, SPICE) pair; 0 when all are clean, 1 on any finding, 2 on any error."""
    if not argv or len(argv) % 2:
        print(f"layoutcheck: error: needs pairs of GDS and SPICE files\n{USAGE}", file=sys.stderr)
        return 2
    status = 0
    for gds, spice in zip(argv[0::2], argv[1::2]):
        try:
            cell, findings = check_cell(Path(gds), Path(spice))
        except LayoutCheckError as err:
            print(f"layoutcheck: error: {err}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
        if findings:
            status = max(status, 1)
        else:
            print(f"{cell}: layout rule check clean")
    return status
