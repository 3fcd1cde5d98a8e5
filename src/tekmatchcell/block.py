"""Block assembly."""
from __future__ import annotations

from dataclasses import dataclass

from .describe import CapArray, Capacitor, DiffPair, Diode, Mirror, MirrorPair, ResArray, Resistor, SwitchDevice
from .draw.shapes import Drawing, Label, Rect
from .primitives import capacitor, diffpair, diode, mimarray, mirror, mirrorpair, resarray, resistor, switch
from .tech import sky130 as t
from .units import GRID_NM, UnitError

ORIENTATIONS = ("R0", "MX", "MY", "R180")
LAYERS = {"met1": t.MET1, "met2": t.MET2, "met3": t.MET3, "met4": t.MET4}
# Each via: its cut, the layer below and above, the cut's size and the pad around it on
# each. A pad on met3 or met4 is 0.5 um square, so that a pad alone in a stack keeps the
# least area of m3.6 and m4.4a (0.24 um^2).
STACK_PAD_SIDE_NM = 500
STACK_PAD_NM = (STACK_PAD_SIDE_NM - t.VIA2_1A) // 2
assert t.VIA3_1 == t.VIA2_1A and STACK_PAD_SIDE_NM ** 2 >= 240_000
VIAS = {
    "via1": (t.VIA1, t.MET1, t.MET2, t.VIA_1A, t.VIA_5A, t.VIA_5A),
    "via2": (t.VIA2, t.MET2, t.MET3, t.VIA2_1A, t.VIA2_4A, STACK_PAD_NM),
    "via3": (t.VIA3, t.MET3, t.MET4, t.VIA3_1, STACK_PAD_NM, STACK_PAD_NM),
}
STACK = ("met1", "met2", "met3", "met4")
# Width of a block's own wires on each layer: a via's pad, so a wire ends in one
WIRE_NM = {"met1": 320, "met2": 370, "met3": 500, "met4": 500}
DRAWERS = {Mirror: mirror.draw, DiffPair: diffpair.draw, ResArray: resarray.draw,
           SwitchDevice: switch.draw, CapArray: mimarray.draw, Capacitor: capacitor.draw,
           Resistor: resistor.draw, Diode: diode.draw, MirrorPair: mirrorpair.draw}


@dataclass(frozen=True)
class Placed:
    """One primitive's description placed in a block: its lower left corner at (x, y) nm,
    after the orientation is applied about the cell's own origin."""
    name: str
    cell: object
    x: int
    y: int
    orientation: str = "R0"

    def __post_init__(self):
        if type(self.cell) not in DRAWERS:
            raise UnitError(f"instance {self.name}: a {type(self.cell).__name__} can't be placed")
        if self.orientation not in ORIENTATIONS:
            raise UnitError(f"instance {self.name}: orientation {self.orientation!r} is not one of {ORIENTATIONS}")
        for value in (self.x, self.y):
            if not isinstance(value, int) or value % GRID_NM:
                raise UnitError(f"instance {self.name}: origin ({self.x}, {self.y}) nm is off the {GRID_NM} nm grid")


@dataclass(frozen=True)
class Wire:
    """A straight piece of a net's route on met1, met2 or met3, as a rectangle in nm."""
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise UnitError(f"wire of {self.net}: layer {self.layer!r} is not one of {sorted(LAYERS)}")

    def rect(self) -> Rect:
        return Rect(LAYERS[self.layer], self.x0, self.y0, self.x1, self.y1, self.net)


@dataclass(frozen=True)
class Via:
    """A via of a net centred at (x, y) nm, with a square pad on both of its metals."""
    net: str
    kind: str
    x: int
    y: int

    def __post_init__(self):
        if self.kind not in VIAS:
            raise UnitError(f"via of {self.net}: {self.kind!r} is not one of {sorted(VIAS)}")

    def rects(self) -> list[Rect]:
        cut, below, above, size, pad_below, pad_above = VIAS[self.kind]
        half, low, high = size // 2, size // 2 + pad_below, size // 2 + pad_above
        return [Rect(cut, self.x - half, self.y - half, self.x + half, self.y + half, self.net),
                Rect(below, self.x - low, self.y - low, self.x + low, self.y + low, self.net),
                Rect(above, self.x - high, self.y - high, self.x + high, self.y + high, self.net)]


@dataclass(frozen=True)
class Block:
    """Placed primitives, the wires and vias that join their nets, and the ports, each a pin
    on a metal of the top cell. A primitive's own port labels carry the block's net names,
    since each description is renamed to the block's nets before it is placed."""
    name: str
    instances: tuple[Placed, ...]
    wires: tuple[Wire, ...]
    vias: tuple[Via, ...]
    pins: tuple[Wire, ...]
    alike: tuple[tuple[str, str], ...] = ()     # nets of matched paths, routed alike

    def __post_init__(self):
        names = [placed.name for placed in self.instances]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise UnitError(f"block {self.name}: instance names {twice} are used twice")
        for one, other in self.alike:
            mine, theirs = routing(self, one), routing(self, other)
            if mine["vias"] != theirs["vias"] or set(mine["length"]) != set(theirs["length"]):
                raise UnitError(f"block {self.name}: nets {one} and {other} must be routed alike, but "
                                f"{one} has {_said(mine)} and {other} has {_said(theirs)}")
            for layer, length in mine["length"].items():
                if abs(length - theirs["length"][layer]) > GRID_NM:
                    raise UnitError(f"block {self.name}: nets {one} and {other} must be routed alike, but "
                                    f"on {layer} {one} runs {length} nm and {other} {theirs['length'][layer]} nm")

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys(pin.net for pin in self.pins))


def routing(block: Block, net: str) -> dict:
    """A net's wiring: the length of its wires on each layer (the long side of each
    rectangle), and how many vias of each kind it has."""
    length: dict[str, int] = {}
    for wire in block.wires:
        if wire.net == net:
            length[wire.layer] = length.get(wire.layer, 0) + max(wire.x1 - wire.x0, wire.y1 - wire.y0)
    vias: dict[str, int] = {}
    for via in block.vias:
        if via.net == net:
            vias[via.kind] = vias.get(via.kind, 0) + 1
    return {"length": length, "vias": vias}


def _said(wiring: dict) -> str:
    layers = ", ".join(f"{n} nm of {layer}" for layer, n in sorted(wiring["length"].items())) or "no wire"
    vias = ", ".join(f"{n} {kind}" for kind, n in sorted(wiring["vias"].items())) or "no via"
    return f"{layers} and {vias}"


def drop_point(pin: Rect) -> tuple[int, int]:
    """Where a route lands on a pin: its centre, on the grid."""
    return ((pin.x0 + pin.x1) // 2 // GRID_NM * GRID_NM, (pin.y0 + pin.y1) // 2 // GRID_NM * GRID_NM)


def trunk(net: str, pins: list[Rect], level: int) -> tuple[tuple[Wire, ...], tuple[Via, ...]]:
    """Join pins of one net by a met3 trunk at y = level, with a met3 drop to each pin: a
    via2 onto a met2 pin, a via1 and a via2 onto a met1 pin. Every drop has the same width
    and vias, so pins of matched devices reached alike get alike wiring."""
    if level % GRID_NM:
        raise UnitError(f"trunk of {net}: level {level} nm is off the {GRID_NM} nm grid")
    half = t.VIA2_1A // 2 + STACK_PAD_NM
    points, vias = [], []
    for pin in pins:
        if pin.layer not in (t.MET1, t.MET2):
            raise UnitError(f"trunk of {net}: a pin on layer {pin.layer} can't take a drop")
        x, y = drop_point(pin)
        if pin.layer == t.MET1:
            vias.append(Via(net, "via1", x, y))
        vias.append(Via(net, "via2", x, y))
        points.append((x, y))
    wires = [Wire(net, "met3", x - half, min(y, level) - half, x + half, max(y, level) + half) for x, y in points]
    xs = [x for x, _ in points]
    wires.append(Wire(net, "met3", min(xs) - half, level - half, max(xs) + half, level + half))
    return tuple(wires), tuple(vias)


def path(net: str, layer: str, points: list[tuple[int, int]], width: int | None = None) -> tuple[Wire, ...]:
    """A rectilinear path on one layer through `points`, each piece `width` wide (the
    layer's WIRE_NM unless given) and running half a width past each point."""
    half = (width or WIRE_NM[layer]) // 2
    wires = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise UnitError(f"path of {net}: ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        wires.append(Wire(net, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return tuple(wires)


def stack(net: str, x: int, y: int, low: str, high: str) -> tuple[Via, ...]:
    """The vias at (x, y) from layer `low` up to `high`."""
    lo, hi = STACK.index(low), STACK.index(high)
    if hi <= lo:
        raise UnitError(f"via stack of {net}: {low} is not below {high}")
    return tuple(Via(net, f"via{k}", x, y) for k in range(lo + 1, hi + 1))


def placed_drawing(placed: Placed) -> Drawing:
    """The instance's drawing moved to its place, with its port labels."""
    d = DRAWERS[type(placed.cell)](placed.cell)
    x0, y0, x1, y1 = d.bbox(t.PR_BOUNDARY)
    width, height = x1 - x0, y1 - y0
    flip_x = placed.orientation in ("MY", "R180")
    flip_y = placed.orientation in ("MX", "R180")

    def move(rect: Rect) -> Rect:
        rx0, rx1 = (width - rect.x1, width - rect.x0) if flip_x else (rect.x0, rect.x1)
        ry0, ry1 = (height - rect.y1, height - rect.y0) if flip_y else (rect.y0, rect.y1)
        return Rect(rect.layer, rx0 + placed.x, ry0 + placed.y, rx1 + placed.x, ry1 + placed.y, rect.net)

    moved = Drawing(placed.name)
    moved.rects = [move(r.moved(-x0, -y0)) for r in d.rects]
    moved.labels = [Label(label.net, move(label.pin.moved(-x0, -y0))) for label in d.labels]
    return moved


def outline(d: Drawing) -> tuple[int, int, int, int]:
    return d.bbox(t.PR_BOUNDARY)


def _touch(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check(block: Block, drawings: dict[str, Drawing]) -> None:
    """Refuse overlapping instances, a wire or via that touches metal of another net, and a
    net whose pins are not all joined by its wires and vias. An instance's metal of one net
    counts as joined inside the instance, and metal that a primitive drew without a net
    counts as a net of its own."""
    boxes = {name: outline(d) for name, d in drawings.items()}
    names = list(boxes)
    for i, one in enumerate(names):
        for other in names[i + 1:]:
            if _overlap(boxes[one], boxes[other]):
                raise UnitError(f"block {block.name}: instances {one} and {other} overlap")

    # metal pieces: (rect, net, group, what); a group is joined whatever the geometry
    metals = set(LAYERS.values())
    pieces = []
    for name, d in drawings.items():
        for k, r in enumerate(d.rects):
            if r.layer in metals:
                net = r.net if r.net is not None else f"{name}:unnamed{k}"
                pieces.append((r, net, f"{name}:{net}", f"{name}.{net}"))
    routed = [(w.rect(), w.net, None, f"wire {w.net}") for w in block.wires + block.pins]
    for k, via in enumerate(block.vias):
        routed += [(r, via.net, f"via{k}", f"via {via.net}") for r in via.rects() if r.layer in metals]
    nodes = pieces + routed
    for rect, net, _, what in routed:
        for other, other_net, _, other_what in nodes:
            if other.layer == rect.layer and other_net != net and _touch(rect, other):
                raise UnitError(f"block {block.name}: {what} touches {other_what} of net {other_net}")

    parent = list(range(len(nodes)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    groups: dict[str, int] = {}
    for i, (a, net, group, _) in enumerate(nodes):
        if group is not None:
            parent[find(i)] = find(groups.setdefault(group, i))
    for i, (a, net, _, _) in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            b, other_net = nodes[j][0], nodes[j][1]
            if net == other_net and a.layer == b.layer and _touch(a, b):
                parent[find(i)] = find(j)
    for net in sorted({node[1] for node in routed} | {label.net for d in drawings.values() for label in d.labels}):
        members = [i for i, node in enumerate(nodes) if node[1] == net]
        first = find(members[0])
        apart = sorted({nodes[i][3] for i in members if find(i) != first})
        if apart:
            raise UnitError(f"block {block.name}: net {net} is not routed: {', '.join(apart)} "
                            f"not joined to {nodes[members[0]][3]}")


def draw(block: Block) -> Drawing:
    drawings = {placed.name: placed_drawing(placed) for placed in block.instances}
    check(block, drawings)
    d = Drawing(block.name)
    ports = set(block.ports)
    for moved in drawings.values():
        d.rects += [r for r in moved.rects if r.layer != t.PR_BOUNDARY]
        # an instance's port on an inner net of the block keeps its name as text alone
        d.labels += [Label(label.net, label.pin, port=False) for label in moved.labels if label.net not in ports]
    for wire in block.wires:
        d.rects.append(wire.rect())
    for via in block.vias:
        d.rects += via.rects()
    for pin in block.pins:
        d.labels.append(Label(pin.net, d.add(LAYERS[pin.layer], pin.x0, pin.y0, pin.x1, pin.y1, pin.net)))
    # the outline's lower left corner becomes the origin, as a primitive's is, so the LEF's
    # SIZE from 0 0 holds every shape
    x0, y0, x1, y1 = d.bbox()
    d.transform(dx=-x0, dy=-y0)
    d.add(t.PR_BOUNDARY, 0, 0, x1 - x0, y1 - y0)
    return d
