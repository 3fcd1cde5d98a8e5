"""res_xhigh_po resistor array."""
from __future__ import annotations

from ..describe import ResArray, Ring, Side
from ..draw.ring import guard_ring_around
from ..draw.route import RAIL_NM, RAIL_SPACE_NM, boundary, label_ring, strip_to_rails
from ..draw.shapes import Drawing, Label, column
from ..tech import sky130 as t
from ..units import Length
from .order import symmetric_order

UNIT_GAP_NM = 400          # between unit strips (>= poly.2 of poly resistors, li.3)
HEAD_M1_NM = t.CT_1 + 2 * t.M1_5
assert UNIT_GAP_NM >= max(t.XHRPOLY_SPACE, t.LI_3)


def describe(name: str, w: Length, l: Length, units_a: int, units_b: int, ring: Ring,
             dummies: int = 1, pin_side: Side = Side.NORTH) -> ResArray:
    return ResArray(name=name, w=w, l=l, units_a=units_a, units_b=units_b,
                    order=symmetric_order(units_a, units_b), dummies=dummies, ring=ring, pin_side=pin_side)


def units_of(cell: ResArray) -> list[str]:
    """Every unit along the row: "D" for a dummy, else "A" or "B"."""
    return ["D"] * cell.dummies + list(cell.order) + ["D"] * cell.dummies


def series(nodes: list[str]) -> list[tuple[str, str]]:
    """(lower node, upper node) of each unit of a chain through `nodes`, n port first.

    Unit j and j+1 share a node, joined at the top for odd j and at the bottom for even j;
    the last free head is the p port."""
    return [(nodes[j], nodes[j + 1]) if j % 2 == 0 else (nodes[j + 1], nodes[j]) for j in range(len(nodes) - 1)]


def chain(cell: ResArray, group: str) -> list[tuple[int, str, str]]:
    """(slot, lower node, upper node) of each unit of a resistor, in row order."""
    slots = [i for i, unit in enumerate(units_of(cell)) if unit == group]
    n_port, p_port = (cell.na, cell.pa) if group == "A" else (cell.nb, cell.pb)
    nodes = [n_port] + [f"{group.lower()}_{j}" for j in range(1, len(slots))] + [p_port]
    return [(slot, bottom, top) for slot, (bottom, top) in zip(slots, series(nodes))]


def draw(cell: ResArray) -> Drawing:
    d = Drawing(cell.name)
    pitch = cell.w.nm + UNIT_GAP_NM
    heads = {}
    for i, _ in enumerate(units_of(cell)):
        heads[i] = unit(d, cell.w.nm, cell.l.nm, i * pitch)
    implants(d, cell.ring.clearance.nm)
    nets = {}
    for group in ("A", "B"):
        for slot, bottom, top in chain(cell, group):
            nets[(slot, "bottom")] = bottom
            nets[(slot, "top")] = top
    route(d, len(units_of(cell)), pitch, heads, nets, frozenset(cell.ports))
    inner, _ = guard_ring_around(d, cell.ring, "nfet")
    _dummies_to_ring(d, cell, pitch, inner)
    port_rails_to_ring(d, cell.supply_net, inner, cell.ring)
    label_ring(d, cell.supply_net)
    boundary(d, flip_y=cell.pin_side is Side.SOUTH)
    return d


def unit(d: Drawing, w: int, l: int, x: int) -> dict[str, tuple[int, int]]:
    """One res_xhigh_po unit centred at x, w wide, body l long from y = 0: poly, body
    marker, and a contact head at each end. Returns the y span of each head's met1."""
    head = t.POLY_RES_HEAD
    if w < t.LICON_1B + 2 * t.LICON_8A:
        raise ValueError(f"unit width {w} nm can't hold a contact slot (licon.1b, licon.8a)")
    x0, x1 = x - w // 2, x + w - w // 2
    d.add(t.POLY, x0, -head, x1, l + head)
    d.add(t.POLY_RES, x0, 0, x1, l)
    spans = {}
    for name, (y0, y1) in {"bottom": (-t.LICON_1C, 0), "top": (l, l + t.LICON_1C)}.items():
        for cx in column(x0 + t.LICON_8A, x1 - t.LICON_8A, t.LICON_1B, t.LICON_2):
            d.add(t.LICON, cx, y0, cx + t.LICON_1B, y1)
        li_y0, li_y1 = y0 - t.LI_5, y1 + t.LI_5
        d.add(t.LI, x0, li_y0, x1, li_y1)
        mcon_y = column(li_y0, li_y1, t.CT_1, t.CT_2)
        for y in mcon_y:
            d.add(t.MCON, x - t.CT_1 // 2, y, x + t.CT_1 // 2, y + t.CT_1)
        spans[name] = (mcon_y[0] - t.M1_5, mcon_y[-1] + t.CT_1 + t.M1_5)
        d.add(t.MET1, x - HEAD_M1_NM // 2, spans[name][0], x + HEAD_M1_NM // 2, spans[name][1])
    return spans


def implants(d: Drawing, clearance: int) -> None:
    """psdm, npc and urpm over every poly of the drawing, one rectangle each, so no gap
    between units falls under their spacing rules. `clearance` is the ring's, beyond the urpm."""
    x0, y0, x1, y1 = d.bbox(t.POLY)
    d.add(t.PSDM, x0 - t.PSD_POLY_RES, y0 - t.PSD_POLY_RES, x1 + t.PSD_POLY_RES, y1 + t.PSD_POLY_RES)
    d.add(t.NPC, x0 - t.NPC_POLY_RES, y0 - t.NPC_POLY_RES, x1 + t.NPC_POLY_RES, y1 + t.NPC_POLY_RES)
    side = max(t.RPM_3, (t.URPM_1A - (x1 - x0) + 9) // 10 * 5)
    d.add(t.URPM, x0 - side, y0 - t.RPM_3, x1 + side, y1 + t.RPM_3)
    # the ring's tap lies ring.clearance beyond the urpm, which lies rpm.3 beyond the poly
    poly_to_tap = clearance + t.RPM_3
    if poly_to_tap < t.POLY_9 or poly_to_tap - t.PSD_POLY_RES - t.NSD_5A < t.NSD_1:
        raise ValueError(f"ring clearance {clearance} nm leaves the resistors under poly.9 "
                         "or the two psdm under psd.1")


def _tracks(links: list[tuple[int, int, str]]) -> list[list[tuple[int, int, str]]]:
    """Links (x0, x1, net) packed onto as few met2 tracks as keep m2.2 between them."""
    end = t.VIA_1A // 2 + t.M2_5
    tracks: list[list[tuple[int, int, str]]] = []
    for link in sorted(links):
        for track in tracks:
            if track[-1][1] + 2 * end + t.M2_2 <= link[0]:
                track.append(link)
                break
        else:
            tracks.append([link])
    return tracks


def route(d: Drawing, slots: int, pitch: int, heads, nets, port_nets: frozenset[str] = frozenset()) -> None:
    """Per side: links between heads on the nearest tracks, then one port rail per port.
    `nets` gives the net of each (slot, side) head of the `slots` units in the row. A link
    whose net is one of `port_nets` (both resistors' ends on vbias, say) is labelled as its port."""
    end = t.VIA_1A // 2 + t.M2_5
    x_first, x_last = 0, (slots - 1) * pitch
    for side, outward in (("bottom", -1), ("top", 1)):
        by_net: dict[str, list[int]] = {}
        for (slot, where), net in nets.items():
            if where == side:
                by_net.setdefault(net, []).append(slot * pitch)
        links = [(min(xs), max(xs), net) for net, xs in by_net.items() if len(xs) > 1]
        ports = sorted(net for net, xs in by_net.items() if len(xs) == 1)
        edge = (min(h[side][0] for h in heads.values()) if outward < 0
                else max(h[side][1] for h in heads.values()))
        y = edge + outward * RAIL_SPACE_NM
        rails: dict[str, tuple[int, int]] = {}
        for track in _tracks(links):
            span = (y - RAIL_NM, y) if outward < 0 else (y, y + RAIL_NM)
            for x0, x1, net in track:
                link = d.add(t.MET2, x0 - end, span[0], x1 + end, span[1], net)
                if net in port_nets:
                    d.labels.append(Label(net, link))
                rails[net] = span
            y += outward * (RAIL_NM + RAIL_SPACE_NM)
        for net in ports:
            span = (y - RAIL_NM, y) if outward < 0 else (y, y + RAIL_NM)
            pin = d.add(t.MET2, x_first - end, span[0], x_last + end, span[1], net)
            d.labels.append(Label(net, pin))
            rails[net] = span
            y += outward * (RAIL_NM + RAIL_SPACE_NM)
        for (slot, where), net in nets.items():
            if where == side:
                head = heads[slot][side]
                strip_to_rails(d, slot * pitch, head[1] if outward < 0 else head[0], rails[net],
                               [rails[net]], net)


def _dummies_to_ring(d: Drawing, cell: ResArray, pitch: int, inner) -> None:
    """li from each dummy unit's heads out to the ring's li."""
    li_in = (cell.ring.width.nm - t.LI_1) // 2
    units = units_of(cell)
    for slot, unit in enumerate(units):
        if unit != "D":
            continue
        x = slot * pitch
        for y0, y1 in ((-t.LICON_1C - t.LI_5, t.LI_5), (cell.l.nm - t.LI_5, cell.l.nm + t.LICON_1C + t.LI_5)):
            if slot < len(units) // 2:
                d.add(t.LI, inner[0] - t.LI_1 - li_in, y0, x, y1, cell.supply_net)
            else:
                d.add(t.LI, x, y0, inner[2] + t.LI_1 + li_in, y1, cell.supply_net)


def port_rails_to_ring(d: Drawing, net: str, inner, ring: Ring) -> None:
    """A port rail on the ring's own net (a resistor to vss) runs on met2 over the ring's
    west side and drops onto its met1 there by a via1."""
    x = inner[0] - ring.width.nm // 2
    x -= x % 5
    for label in list(d.labels):
        rail = label.pin
        if label.net != net or rail.layer != t.MET2:
            continue
        y = (rail.y0 + rail.y1) // 2 - t.VIA_1A // 2
        y -= y % 5
        d.add(t.MET2, x - t.VIA_1A // 2 - t.M2_5, rail.y0, rail.x0 + 5, rail.y1, net)
        d.add(t.VIA1, x - t.VIA_1A // 2, y, x + t.VIA_1A // 2, y + t.VIA_1A)
