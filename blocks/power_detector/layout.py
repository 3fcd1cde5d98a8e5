"""Power detector floorplan and routing."""
from __future__ import annotations

from functools import lru_cache

from tekmatchcell import block
from tekmatchcell.block import Block, Placed, Via, Wire, path, stack
from tekmatchcell.describe import PowerDetector
from tekmatchcell.draw.shapes import Rect
from tekmatchcell.tech import sky130 as t

# The core column (filter, load, mirrors, rectifier, gate resistors, coupling capacitors)
# stands on one vertical axis, main path on the left and replica on the right. The servo
# (target network, amplifier, its load, tail reference, bypass) lies to the right.
GAP_NM = 3000                 # between cells stacked in the core
CAP_GAP_NM = 2000             # between Cc and Cc'
SERVO_X_NM = 52000            # left edge of the servo
BANK_GAP_NM = 2500            # between the bank's resistors
DIODE_LINK_Y_NM = -2000       # met2 that joins the diode row to Rdiode and Rlink, under the bank
VSS_SPINE_X_NM = -3000        # met3 spine of vss on the core's west side
VDD_SPINE_X_NM = 50500        # met3 spine of vdd between core and servo
VREF_X_NM = 48500             # met3 of vref on the filter's east side
VSS_BUS_Y_NM = -4500          # met4 bus of vss under everything
VREF_FOOT_Y_NM = -2500        # met4 of vref under the filter
PORT_X_NM = -5000             # west edge where rfin and vdet leave


@lru_cache(maxsize=None)
def _drawing(placed: Placed):
    return block.placed_drawing(placed)


def pin(placed: Placed, net: str, layer=None) -> Rect:
    """The instance's first port of `net`, on `layer` if given."""
    found = [label.pin for label in _drawing(placed).labels
             if label.net == net and (layer is None or label.pin.layer == layer)]
    if not found:
        raise ValueError(f"instance {placed.name} has no pin of {net}" + (f" on {layer}" if layer else ""))
    return found[0]


def box(placed: Placed) -> tuple[int, int, int, int]:
    return block.outline(_drawing(placed))


def size(cell) -> tuple[int, int]:
    x0, y0, x1, y1 = block.outline(block.DRAWERS[type(cell)](cell))
    return x1 - x0, y1 - y0


def mid(low: int, high: int) -> int:
    return (low + high) // 2 // 5 * 5


def centre_y(rect: Rect) -> int:
    return mid(rect.y0, rect.y1)


def centre_x(rect: Rect) -> int:
    return mid(rect.x0, rect.x1)


def ring_side(placed: Placed, side: str) -> int:
    """x (west, east) or y (south, north) of the middle of the cell's ring metal. The ring's
    met1 label lies along its south side or at its south-west corner, so its nearer centre
    coordinate gives the ring's inset from the outline on every side."""
    d = block.DRAWERS[type(placed.cell)](placed.cell)
    ox, oy, _, _ = d.bbox(t.PR_BOUNDARY)
    ring = next(label.pin for label in d.labels if label.pin.layer == t.MET1)
    inset = min(centre_x(ring) - ox, centre_y(ring) - oy)
    x0, y0, x1, y1 = box(placed)
    return {"west": x0 + inset, "east": x1 - inset, "south": y0 + inset, "north": y1 - inset}[side]


class Routing:
    """The block's wires, vias and pins as they are added, net by net."""

    def __init__(self):
        self.wires: list[Wire] = []
        self.vias: list[Via] = []
        self.pins: list[Wire] = []

    def run(self, net: str, layer: str, points, width: int | None = None) -> None:
        self.wires += path(net, layer, points, width)

    def via(self, net: str, x: int, y: int, low: str, high: str) -> None:
        self.vias += stack(net, x, y, low, high)

    def port(self, net: str, layer: str, points) -> None:
        self.pins += path(net, layer, points)

    def ring_to_spine(self, net: str, x_ring: int, x_spine: int, y: int) -> None:
        """A met2 run at y from a ring's met1 to a met3 spine, with a via at each end."""
        self.run(net, "met2", [(x_spine, y), (x_ring, y)])
        self.via(net, x_ring, y, "met1", "met2")
        self.via(net, x_spine, y, "met2", "met3")


def place(cell: PowerDetector) -> dict[str, Placed]:
    """Every instance at its origin."""
    c = cell
    placed = {}
    w_filter, h_filter = size(c.filter)
    axis = w_filter // 2 // 5 * 5
    placed["filter"] = Placed("filter", c.filter, 0, 0)
    y = h_filter + GAP_NM + 1000
    for name, part in (("load", c.load), ("mirrors", c.mirrors), ("rectifier", c.rectifier),
                       ("gate_bias", c.gate_bias)):
        w, h = size(part)
        placed[name] = Placed(name, part, axis - w // 2 // 5 * 5, y)
        y += h + GAP_NM
    w_cc, _ = size(c.coupling)
    placed["coupling"] = Placed("coupling", c.coupling, axis - CAP_GAP_NM // 2 - w_cc, y, "MY")
    # Cc' stands one rail pitch higher: the gate rails of Rb' and MN1' lie that much above
    # Rb's and MN1's, so the two gate wires come out the same length
    placed["replica_coupling"] = Placed("replica_coupling", c.replica_coupling, axis + CAP_GAP_NM // 2, y + 500)

    # servo: a column of Rref, the target diode, the amplifier's load, the pair and the tail
    # reference (mirrored); east of it the bank of the target's resistors, then Cbyp
    target = c.target
    y = 0
    for name, part, orientation in (("reference_resistor", c.reference_resistor, "R0"),
                                    ("target_diode", target.diode_row, "R0"),
                                    ("amplifier_load", c.amplifier_load, "R0"),
                                    ("amplifier", c.amplifier, "R0"),
                                    ("current_reference", c.current_reference, "MX")):
        placed[name] = Placed(name, part, SERVO_X_NM, y, orientation)
        y += size(part)[1] + GAP_NM
    x = SERVO_X_NM + max(size(part)[0] for part in (target.diode_row, c.amplifier_load, c.amplifier,
                                                     c.current_reference)) + BANK_GAP_NM + 1000
    for name, part in (("target_load", target.load), ("target_link", target.link),
                       ("target_upper", target.upper), ("target_lower", target.lower)):
        placed[name] = Placed(name, part, x, 0)
        x += size(part)[0] + BANK_GAP_NM
    placed["bypass"] = Placed("bypass", c.bypass, x + BANK_GAP_NM, 0)
    return placed


def route(cell: PowerDetector, placed: dict[str, Placed]) -> Routing:
    c, p, r = cell, placed, Routing()
    m2, m3, m4 = t.MET2, t.MET3, t.MET4

    # RF gates: each coupling capacitor's bottom plate straight down through Rb and MN1
    for net, cap in ((c.rectifier.inp, "coupling"), (c.rectifier.inn, "replica_coupling")):
        column = pin(p[cap], net, m3)
        x = centre_x(column)
        y_bias, y_gate = centre_y(pin(p["gate_bias"], net, m2)), centre_y(pin(p["rectifier"], net, m2))
        r.run(net, "met3", [(x, column.y0 + 500), (x, y_gate)])
        r.via(net, x, y_bias, "met2", "met3")
        r.via(net, x, y_gate, "met2", "met3")

    # diode nets: each mirror joiner straight up to MN1's drain rail
    for net in (c.mirrors.diode_a, c.mirrors.diode_b):
        joiner = pin(p["mirrors"], net, m3)
        x, y = centre_x(joiner), centre_y(pin(p["rectifier"], net, m2))
        r.run(net, "met3", [(x, joiner.y1 - 300), (x, y)], joiner.x1 - joiner.x0)
        r.via(net, x, y, "met2", "met3")

    # vdet: down through Rout to Cf's pin on the filter's north side, out west as a port
    filter_box = box(p["filter"])
    joiner = pin(p["mirrors"], c.vdet, m3)
    x = centre_x(joiner)
    y_port = filter_box[3] + 1500
    y_load = centre_y(pin(p["load"], c.vdet, m2))
    r.run(c.vdet, "met3", [(x, joiner.y0 + 300), (x, y_port)], joiner.x1 - joiner.x0)
    r.via(c.vdet, x, y_load, "met2", "met3")
    r.via(c.vdet, x, y_port, "met3", "met4")
    # a stub as wide as the filter's pin, so it adds no metal beside the pin inside the array
    plate = pin(p["filter"], c.vdet, m4)
    r.run(c.vdet, "met4", [(x, y_port), (x, centre_y(plate))], plate.y1 - plate.y0)
    r.port(c.vdet, "met4", [(x, y_port), (PORT_X_NM, y_port)])

    # vref: down through Rout', round the filter's east side to Cf''s pin on its south side,
    # and up to the servo amplifier
    joiner = pin(p["mirrors"], c.vref, m3)
    x = centre_x(joiner)
    y_turn = y_port + 500
    y_amp = centre_y(pin(p["amplifier"], c.vref, m2))
    r.run(c.vref, "met3", [(x, joiner.y0 + 300), (x, y_turn)], joiner.x1 - joiner.x0)
    r.run(c.vref, "met3", [(x, y_turn), (VREF_X_NM, y_turn)])
    r.via(c.vref, x, centre_y(pin(p["load"], c.vref, m2)), "met2", "met3")
    r.run(c.vref, "met3", [(VREF_X_NM, VREF_FOOT_Y_NM), (VREF_X_NM, y_amp)])
    r.via(c.vref, VREF_X_NM, VREF_FOOT_Y_NM, "met3", "met4")
    plate = pin(p["filter"], c.vref, m4)
    r.run(c.vref, "met4", [(x, VREF_FOOT_Y_NM), (x, centre_y(plate))], plate.y1 - plate.y0)
    r.port(c.vref, "met4", [(VREF_X_NM, VREF_FOOT_Y_NM), (x, VREF_FOOT_Y_NM)])
    r.via(c.vref, VREF_X_NM, y_amp, "met2", "met3")
    r.run(c.vref, "met2", [(VREF_X_NM, y_amp), (pin(p["amplifier"], c.vref, m2).x0 + 200, y_amp)])

    # rfin: Cc's top plate out west as a port
    plate = pin(p["coupling"], c.rfin, m4)
    r.port(c.rfin, "met4", [(plate.x0 + 200, centre_y(plate)), (PORT_X_NM, centre_y(plate))])

    _servo(c, p, r)
    _supplies(c, p, r)
    return r


def _servo(c: PowerDetector, p: dict[str, Placed], r: Routing) -> None:
    m2, m4 = t.MET2, t.MET4
    target = c.target

    # diode: the diode row's rail and the heads of Rdiode and Rlink drop to a met2 link
    # under the bank
    rails = [pin(p["target_diode"], target.node, m2)] + [pin(p[name], target.node, m2)
                                                         for name in ("target_load", "target_link")]
    xs = [rails[0].x1 - 400] + [centre_x(rail) for rail in rails[1:]]
    for x, rail in zip(xs, rails):
        r.run(target.node, "met3", [(x, centre_y(rail)), (x, DIODE_LINK_Y_NM)])
        r.via(target.node, x, centre_y(rail), "met2", "met3")
        r.via(target.node, x, DIODE_LINK_Y_NM, "met2", "met3")
    r.run(target.node, "met2", [(min(xs), DIODE_LINK_Y_NM), (max(xs), DIODE_LINK_Y_NM)])

    # vtarget: a met4 bus over the bank, drops to its three resistors and to the pair
    y_bus = max(box(p[name])[3] for name in ("target_load", "target_link", "target_upper", "target_lower")) + 800
    y_amp = centre_y(pin(p["amplifier"], target.vtarget, m2))
    x_amp = p["amplifier"].x + 6000
    xs = [x_amp]
    for name in ("target_link", "target_upper", "target_lower"):
        rail = pin(p[name], target.vtarget, m2)
        x = centre_x(rail)
        r.run(target.vtarget, "met3", [(x, centre_y(rail)), (x, y_bus)])
        r.via(target.vtarget, x, centre_y(rail), "met2", "met3")
        r.via(target.vtarget, x, y_bus, "met3", "met4")
        xs.append(x)
    r.run(target.vtarget, "met4", [(min(xs), y_bus), (max(xs), y_bus)])
    r.run(target.vtarget, "met3", [(x_amp, y_bus), (x_amp, y_amp)])
    r.via(target.vtarget, x_amp, y_bus, "met3", "met4")
    r.via(target.vtarget, x_amp, y_amp, "met2", "met3")

    # ota, tail, pbias: straight verticals between facing rails
    for net, low, high, x in (("ota", "amplifier_load", "amplifier", p["amplifier"].x + 10000),
                              ("tail", "amplifier", "current_reference", p["amplifier"].x + 8000),
                              ("pbias", "reference_resistor", "current_reference", None)):
        rail_low, rail_high = pin(p[low], net, m2), pin(p[high], net, m2)
        x = centre_x(rail_low) if x is None else x
        r.run(net, "met3", [(x, centre_y(rail_low)), (x, centre_y(rail_high))])
        r.via(net, x, centre_y(rail_low), "met2", "met3")
        r.via(net, x, centre_y(rail_high), "met2", "met3")

    # vbias: Rb's link east on met4 over the servo to Cbyp's plate; the pair and its load
    # join it on a met3 vertical
    link = pin(p["gate_bias"], c.amplifier_load.output_net, m2)
    x0, y = link.x1 - 400, centre_y(link)
    plate = pin(p["bypass"], c.amplifier_load.output_net, m4)
    x_cap = centre_x(plate)
    vbias = c.amplifier_load.output_net
    r.via(vbias, x0, y, "met2", "met4")
    r.run(vbias, "met4", [(x0, y), (x_cap, y), (x_cap, centre_y(plate))])
    x = p["amplifier"].x + 12000
    low, high = pin(p["amplifier_load"], vbias, m2), pin(p["amplifier"], vbias, m2)
    r.run(vbias, "met3", [(x, centre_y(low)), (x, y)])
    r.via(vbias, x, centre_y(low), "met2", "met3")
    r.via(vbias, x, centre_y(high), "met2", "met3")
    r.via(vbias, x, y, "met3", "met4")


def _supplies(c: PowerDetector, p: dict[str, Placed], r: Routing) -> None:
    m2, m3, m4 = t.MET2, t.MET3, t.MET4

    # vss: a met3 spine west of the core, a met4 bus under everything
    top = box(p["replica_coupling"])[3] + 1500
    r.port(c.vss, "met3", [(VSS_SPINE_X_NM, VSS_BUS_Y_NM), (VSS_SPINE_X_NM, top)])
    bypass = box(p["bypass"])
    r.port(c.vss, "met4", [(VSS_SPINE_X_NM, VSS_BUS_Y_NM), (bypass[2] - 1000, VSS_BUS_Y_NM)])
    r.via(c.vss, VSS_SPINE_X_NM, VSS_BUS_Y_NM, "met3", "met4")

    # core rings to the spine on met2, each at its cell's middle height
    for name, above in (("filter", 0), ("load", 0), ("rectifier", 0), ("gate_bias", 0), ("coupling", 0),
                        ("replica_coupling", 2000)):
        y = mid(box(p[name])[1], box(p[name])[3]) + above
        r.ring_to_spine(c.vss, ring_side(p[name], "west"), VSS_SPINE_X_NM, y)

    # bottom plates of the filter, MN1's sources
    column = pin(p["filter"], c.vss, m3)
    y = mid(column.y0, column.y1) + 3000
    r.run(c.vss, "met3", [(VSS_SPINE_X_NM, y), (centre_x(column), y)])
    rail = pin(p["rectifier"], c.vss, m2)
    r.run(c.vss, "met2", [(VSS_SPINE_X_NM, centre_y(rail)), (rail.x0 + 200, centre_y(rail))])
    r.via(c.vss, VSS_SPINE_X_NM, centre_y(rail), "met2", "met3")

    # Cc''s top plate: met4 over the top of the core, down onto the plate
    plate = pin(p["replica_coupling"], c.vss, m4)
    x = centre_x(plate)
    r.run(c.vss, "met4", [(VSS_SPINE_X_NM, top), (x, top), (x, centre_y(plate))])
    r.via(c.vss, VSS_SPINE_X_NM, top, "met3", "met4")

    # servo rings: a via stack on each ring's south side, met4 down to the bus
    for name in ("amplifier_load", "reference_resistor", "target_load", "target_link", "target_upper",
                 "target_lower"):
        x, y = ring_side(p[name], "east"), ring_side(p[name], "south")
        r.via(c.vss, x, y, "met1", "met4")
        r.run(c.vss, "met4", [(x, y), (x, VSS_BUS_Y_NM)])

    # Cbyp's ring leaves on met2 to a stack outside the cell: a met3 pad near the MIM
    # plate would break capm.11
    x_ring, y = ring_side(p["bypass"], "west"), ring_side(p["bypass"], "south") + 2000
    x = box(p["bypass"])[0] - 1200
    r.via(c.vss, x_ring, y, "met1", "met2")
    r.run(c.vss, "met2", [(x_ring, y), (x, y)])
    r.via(c.vss, x, y, "met2", "met4")
    r.run(c.vss, "met4", [(x, y), (x, VSS_BUS_Y_NM)])
    column = pin(p["bypass"], c.vss, m3)
    x = centre_x(column)
    r.run(c.vss, "met3", [(x, column.y0 + 500), (x, VSS_BUS_Y_NM)])
    r.via(c.vss, x, VSS_BUS_Y_NM, "met3", "met4")

    # vdd: a met3 spine between core and servo, met2 to each n-well ring
    top = max(box(p["current_reference"])[3], centre_y(pin(p["target_upper"], c.vdd, t.MET2)))
    r.port(c.vdd, "met3", [(VDD_SPINE_X_NM, 2000), (VDD_SPINE_X_NM, top)])
    for name in ("target_diode", "amplifier", "current_reference"):
        r.ring_to_spine(c.vdd, ring_side(p[name], "west"), VDD_SPINE_X_NM, mid(box(p[name])[1], box(p[name])[3]))
    r.ring_to_spine(c.vdd, ring_side(p["mirrors"], "east"), VDD_SPINE_X_NM, ring_side(p["mirrors"], "south"))
    rail = pin(p["target_upper"], c.vdd, m2)
    x, y = rail.x0 + 1500, centre_y(rail)
    r.via(c.vdd, x, y, "met2", "met4")
    r.via(c.vdd, VDD_SPINE_X_NM, y, "met3", "met4")
    r.run(c.vdd, "met4", [(VDD_SPINE_X_NM, y), (x, y)])


def describe(cell: PowerDetector) -> Block:
    placed = place(cell)
    routing = route(cell, placed)
    return Block(cell.name, tuple(placed.values()), tuple(routing.wires), tuple(routing.vias),
                 tuple(routing.pins), alike=((cell.rectifier.inp, cell.rectifier.inn),
                                             (cell.mirrors.diode_a, cell.mirrors.diode_b)))


def draw(cell: PowerDetector):
    return block.draw(describe(cell))
