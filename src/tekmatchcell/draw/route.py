"""Shared routing steps."""
from __future__ import annotations

from ..tech import sky130 as t
from .mos import M1_STRIP_NM
from .shapes import Drawing, Label

RAIL_NM = 300                        # met2 rail height
RAIL_SPACE_NM = 200                  # between met2 rails
assert RAIL_NM >= t.VIA_1A + 2 * t.M2_4 and RAIL_SPACE_NM >= t.M2_2  # m2.4, m2.2; m2.5 holds along the rail


def stack_rails(nets, start: int, upward: bool = True) -> dict[str, tuple[int, int]]:
    """One met2 rail per net, stacked from y = start up (or down)."""
    rails, y = {}, start
    for net in nets:
        rails[net] = (y, y + RAIL_NM) if upward else (y - RAIL_NM, y)
        y += (RAIL_NM + RAIL_SPACE_NM) * (1 if upward else -1)
    return rails


def via_y(rail: tuple[int, int], size: int = t.VIA_1A) -> tuple[int, int]:
    """Lower and upper edge of a via of `size` centred on a rail, on the grid."""
    cy = (rail[0] + rail[1]) // 2 - size // 2
    cy -= cy % 5
    return cy, cy + size


def strip_to_rails(d: Drawing, x: int, y_from: int, own: tuple[int, int], rails, net: str) -> None:
    """A met1 strip at x from y_from across every rail of `rails`, with a via on its own rail.

    Every strip of a group crosses the same rails, so the wiring of matched devices is alike."""
    lows = [via_y(r)[0] - t.VIA_5A for r in rails] + [y_from]
    highs = [via_y(r)[1] + t.VIA_5A for r in rails] + [y_from]
    d.add(t.MET1, x - M1_STRIP_NM // 2, min(lows), x + M1_STRIP_NM // 2, max(highs), net)
    vy0, vy1 = via_y(own)
    d.add(t.VIA1, x - t.VIA_1A // 2, vy0, x + t.VIA_1A // 2, vy1)


def draw_rails(d: Drawing, rails: dict[str, tuple[int, int]], x0: int, x1: int) -> None:
    """The met2 rails over the strips from x = x0 to x1 (strip centres), each labelled with its
    net as a port; a rail runs m2.5 past a via on the end strip."""
    end = t.VIA_1A // 2 + t.M2_5
    for net, (y0, y1) in rails.items():
        d.labels.append(Label(net, d.add(t.MET2, x0 - end, y0, x1 + end, y1, net)))


def label_ring(d: Drawing, net: str) -> None:
    """A port on a ring: a label on its met1 at the lower left."""
    ring = [r for r in d.on(t.MET1) if r.net == net]
    d.labels.append(Label(net, min(ring, key=lambda r: (r.x0, r.y0))))


def boundary(d: Drawing, flip_y: bool) -> None:
    """Move the cell so that its lower left corner is the origin; mark the boundary."""
    if flip_y:
        d.transform(flip_y=True)
    x0, y0, x1, y1 = d.bbox()
    d.transform(dx=-x0, dy=-y0)
    d.add(t.PR_BOUNDARY, 0, 0, x1 - x0, y1 - y0)
