"""Cell descriptions."""
from __future__ import annotations

from dataclasses import dataclass, fields
from enum import Enum

from .tech import sky130_mim as m
from .units import Length, UnitError, count, positive

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
RES_MODEL = "sky130_fd_pr__res_xhigh_po"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class Side(Enum):
    NORTH = "north"
    SOUTH = "south"


def _check_lengths(obj) -> None:
    for f in fields(obj):
        if f.type in ("Length", Length):
            positive(type(obj).__name__, f.name, getattr(obj, f.name), Length)


@dataclass(frozen=True)
class Mos:
    """One multi-finger transistor unit: every finger w wide and l long."""
    kind: str
    w: Length          # width of one finger
    l: Length          # gate length

    def __post_init__(self):
        if self.kind not in MODELS:
            raise UnitError(f"Mos.kind = {self.kind!r} is not one of {sorted(MODELS)}")
        _check_lengths(self)

    @property
    def model(self) -> str:
        return MODELS[self.kind]


@dataclass(frozen=True)
class Ring:
    """A closed tap ring: p+ tap for nfets, n+ tap in an n-well for pfets."""
    width: Length      # width of the tap
    clearance: Length  # from the enclosed shapes to the tap's inner edge
    net: str           # the port that the ring ties to

    def __post_init__(self):
        _check_lengths(self)
        if not self.net:
            raise UnitError("Ring.net is empty")


def is_common_centroid(order: tuple[str, ...]) -> bool:
    """A row order whose mirror image is itself: every group's centroid is the row's centre."""
    return tuple(order) == tuple(reversed(order))


def _check_side(name: str, side) -> None:
    if not isinstance(side, Side):
        raise UnitError(f"{name}.pin_side = {side!r} is not a Side")


def _check_row_order(name: str, order, want: dict[str, int], what: str) -> None:
    """Raise naming `order` unless it holds exactly `want` of each key and is common-centroid."""
    have = {key: tuple(order).count(key) for key in want}
    if have != want or len(order) != sum(want.values()):
        raise UnitError(f"{name}.order = {order} needs {want} {what} of {' and '.join(want)}")
    if not is_common_centroid(order):
        raise UnitError(f"{name}.order = {''.join(order)} is not common-centroid")


def _check_mos_row(obj, name: str, want: dict[str, int]) -> None:
    """The checks that every one-row MOS cell shares: its device and ring, its dummies,
    its pin side, and its order of finger pairs."""
    if not isinstance(obj.device, Mos) or not isinstance(obj.ring, Ring):
        raise UnitError(f"{name}: device must be a Mos and ring a Ring")
    count(name, "dummies", obj.dummies)
    _check_side(name, obj.pin_side)
    _check_row_order(name, obj.order, want, "pairs")


class _RingRail:
    """The sources' rail is the ring's net, and so is the supply port."""

    @property
    def rail_net(self) -> str:
        return self.ring.net

    @property
    def supply_net(self) -> str:
        return self.ring.net


@dataclass(frozen=True)
class Mirror(_RingRail):
    """A current mirror of ratio 1:N: one diode unit, N output units, one row of finger pairs.

    `order` lists the finger pairs along the row ("D" a diode pair, "O" an output pair);
    every pair shares its drain. The row starts and ends with `dummies` dummy fingers whose
    gates are tied off to the ring's net.
    """
    name: str
    device: Mos
    ratio: int                  # N, output current over input current
    pairs_per_unit: int         # finger pairs in each unit device
    order: tuple[str, ...]      # row order of the finger pairs
    dummies: int                # dummy fingers at each row end
    ring: Ring
    pin_side: Side              # side of the cell that the signal rails run along
    diode_net: str = "in"
    output_net: str = "out"

    def __post_init__(self):
        name = f"Mirror {self.name}"
        count(name, "ratio", self.ratio)
        count(name, "pairs_per_unit", self.pairs_per_unit)
        _check_mos_row(self, name, {"D": self.pairs_per_unit, "O": self.ratio * self.pairs_per_unit})

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.diode_net, self.output_net, self.rail_net)


@dataclass(frozen=True)
class DiffPair:
    """A differential pair in one common-centroid row of finger pairs.

    `order` lists the finger pairs along the row ("A" the device whose gate is inp and
    drain outn, "B" the one whose gate is inn and drain outp). Each pair shares its drain
    and has its own gate bar. The row ends with `dummies` dummy fingers, gates tied to the
    ring's net, sources and drains on the tail. There is no tail device in the cell: the
    tail is a port.
    """
    name: str
    device: Mos
    pairs_per_device: int       # finger pairs in each input device
    order: tuple[str, ...]      # row order of the finger pairs
    dummies: int                # dummy fingers at each row end
    ring: Ring
    pin_side: Side              # side of the cell that the gate and tail rails run along
    inp: str = "inp"
    inn: str = "inn"
    outp: str = "outp"
    outn: str = "outn"
    tail: str = "tail"

    def __post_init__(self):
        name = f"DiffPair {self.name}"
        count(name, "pairs_per_device", self.pairs_per_device)
        _check_mos_row(self, name, {"A": self.pairs_per_device, "B": self.pairs_per_device})

    @property
    def body_net(self) -> str:
        return self.ring.net

    @property
    def supply_net(self) -> str:
        """The supply port: the body, which the ring and the dummy gates tie to."""
        return self.ring.net

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.inp, self.inn, self.outp, self.outn, self.tail, self.body_net)


@dataclass(frozen=True)
class ResArray:
    """Matched res_xhigh_po resistors built from equal units in series, in one row.

    `order` lists the units along the row ("A" a unit of resistor A, "B" of resistor B).
    Resistor A has units_a units in series, B units_b, so R_A / R_B = units_a / units_b.
    The row starts and ends with `dummies` dummy units tied to the ring's net.
    """
    name: str
    w: Length                   # width of a unit's poly
    l: Length                   # body length of a unit (between its contact heads)
    units_a: int
    units_b: int
    order: tuple[str, ...]
    dummies: int
    ring: Ring
    pin_side: Side
    pa: str = "pa"
    na: str = "na"
    pb: str = "pb"
    nb: str = "nb"

    def __post_init__(self):
        name = f"ResArray {self.name}"
        _check_lengths(self)
        if not isinstance(self.ring, Ring):
            raise UnitError(f"{name}: ring must be a Ring")
        count(name, "units_a", self.units_a)
        count(name, "units_b", self.units_b)
        count(name, "dummies", self.dummies)
        _check_side(name, self.pin_side)
        _check_row_order(name, self.order, {"A": self.units_a, "B": self.units_b}, "units")

    @property
    def supply_net(self) -> str:
        """The body port: the ring, the substrate under the resistors, and the dummies."""
        return self.ring.net

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.pa, self.na, self.pb, self.nb, self.supply_net)


@dataclass(frozen=True)
class SwitchDevice:
    """A multi-finger nfet in a deep n-well isolated p-well, for an RF switch (the thesis,
    section 3.2.3, figures 3-3 and 3-4).

    The p-well is tapped by `body_ring` (its net is the body node) and tied through a
    res_xhigh_po body resistor to the body port; the gates are fed through a res_xhigh_po
    gate resistor from the gate port; the deep n-well is biased through the n+ tap of its
    n-well ring (`dnw_ring`); `outer_ring` taps the substrate round the whole.
    """
    name: str
    device: Mos
    fingers: int                # gate fingers, even: every finger pair shares its drain
    dummies: int                # dummy fingers at each row end
    body_ring: Ring
    dnw_ring: Ring
    outer_ring: Ring
    r_gate_w: Length
    r_gate_l: Length
    r_body_w: Length
    r_body_l: Length
    pin_side: Side
    d: str = "d"
    s: str = "s"
    g: str = "g"
    b: str = "b"
    gate_node: str = "gint"

    def __post_init__(self):
        name = f"SwitchDevice {self.name}"
        _check_lengths(self)
        if not isinstance(self.device, Mos) or self.device.kind != "nfet":
            raise UnitError(f"{name}: device must be an nfet Mos")
        for ring in ("body_ring", "dnw_ring", "outer_ring"):
            if not isinstance(getattr(self, ring), Ring):
                raise UnitError(f"{name}.{ring} must be a Ring")
        count(name, "fingers", self.fingers, least=4)
        if self.fingers % 2:
            raise UnitError(f"{name}.fingers = {self.fingers} must be even")
        count(name, "dummies", self.dummies)
        _check_side(name, self.pin_side)

    @property
    def body_node(self) -> str:
        return self.body_ring.net

    @property
    def supply_net(self) -> str:
        return self.outer_ring.net

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.d, self.s, self.g, self.b, self.dnw_ring.net, self.outer_ring.net)


KEYS = "ABD"                         # A: a unit of Ca, B: of Cb, D: a dummy


@dataclass(frozen=True)
class CapArray:
    """Two matched MIM capacitors of `units_per_cap` units each, in one array of units.

    `order` lists the array's rows from north to south, one letter a unit: "A" a unit of
    Ca (top plate top_a), "B" of Cb (top plate top_b), "D" a dummy (top plate tied to the
    bottom net). The outer rows and columns are all dummies; inside them every unit is A
    or B, and the A and B units share one centroid in both directions.
    """
    name: str
    unit_w: Length              # capm width of one unit (x)
    unit_l: Length              # capm length of one unit (y)
    units_per_cap: int          # units in each of Ca and Cb
    order: tuple[str, ...]      # rows of the array, north to south
    ring: Ring
    pin_side: Side              # side of the cell that the ca bus runs along
    top_a: str = "ca"
    top_b: str = "cb"
    bottom: str = "bot"

    def __post_init__(self):
        name = f"CapArray {self.name}"
        if not isinstance(self.ring, Ring):
            raise UnitError(f"{name}.ring = {self.ring!r} is not a Ring")
        for field in ("unit_w", "unit_l"):
            size = getattr(self, field)
            positive(name, field, size, Length)
            if size.nm < m.CAPM_1:
                raise UnitError(f"{name}.{field} = {size} is under capm.1 ({m.CAPM_1} nm)")
        count(name, "units_per_cap", self.units_per_cap)
        _check_side(name, self.pin_side)
        nets = (self.top_a, self.top_b, self.bottom, self.ring.net)
        plates = nets[:3]
        if not all(nets) or len(set(plates)) != 3 or self.ring.net in plates[:2]:
            raise UnitError(f"{name}: top_a, top_b, bottom and ring.net = {nets} must be three different "
                            "plates, with the ring on neither top plate")
        _check_order(name, self.order, self.units_per_cap)

    @property
    def rows(self) -> int:
        return len(self.order)

    @property
    def cols(self) -> int:
        return len(self.order[0])

    @property
    def dummies(self) -> int:
        return sum(row.count("D") for row in self.order)

    @property
    def supply_net(self) -> str:
        """The substrate port: the tap ring's net."""
        return self.ring.net

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.top_a, self.top_b, self.bottom, self.ring.net)))

    @property
    def wiring_alike(self) -> bool:
        """True when turning the order half a turn exchanges A and B: then the wiring of
        Ca, turned half a turn, is the wiring of Cb."""
        swap = str.maketrans("AB", "BA")
        return tuple(row[::-1].translate(swap) for row in reversed(self.order)) == tuple(self.order)


def _check_order(name: str, order, units_per_cap: int) -> None:
    """Raise naming `order` when it is not a common-centroid array inside one ring of dummies."""
    if not isinstance(order, tuple) or not order or not all(isinstance(row, str) for row in order):
        raise UnitError(f"{name}.order = {order!r} is not a tuple of row strings")
    text = "/".join(order)
    if len({len(row) for row in order}) != 1:
        raise UnitError(f"{name}.order = {text} has rows of different lengths")
    if set("".join(order)) - set(KEYS):
        raise UnitError(f"{name}.order = {text} holds letters other than {', '.join(KEYS)}")
    if len(order) < 3 or len(order[0]) < 3:
        raise UnitError(f"{name}.order = {text} has no room for units inside a ring of dummies")
    edge = order[0] + order[-1] + "".join(row[0] + row[-1] for row in order)
    if set(edge) != {"D"}:
        raise UnitError(f"{name}.order = {text}: the outer rows and columns must all be D")
    if "D" in "".join(row[1:-1] for row in order[1:-1]):
        raise UnitError(f"{name}.order = {text}: a D inside the ring of dummies")
    have = {key: text.count(key) for key in "AB"}
    if have != {"A": units_per_cap, "B": units_per_cap}:
        raise UnitError(f"{name}.order = {text} has {have['A']} A and {have['B']} B units, "
                        f"not {units_per_cap} of each (units_per_cap)")
    # With equal counts, equal centroids are equal sums of the units' column and row numbers.
    sums = {key: (sum(j for row in order for j, c in enumerate(row) if c == key),
                  sum(i for i, row in enumerate(order) for c in row if c == key)) for key in "AB"}
    if sums["A"] != sums["B"]:
        n = units_per_cap
        raise UnitError(f"{name}.order = {text} is not common-centroid: A's centroid (column, row) is "
                        f"({sums['A'][0] / n:g}, {sums['A'][1] / n:g}), B's ({sums['B'][0] / n:g}, {sums['B'][1] / n:g})")


@dataclass(frozen=True)
class Capacitor:
    """One MIM capacitor of `units` equal units in parallel, top plate first, in a p+ tap
    ring on `ring_net`."""
    name: str
    unit_w: Length              # capm width of one unit
    unit_l: Length              # capm length of one unit
    units: int
    top: str
    bottom: str
    ring_net: str = "vss"

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.top, self.bottom, self.ring_net)))

    @property
    def supply_net(self) -> str:
        return self.ring_net

    def __post_init__(self):
        name = f"Capacitor {self.name}"
        _check_lengths(self)
        for field in ("unit_w", "unit_l"):
            if getattr(self, field).nm < m.CAPM_1:
                raise UnitError(f"{name}.{field} = {getattr(self, field)} is under capm.1 ({m.CAPM_1} nm)")
        count(name, "units", self.units)
        if not self.top or not self.bottom or self.top == self.bottom:
            raise UnitError(f"{name}: top {self.top!r} and bottom {self.bottom!r} must be two nets")


@dataclass(frozen=True)
class Resistor:
    """One res_xhigh_po resistor of `units` equal units in series, from p to n."""
    name: str
    w: Length
    l: Length
    units: int
    p: str
    n: str
    body: str

    def __post_init__(self):
        name = f"Resistor {self.name}"
        _check_lengths(self)
        count(name, "units", self.units)
        if len({self.p, self.n}) != 2 or not self.body:
            raise UnitError(f"{name}: p {self.p!r} and n {self.n!r} must be two nets, with a body net")

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.p, self.n, self.body)))

    @property
    def supply_net(self) -> str:
        return self.body


MIRROR_PAIR_KEYS = "aAbBD"           # a, A: main diode and output; b, B: replica's; D: dummy


@dataclass(frozen=True)
class MirrorPair(_RingRail):
    """Two matched 1:N current mirrors, main and replica, in one array of unit devices.

    `order` lists the array's rows, one letter a unit: "a" a unit of the main diode, "A" of
    the main output, "b" and "B" the replica's, "D" a dummy. Every row starts and ends with
    a dummy, and all four devices share one centroid in both directions.
    """
    name: str
    device: Mos                 # one unit
    fingers: int                # fingers a unit
    ratio: int                  # N, each output over its diode
    diode_units: int            # units of each diode
    order: tuple[str, ...]
    ring: Ring
    diode_a: str = "mirror"
    output_a: str = "vdet"
    diode_b: str = "refmirror"
    output_b: str = "vref"

    def __post_init__(self):
        name = f"MirrorPair {self.name}"
        if not isinstance(self.device, Mos) or not isinstance(self.ring, Ring):
            raise UnitError(f"{name}: device must be a Mos and ring a Ring")
        count(name, "fingers", self.fingers)
        count(name, "ratio", self.ratio)
        count(name, "diode_units", self.diode_units, least=2)
        if not isinstance(self.order, tuple) or not self.order or not all(isinstance(r, str) for r in self.order):
            raise UnitError(f"{name}.order = {self.order!r} is not a tuple of row strings")
        text = "/".join(self.order)
        if len({len(row) for row in self.order}) != 1 or set(text) - set(MIRROR_PAIR_KEYS + "/"):
            raise UnitError(f"{name}.order = {text} needs rows of one length in the letters {MIRROR_PAIR_KEYS}")
        if any(row[0] != "D" or row[-1] != "D" for row in self.order):
            raise UnitError(f"{name}.order = {text}: every row must start and end with a dummy")
        want = {"a": self.diode_units, "A": self.ratio * self.diode_units,
                "b": self.diode_units, "B": self.ratio * self.diode_units}
        have = {key: text.count(key) for key in want}
        if have != want:
            raise UnitError(f"{name}.order = {text} holds {have}, not {want}")
        centre = ((len(self.order[0]) - 1) / 2, (len(self.order) - 1) / 2)
        for key, units in want.items():
            where = [(j, i) for i, row in enumerate(self.order) for j, c in enumerate(row) if c == key]
            centroid = (sum(x for x, _ in where) / units, sum(y for _, y in where) / units)
            if centroid != centre:
                raise UnitError(f"{name}.order = {text}: the centroid (column, row) of {key} is "
                                f"({centroid[0]:g}, {centroid[1]:g}), not the array's centre "
                                f"({centre[0]:g}, {centre[1]:g})")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.diode_a, self.output_a, self.diode_b, self.output_b, self.rail_net)


@dataclass(frozen=True)
class Diode(_RingRail):
    """A diode-connected MOS: one row of finger pairs, every drain and gate on `diode_net`,
    every source on the ring's net, `dummies` dummy fingers at each row end."""
    name: str
    device: Mos
    pairs: int                  # finger pairs
    dummies: int
    ring: Ring
    pin_side: Side
    diode_net: str = "diode"

    def __post_init__(self):
        name = f"Diode {self.name}"
        count(name, "pairs", self.pairs)
        count(name, "dummies", self.dummies)
        if self.pairs < 2:
            raise UnitError(f"{name}.pairs = {self.pairs}: a row needs two finger pairs at least")
        if self.diode_net == self.ring.net:
            raise UnitError(f"{name}: the diode's net {self.diode_net!r} is the ring's")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.diode_net, self.rail_net)


@dataclass(frozen=True)
class TargetNetwork:
    """The servo's target. A pfet diode from vdd sits on the resistor `load` to vss, and
    three resistors blend vdd (`upper`), the diode's node (`link`) and vss (`lower`) into
    vtarget. The diode's Vsg falls as it warms, so vtarget rises with temperature by the
    link's share of the blend."""
    name: str
    diode: Mos                  # one unit, one finger
    diode_units: int
    ring: Ring                  # the diode's n-well ring, on vdd
    load: Resistor              # diode to vss
    upper: Resistor             # vdd to vtarget
    link: Resistor              # vtarget to diode
    lower: Resistor             # vtarget to vss
    vtarget: str = "vtarget"
    node: str = "diode"
    vdd: str = "vdd"
    vss: str = "vss"

    def __post_init__(self):
        name = f"TargetNetwork {self.name}"
        if self.diode.kind != "pfet" or self.ring.net != self.vdd:
            raise UnitError(f"{name}: the diode is a pfet in an n-well ring on {self.vdd!r}")
        count(name, "diode_units", self.diode_units, least=4)
        if self.diode_units % 2:
            raise UnitError(f"{name}.diode_units = {self.diode_units}: the diode is drawn as finger pairs, give an even count")
        ends = {"load": (self.load, self.node, self.vss), "upper": (self.upper, self.vdd, self.vtarget),
                "link": (self.link, self.vtarget, self.node), "lower": (self.lower, self.vtarget, self.vss)}
        for field, (resistor, p, n) in ends.items():
            if (resistor.p, resistor.n) != (p, n):
                raise UnitError(f"{name}.{field} runs from {resistor.p!r} to {resistor.n!r}, not {p!r} to {n!r}")

    @property
    def diode_row(self) -> Diode:
        """The diode as it is drawn: one row of finger pairs with a dummy at each end."""
        return Diode(f"{self.name}_diode", self.diode, self.diode_units // 2, 1, self.ring, Side.NORTH, self.node)


@dataclass(frozen=True)
class DrainTarget:
    """The servo's target for a detector that holds its replica's mirror node: a share of
    VDD from two resistors, `upper` from vdd and `lower` to vss."""
    name: str
    upper: Resistor             # vdd to vtarget
    lower: Resistor             # vtarget to vss
    vtarget: str = "vtarget"
    vdd: str = "vdd"
    vss: str = "vss"

    def __post_init__(self):
        name = f"DrainTarget {self.name}"
        ends = {"upper": (self.upper, self.vdd, self.vtarget), "lower": (self.lower, self.vtarget, self.vss)}
        for field, (resistor, p, n) in ends.items():
            if not isinstance(resistor, Resistor):
                raise UnitError(f"{name}.{field} must be a Resistor")
            if (resistor.p, resistor.n) != (p, n):
                raise UnitError(f"{name}.{field} runs from {resistor.p!r} to {resistor.n!r}, not {p!r} to {n!r}")


@dataclass(frozen=True)
class PowerDetector:
    """The 2.4 GHz power detector: a common-source rectifier MN1 through a pfet mirror into
    an RC filter, a matched replica whose gate sees no RF, and a servo that sets the gate
    bias of both. With a TargetNetwork the servo holds the replica's output Vref at a
    target that rises with temperature; with a DrainTarget it holds the replica's mirror
    node, MN1''s drain, at a share of VDD.

    Each matched group is a primitive's description whose nets are the detector's nets.
    """
    name: str
    rectifier: DiffPair         # A: MN1 (gate rfgate), B: MN1' (gate refgate), sources on vss
    mirrors: MirrorPair         # MP2/MP3 and MP2'/MP3'
    load: ResArray              # A: Rout (vdet), B: Rout' (vref)
    filter: CapArray            # Ca: Cf (vdet), Cb: Cf' (vref)
    coupling: Capacitor         # Cc, rfin to rfgate
    replica_coupling: Capacitor  # Cc', vss to refgate
    gate_bias: ResArray         # A: Rb (vbias to rfgate), B: Rb' (vbias to refgate)
    target: TargetNetwork | DrainTarget
    amplifier: DiffPair         # the servo's pfet pair: A drives the load's diode, B drives vbias
    amplifier_load: Mirror      # its nfet mirror load; the output is vbias
    current_reference: Mirror   # pfet mirror: the reference diode and the amplifier's tail
    reference_resistor: Resistor
    bypass: Capacitor           # Cbyp on vbias
    rfin: str = "rfin"
    vdet: str = "vdet"
    vref: str = "vref"
    vdd: str = "vdd"
    vss: str = "vss"

    def __post_init__(self):
        kinds = {"rectifier": DiffPair, "mirrors": MirrorPair, "load": ResArray, "filter": CapArray,
                 "coupling": Capacitor, "replica_coupling": Capacitor, "gate_bias": ResArray,
                 "target": (TargetNetwork, DrainTarget), "amplifier": DiffPair, "amplifier_load": Mirror,
                 "current_reference": Mirror, "reference_resistor": Resistor, "bypass": Capacitor}
        for field, kind in kinds.items():
            if not isinstance(getattr(self, field), kind):
                names = " or ".join(k.__name__ for k in (kind if isinstance(kind, tuple) else (kind,)))
                raise UnitError(f"PowerDetector {self.name}.{field} must be a {names}")
        joins = {
            "MN1's drain is MP2's diode": (self.rectifier.outn, self.mirrors.diode_a),
            "MN1''s drain is MP2''s diode": (self.rectifier.outp, self.mirrors.diode_b),
            "MP3 drives Rout": (self.mirrors.output_a, self.load.pa),
            "MP3' drives Rout'": (self.mirrors.output_b, self.load.pb),
            "Cf sits on vdet": (self.filter.top_a, self.vdet),
            "Cf' sits on vref": (self.filter.top_b, self.vref),
            "Cc drives MN1's gate": (self.coupling.bottom, self.rectifier.inp),
            "Cc' holds MN1''s gate": (self.replica_coupling.bottom, self.rectifier.inn),
            "Rb feeds MN1's gate": (self.gate_bias.na, self.rectifier.inp),
            "Rb' feeds MN1''s gate": (self.gate_bias.nb, self.rectifier.inn),
            "the amplifier drives vbias": (self.amplifier_load.output_net, self.gate_bias.pa),
        }
        # A high Vref asks for less current, a high replica drain for more, so the two
        # targets take the pair's inputs in opposite order
        if isinstance(self.target, TargetNetwork):
            joins["the amplifier senses vref"] = (self.amplifier.inn, self.vref)
            joins["the amplifier compares vtarget"] = (self.amplifier.inp, self.target.vtarget)
        else:
            joins["the amplifier senses the replica's drain"] = (self.amplifier.inp, self.rectifier.outp)
            joins["the amplifier compares vtarget"] = (self.amplifier.inn, self.target.vtarget)
        for what, (one, other) in joins.items():
            if one != other:
                raise UnitError(f"PowerDetector {self.name}: {what}, but the nets are {one!r} and {other!r}")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.rfin, self.vdet, self.vref, self.vdd, self.vss)

    @property
    def supply_net(self) -> str:
        return self.vss

    @property
    def held(self) -> str:
        """The net that the servo holds at vtarget."""
        return self.vref if isinstance(self.target, TargetNetwork) else self.rectifier.outp
