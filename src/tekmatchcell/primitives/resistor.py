"""Single res_xhigh_po resistor."""
from __future__ import annotations

from ..describe import Resistor, Ring
from ..draw.ring import guard_ring_around
from ..draw.route import boundary, label_ring
from ..draw.shapes import Drawing
from ..tech import sky130 as t
from ..units import nm
from .resarray import UNIT_GAP_NM, implants, port_rails_to_ring, route, series, unit

RING = (nm(290), nm(450))            # tap width and clearance, as the example resistor array's


def chain(cell: Resistor) -> dict[tuple[int, str], str]:
    """The net of each unit's bottom and top head, the units in series from n to p."""
    nodes = [cell.n] + [f"{cell.name}_{k}" for k in range(1, cell.units)] + [cell.p]
    nets = {}
    for j, (bottom, top) in enumerate(series(nodes)):
        nets[(j, "bottom")], nets[(j, "top")] = bottom, top
    return nets


def draw(cell: Resistor) -> Drawing:
    """The units side by side in one row, with no dummies: a lone resistor matches nothing."""
    d = Drawing(cell.name)
    pitch = cell.w.nm + UNIT_GAP_NM
    heads = {j: unit(d, cell.w.nm, cell.l.nm, j * pitch) for j in range(cell.units)}
    ring = Ring(*RING, cell.body)
    implants(d, ring.clearance.nm)
    route(d, cell.units, pitch, heads, chain(cell))
    inner, _ = guard_ring_around(d, ring, "nfet")
    port_rails_to_ring(d, cell.body, inner, ring)
    label_ring(d, cell.body)
    boundary(d, flip_y=False)
    return d

