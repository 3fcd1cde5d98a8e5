"""Differential pair."""
from __future__ import annotations

from ..describe import DiffPair, Mos, Ring, Side
from ..draw import mos
from ..draw.mos import Row
from ..draw.ring import guard_ring_around
from ..draw.route import RAIL_SPACE_NM, boundary, draw_rails, label_ring, stack_rails, strip_to_rails
from ..draw.shapes import Drawing
from ..tech import sky130 as t


def centroid_order(pairs_per_device: int) -> tuple[str, ...]:
    """(ABBA) repeated: both devices' centroids at the row's centre."""
    if pairs_per_device % 2:
        raise ValueError(f"{pairs_per_device} pairs a device can't lie ABBA; give an even count")
    return ("A", "B", "B", "A") * (pairs_per_device // 2)


def describe(name: str, device: Mos, pairs_per_device: int, ring: Ring, dummies: int = 1,
             pin_side: Side = Side.NORTH) -> DiffPair:
    return DiffPair(name=name, device=device, pairs_per_device=pairs_per_device,
                    order=centroid_order(pairs_per_device), dummies=dummies, ring=ring, pin_side=pin_side)


def row_of(cell: DiffPair) -> Row:
    drains = {"A": cell.outn, "B": cell.outp}
    return mos.row_of_pairs(cell.device, [drains[pair] for pair in cell.order], cell.tail, cell.dummies)


def draw(cell: DiffPair) -> Drawing:
    d = Drawing(cell.name)
    row = row_of(cell)
    strip_m1 = mos.draw_row(d, row)
    gate_nets = tuple(cell.inp if pair == "A" else cell.inn for pair in cell.order)
    contacts = mos.pair_gates(d, row, gate_nets)
    li_bottom = min(r.y0 for r in d.on(t.LI))
    pad_top = min(-t.NSD_5A - t.LICON_9, li_bottom - t.LI_3 - t.LI_5)
    pads = mos.dummy_gate_pads(d, row, pad_top=pad_top, net=cell.body_net, with_mcon=False)
    gate_top = contacts[0][2]
    top_rails = stack_rails((cell.inp, cell.inn, cell.tail), gate_top + t.CT_1 + t.M1_5 + RAIL_SPACE_NM)
    drain_top = min(y0 for y0, _ in strip_m1.values()) - RAIL_SPACE_NM
    drain_rails = stack_rails((cell.outp, cell.outn), drain_top, upward=False)
    _gate_strips(d, contacts, gate_nets, top_rails, cell)
    _drain_strips(d, row, cell, strip_m1, drain_rails)
    _tail_strips(d, row, cell, strip_m1, top_rails)
    inner, _ = guard_ring_around(d, cell.ring, cell.device.kind)
    mos.dummy_gates_to_ring(d, row, pads, inner, cell.ring)
    x0 = row.strip_x(0)
    x1 = row.strip_x(len(row.strip_nets) - 1)
    draw_rails(d, {**top_rails, **drain_rails}, x0, x1)
    label_ring(d, cell.body_net)
    boundary(d, flip_y=cell.pin_side is Side.SOUTH)
    return d


def _gate_strips(d, contacts, gate_nets, rails, cell: DiffPair) -> None:
    """mcon on each pair's gate li, met1 up across both gate rails, a via on its own."""
    gate_rails = [rails[cell.inp], rails[cell.inn]]
    for (x, y0, y1), net in zip(contacts, gate_nets):
        d.add(t.MCON, x - t.CT_1 // 2, y0, x + t.CT_1 // 2, y1)
        strip_to_rails(d, x, y0 - t.M1_5, rails[net], gate_rails, net)


def _drain_strips(d, row: Row, cell: DiffPair, strip_m1, rails) -> None:
    for j, net in enumerate(row.strip_nets):
        if net != cell.tail:
            strip_to_rails(d, row.strip_x(j), strip_m1[j][1], rails[net], list(rails.values()), net)


def _tail_strips(d, row: Row, cell: DiffPair, strip_m1, rails) -> None:
    for j, net in enumerate(row.strip_nets):
        if net == cell.tail:
            strip_to_rails(d, row.strip_x(j), strip_m1[j][0], rails[cell.tail], [rails[cell.tail]], net)
