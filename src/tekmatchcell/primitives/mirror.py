"""Current mirror of any integer ratio 1:N in one common-centroid row.

The unit is a pair of fingers that share a drain. The diode has `p` pairs and the output
N*p pairs; p is the least that lets the row read the same from both ends (p = 1 for even
N, 2 for odd N). Dummy fingers close each row end, with their gates tied to the rail.

Layout, bottom to top: the rail strip on met1 (joined to the ring), the finger row, the
gate bar, then one met2 rail per signal net. Every drain reaches its rail by the same met1
strip, so the wiring of both devices is alike.
"""
from __future__ import annotations

from ..describe import Mirror, Mos, Ring, Side
from ..draw import mos
from ..draw.mos import Row
from ..draw.ring import guard_ring
from ..draw.shapes import Drawing, Label
from ..tech import sky130 as t

RAIL_NM = 300                        # met2 signal rail height
RAIL_SPACE_NM = 200                  # between met2 rails
assert RAIL_NM >= t.VIA_1A + 2 * t.M2_4 and RAIL_SPACE_NM >= t.M2_2  # m2.4, m2.2; m2.5 holds along the rail
SUPPLY_RAIL_NM = 300                 # met1 rail strip under the row


def pairs_per_unit(ratio: int) -> int:
    """Least pairs per unit for which 1*p diode and N*p output pairs can lie symmetrically."""
    return 1 if ratio % 2 == 0 else 2


def centroid_order(diode_pairs: int, output_pairs: int) -> tuple[str, ...]:
    """A row of pairs that is its own mirror image, diode pairs spread through it.

    The row is built as one half, mirrored; an odd count goes to the centre slot."""
    total = diode_pairs + output_pairs
    odd = [key for key, n in (("D", diode_pairs), ("O", output_pairs)) if n % 2]
    if len(odd) > (total % 2):
        raise ValueError(f"{diode_pairs} diode and {output_pairs} output pairs can't lie symmetrically")
    half_d, half = diode_pairs // 2, total // 2
    chosen = {int((k + 0.5) * half / half_d) for k in range(half_d)} if half_d else set()
    outward = ["D" if i in chosen else "O" for i in range(half)]  # from the centre outwards
    centre = odd if total % 2 else []
    return tuple(list(reversed(outward)) + centre + outward)


def describe(name: str, device: Mos, ratio: int, ring: Ring, dummies: int = 1,
             pin_side: Side = Side.NORTH) -> Mirror:
    p = pairs_per_unit(ratio)
    return Mirror(name=name, device=device, ratio=ratio, pairs_per_unit=p,
                  order=centroid_order(p, ratio * p), dummies=dummies, ring=ring, pin_side=pin_side)


def row_of(cell: Mirror) -> Row:
    nets = {"D": cell.diode_net, "O": cell.output_net}
    rail = cell.rail_net
    strips = [rail] * (cell.dummies + 1)
    for pair in cell.order:
        strips += [nets[pair], rail]
    strips += [rail] * cell.dummies
    fingers = [True] * cell.dummies + [False] * (2 * len(cell.order)) + [True] * cell.dummies
    return Row(cell.device, tuple(strips), tuple(fingers))


def draw(cell: Mirror) -> Drawing:
    d = Drawing(cell.name)
    row = row_of(cell)
    mos.check_rules(row)
    mos.diffusion(d, row)
    mos.implant(d, row)
    strip_m1 = mos.strip_contacts(d, row)
    gate_y0, gate_y1 = mos.gates(d, row, cell.diode_net)
    rail_top = min(y0 for y0, _ in strip_m1.values()) - t.M1_2
    pads = mos.dummy_gate_pads(d, row, pad_top=min(rail_top - t.M1_5 - t.CT_1 // 2 + t.LICON_1 // 2,
                                                   -t.NSD_5A - t.LICON_9))
    rail_bottom = min([rail_top - SUPPLY_RAIL_NM] + [y - t.CT_1 // 2 - t.M1_5 for _, y in pads])
    signal_rails = _signal_rails(cell, gate_y1)
    _gate_taps(d, row, cell, gate_y0, gate_y1, signal_rails)
    _drain_strips(d, row, cell, strip_m1, signal_rails)
    _source_strips(d, row, cell, strip_m1, rail_bottom)
    core = d.bbox()
    clearance = cell.ring.clearance.nm
    if clearance < t.DIFFTAP_3 or clearance < 2 * t.NSD_5A:
        raise ValueError(f"ring clearance {clearance} nm is under difftap.3 or leaves the implants overlapping")
    inner = (core[0] - clearance, core[1] - clearance, core[2] + clearance, core[3] + clearance)
    outer = guard_ring(d, cell.ring, cell.device.kind, inner)
    _rails(d, row, cell, signal_rails, rail_bottom, rail_top, inner, outer)
    _boundary(d, cell)
    return d


def _signal_rails(cell: Mirror, gate_top: int) -> dict[str, tuple[int, int]]:
    y = gate_top + t.CT_1 + t.M1_5 + RAIL_SPACE_NM
    rails = {}
    for net in (cell.diode_net, cell.output_net):
        rails[net] = (y, y + RAIL_NM)
        y += RAIL_NM + RAIL_SPACE_NM
    return rails


def _via_y(rail: tuple[int, int]) -> tuple[int, int]:
    cy = (rail[0] + rail[1]) // 2 - t.VIA_1A // 2
    cy -= cy % 5
    return cy, cy + t.VIA_1A


def _gate_taps(d, row: Row, cell: Mirror, y0: int, y1: int, rails) -> None:
    """mcon on the gate bar's li over each inner source strip, met1 up to the gate's rail."""
    first, last = row.main
    rail = rails[cell.diode_net]
    vy0, vy1 = _via_y(rail)
    for j in range(first + 2, last, 2):
        x = row.strip_x(j)
        d.add(t.MCON, x - t.CT_1 // 2, y0, x + t.CT_1 // 2, y1)
        d.add(t.MET1, x - mos.M1_STRIP_NM // 2, y0 - t.M1_5, x + mos.M1_STRIP_NM // 2, vy1 + t.VIA_5A, cell.diode_net)
        d.add(t.VIA1, x - t.VIA_1A // 2, vy0, x + t.VIA_1A // 2, vy1)


def _drain_strips(d, row: Row, cell: Mirror, strip_m1, rails) -> None:
    for j, net in enumerate(row.strip_nets):
        if net == cell.rail_net:
            continue
        x = row.strip_x(j)
        vy0, vy1 = _via_y(rails[net])
        d.add(t.MET1, x - mos.M1_STRIP_NM // 2, strip_m1[j][0], x + mos.M1_STRIP_NM // 2, vy1 + t.VIA_5A, net)
        d.add(t.VIA1, x - t.VIA_1A // 2, vy0, x + t.VIA_1A // 2, vy1)


def _source_strips(d, row: Row, cell: Mirror, strip_m1, rail_bottom: int) -> None:
    for j, net in enumerate(row.strip_nets):
        if net != cell.rail_net:
            continue
        x = row.strip_x(j)
        d.add(t.MET1, x - mos.M1_STRIP_NM // 2, rail_bottom, x + mos.M1_STRIP_NM // 2, strip_m1[j][1], net)


def _rails(d, row: Row, cell: Mirror, rails, bottom: int, top: int, inner, outer) -> None:
    """The met1 rail strip under the row, joined to the ring, and the met2 signal rails."""
    m1_in = (cell.ring.width.nm - (t.CT_1 + 2 * t.M1_5)) // 2
    d.add(t.MET1, outer[0] + m1_in, bottom, outer[2] - m1_in, top, cell.rail_net)
    x0 = row.strip_x(0) - mos.M1_STRIP_NM // 2
    x1 = row.strip_x(len(row.strip_nets) - 1) + mos.M1_STRIP_NM // 2
    for net, (y0, y1) in rails.items():
        pin = d.add(t.MET2, x0, y0, x1, y1, net)
        d.labels.append(Label(net, pin))
    ring_pin = d.add(t.MET1, outer[0] + m1_in, bottom, inner[0] - m1_in, top, cell.rail_net)
    d.labels.append(Label(cell.rail_net, ring_pin))


def _boundary(d: Drawing, cell: Mirror) -> None:
    """Move the cell so that its lower left corner is the origin; mark the boundary."""
    if cell.pin_side is Side.SOUTH:
        d.transform(flip_y=True)
    x0, y0, x1, y1 = d.bbox()
    d.transform(dx=-x0, dy=-y0)
    d.add(t.PR_BOUNDARY, 0, 0, x1 - x0, y1 - y0)
