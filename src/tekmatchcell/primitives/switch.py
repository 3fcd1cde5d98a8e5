"""RF switch device."""
from __future__ import annotations

from ..describe import Mos, Ring, Side, SwitchDevice
from ..draw import mos
from ..draw.mos import Row
from ..draw.ring import guard_ring, guard_ring_around, loop
from ..draw.route import RAIL_NM, RAIL_SPACE_NM, boundary, draw_rails, label_ring, stack_rails, strip_to_rails
from ..draw.shapes import Drawing
from ..tech import sky130 as t
from ..units import nm
from . import resarray

DNWELL = (64, 18)
DNWELL_2 = 3000             # least deep n-well width
NWELL_5A = 1030             # n-well ring reaches this far inside the deep n-well's edge
NWELL_7 = 400               # and this far outside it
PWELL_TAP_TO_NWELL_NM = 400  # from the body ring's tap to the n-well ring's inner edge
RESISTOR_GAP_NM = 1500       # from the n-well ring to the resistors' urpm


def describe(name: str, device: Mos, fingers: int, r_gate: tuple, r_body: tuple, dummies: int = 1,
             pin_side: Side = Side.NORTH, ring_width=None, clearance=None) -> SwitchDevice:
    width, gap = ring_width or nm(290), clearance or nm(300)
    return SwitchDevice(name=name, device=device, fingers=fingers, dummies=dummies,
                        body_ring=Ring(width, gap, "pw"), dnw_ring=Ring(width, gap, "vdnw"),
                        outer_ring=Ring(width, nm(500), "vss"), r_gate_w=r_gate[0], r_gate_l=r_gate[1],
                        r_body_w=r_body[0], r_body_l=r_body[1], pin_side=pin_side)


def row_of(cell: SwitchDevice) -> Row:
    return mos.row_of_pairs(cell.device, [cell.d] * (cell.fingers // 2), cell.s, cell.dummies)


def draw(cell: SwitchDevice) -> Drawing:
    d = Drawing(cell.name)
    row = row_of(cell)
    strip_m1 = mos.draw_row(d, row)
    gate_y0, gate_y1 = mos.gates(d, row, cell.gate_node)
    li_bottom = min(r.y0 for r in d.on(t.LI))
    pads = mos.dummy_gate_pads(d, row, pad_top=min(-t.NSD_5A - t.LICON_9, li_bottom - t.LI_3 - t.LI_5),
                               net=cell.body_node, with_mcon=False)
    top = stack_rails((cell.gate_node, cell.d), gate_y1 + t.CT_1 + t.M1_5 + RAIL_SPACE_NM)
    bottom = stack_rails((cell.s,), min(y0 for y0, _ in strip_m1.values()) - RAIL_SPACE_NM, upward=False)
    _strips(d, row, cell, strip_m1, gate_y0, gate_y1, top, bottom)
    pw_inner, pw_outer = guard_ring_around(d, cell.body_ring, "nfet")
    mos.dummy_gates_to_ring(d, row, pads, pw_inner, cell.body_ring)
    x_first, x_last = row.strip_x(0), row.strip_x(len(row.strip_nets) - 1)
    draw_rails(d, {cell.d: top[cell.d], cell.s: bottom[cell.s]}, x_first, x_last)
    well_outer = _deep_nwell(d, cell, pw_outer)
    _resistors(d, cell, x_first, pw_outer, well_outer, top[cell.gate_node])
    guard_ring_around(d, cell.outer_ring, "nfet")
    label_ring(d, cell.dnw_ring.net)
    label_ring(d, cell.outer_ring.net)
    boundary(d, flip_y=cell.pin_side is Side.SOUTH)
    return d


def _strips(d, row: Row, cell: SwitchDevice, strip_m1, gate_y0, gate_y1, top, bottom) -> None:
    """Gate taps over the inner source strips up to the gate rail; drains up across both
    top rails to d; sources down to s."""
    first, last = row.main
    for j in range(first + 2, last, 2):
        x = row.strip_x(j)
        d.add(t.MCON, x - t.CT_1 // 2, gate_y0, x + t.CT_1 // 2, gate_y1)
        strip_to_rails(d, x, gate_y0 - t.M1_5, top[cell.gate_node], [top[cell.gate_node]], cell.gate_node)
    for j, net in enumerate(row.strip_nets):
        x = row.strip_x(j)
        if net == cell.d:
            strip_to_rails(d, x, strip_m1[j][0], top[cell.d], list(top.values()), net)
        else:
            strip_to_rails(d, x, strip_m1[j][1], bottom[cell.s], [bottom[cell.s]], net)


def _deep_nwell(d, cell: SwitchDevice, pw_outer) -> tuple[int, int, int, int]:
    """The deep n-well under the p-well, and the n-well ring over its edge (nwell.5a:
    from 1.03 um inside to 0.4 um outside), with its n+ tap ring. Returns the n-well's outer box."""
    hole = tuple(v + s * PWELL_TAP_TO_NWELL_NM for v, s in zip(pw_outer, (-1, -1, 1, 1)))
    dnw = tuple(v + s * NWELL_5A for v, s in zip(hole, (-1, -1, 1, 1)))
    outer = tuple(v + s * NWELL_7 for v, s in zip(dnw, (-1, -1, 1, 1)))
    if min(dnw[2] - dnw[0], dnw[3] - dnw[1]) < DNWELL_2:
        raise ValueError("the deep n-well is under dnwell.2")
    d.add(DNWELL, *dnw, cell.dnw_ring.net)
    loop(d, t.NWELL, *outer, NWELL_5A + NWELL_7, cell.dnw_ring.net)
    ring_w = cell.dnw_ring.width.nm
    inset = (NWELL_5A + NWELL_7 - ring_w) // 2
    tap_inner = (hole[0] - inset, hole[1] - inset, hole[2] + inset, hole[3] + inset)
    guard_ring(d, cell.dnw_ring, "pfet", tap_inner, fill_well=False)
    return outer


def _resistors(d, cell: SwitchDevice, x_first: int, pw_outer, well_outer, gate_rail) -> None:
    """The gate and body resistors beside the well, and their links."""
    r = Drawing("resistors")
    pitch = max(cell.r_gate_w.nm, cell.r_body_w.nm) + resarray.UNIT_GAP_NM
    heads = {"g": resarray.unit(r, cell.r_gate_w.nm, cell.r_gate_l.nm, 0),
             "b": resarray.unit(r, cell.r_body_w.nm, cell.r_body_l.nm, pitch)}
    resarray.implants(r, cell.outer_ring.clearance.nm)
    urpm = r.bbox(t.URPM)
    dx = well_outer[2] + RESISTOR_GAP_NM - urpm[0]
    dy = (well_outer[1] + well_outer[3]) // 2 - (urpm[1] + urpm[3]) // 2
    dx -= dx % 5
    dy -= dy % 5
    r.transform(dx=dx, dy=dy)
    d.rects += r.rects
    x_g, x_b = dx, dx + pitch
    shift = {name: {side: (y0 + dy, y1 + dy) for side, (y0, y1) in spans.items()} for name, spans in heads.items()}
    end = t.VIA_1A // 2 + t.M2_5
    # the gate rail runs out to the gate resistor's top head
    d.add(t.MET2, x_first - end, gate_rail[0], x_g + end, gate_rail[1], cell.gate_node)
    strip_to_rails(d, x_g, shift["g"]["top"][0], gate_rail, [gate_rail], cell.gate_node)
    # the body ring's right side runs out to the body resistor's top head
    y = (pw_outer[1] + pw_outer[3]) // 2 - RAIL_NM // 2
    y -= y % 5
    body_rail = (y, y + RAIL_NM)
    ring_x = pw_outer[2] - cell.body_ring.width.nm // 2
    d.add(t.MET2, ring_x - end, body_rail[0], x_b + end, body_rail[1], cell.body_node)
    strip_to_rails(d, ring_x, body_rail[0], body_rail, [body_rail], cell.body_node)
    strip_to_rails(d, x_b, shift["b"]["top"][0], body_rail, [body_rail], cell.body_node)
    # the far heads go down to the port rails g and b
    low = min(shift["g"]["bottom"][0], shift["b"]["bottom"][0]) - RAIL_SPACE_NM
    ports = stack_rails((cell.g, cell.b), low, upward=False)
    for net, x, name in ((cell.g, x_g, "g"), (cell.b, x_b, "b")):
        strip_to_rails(d, x, shift[name]["bottom"][1], ports[net], [ports[net]], net)
    draw_rails(d, ports, x_g, x_b)
