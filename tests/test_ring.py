"""Tests of the guard ring."""
from __future__ import annotations

import math
import sys
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks import build_views  # noqa: E402
from blocks.primitives import sizing  # noqa: E402
from tekmatchcell.describe import Side  # noqa: E402
from tekmatchcell.draw.shapes import Drawing, Rect  # noqa: E402
from tekmatchcell.primitives import mirror  # noqa: E402
from tekmatchcell.tech import sky130 as t  # noqa: E402
from tekmatchcell.units import GRID_NM  # noqa: E402

CELLS = {cell.name: cell for cell in sizing.CELLS}
PFET_CELLS = [name for name, cell in CELLS.items() if getattr(getattr(cell, "device", None), "kind", None) == "pfet"]
SIDES = ("bottom", "top", "left", "right")
# what a ring must enclose: transistor diffusion, resistor bodies, MIM top plates
DEVICE_LAYERS = (t.DIFF, t.POLY_RES, (89, 44))


def polygon(box: tuple[float, float, float, float]) -> gdstk.Polygon:
    x0, y0, x1, y1 = box
    return gdstk.rectangle((float(x0), float(y0)), (float(x1), float(y1)))


def box_of(r: Rect) -> tuple[int, int, int, int]:
    return r.x0, r.y0, r.x1, r.y1


def ring_closes_round(taps: list[Rect], inside: tuple[int, int, int, int]) -> bool:
    """True when the tap rects join into one closed ring with the box `inside` in its hole, clear of the tap."""
    tap = gdstk.boolean([polygon(box_of(r)) for r in taps], [], "or")
    if len(tap) != 1:
        return False                                    # the tap falls apart
    (ox0, oy0), (ox1, oy1) = tap[0].bounding_box()
    x0, y0, x1, y1 = inside
    if not (ox0 < x0 and oy0 < y0 and x1 < ox1 and y1 < oy1):
        return False                                    # not within the outer boundary
    box = polygon(inside)
    if any(gdstk.inside(box.points, tap)) or gdstk.boolean(box, tap, "and"):
        return False                                    # on the tap, or crossed by it
    free = gdstk.boolean(polygon((ox0, oy0, ox1, oy1)), tap, "not")
    if not math.isclose(sum(p.area() for p in gdstk.boolean(free, box, "and")), box.area()):
        return False                                    # part of the box is not in the free space
    holes = [p for p in free if all(gdstk.inside(box.points, [p]))]
    if len(holes) != 1:
        return False
    (hx0, hy0), (hx1, hy1) = holes[0].bounding_box()
    return ox0 < hx0 and oy0 < hy0 and hx1 < ox1 and hy1 < oy1   # the hole doesn't leak out


def outer_taps(d: Drawing, cell) -> list[Rect]:
    """The TAP rects of the outermost ring, the one on the cell's supply net (a switch
    device has two more rings inside it)."""
    return [r for r in d.on(t.TAP) if r.net == cell.supply_net]


def tap_sides(d: Drawing) -> dict[str, Rect]:
    """The ring's four TAP rects, named by the side of the tap's box that each lies along."""
    x0, y0, x1, y1 = d.bbox(t.TAP)
    taps = d.on(t.TAP)
    sides = {
        "bottom": [r for r in taps if r.y0 == y0 and r.width > r.height],
        "top": [r for r in taps if r.y1 == y1 and r.width > r.height],
        "left": [r for r in taps if r.x0 == x0 and r.height > r.width],
        "right": [r for r in taps if r.x1 == x1 and r.height > r.width],
    }
    assert all(len(found) == 1 for found in sides.values()), sides
    return {side: found[0] for side, found in sides.items()}


def without(d: Drawing, *gone: Rect) -> Drawing:
    """A copy of the drawing less some rects: a test-only edit, in memory."""
    return Drawing(d.name, [r for r in d.rects if r not in gone], list(d.labels))


# --- the closure helper on a ring drawn by hand: 1 um box, 200 nm tap ----------------------

HAND_RING = [Rect(t.TAP, 0, 0, 1400, 200), Rect(t.TAP, 0, 1200, 1400, 1400),
             Rect(t.TAP, 0, 0, 200, 1400), Rect(t.TAP, 1200, 0, 1400, 1400)]


def test_closure_helper_takes_a_closed_ring():
    assert ring_closes_round(HAND_RING, (400, 400, 1000, 1000))


def test_closure_helper_takes_a_box_5nm_clear_of_the_tap():
    assert ring_closes_round(HAND_RING, (205, 205, 1195, 1195))


@pytest.mark.parametrize("box", [(200, 400, 1000, 1000), (150, 400, 1000, 1000), (-100, 400, 1000, 1000)],
                         ids=["touching", "overlapping", "through"])
def test_closure_helper_refuses_a_box_on_the_tap(box):
    assert not ring_closes_round(HAND_RING, box)


@pytest.mark.parametrize("gone", range(4), ids=SIDES)
def test_closure_helper_refuses_a_ring_with_a_side_gone(gone):
    assert not ring_closes_round(HAND_RING[:gone] + HAND_RING[gone + 1:], (400, 400, 1000, 1000))


def test_closure_helper_refuses_a_5nm_slot():
    slotted = [Rect(t.TAP, 0, 0, 700, 200), Rect(t.TAP, 705, 0, 1400, 200), *HAND_RING[1:]]
    assert not ring_closes_round(slotted, (400, 400, 1000, 1000))


# --- the drawn cells ---------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_guard_ring_closes_round_the_devices(name):
    d = build_views.draw(CELLS[name])
    assert ring_closes_round(outer_taps(d, CELLS[name]), d.bbox(*DEVICE_LAYERS))


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", CELLS)
def test_guard_ring_with_a_side_gone_is_open(name, side):
    d = build_views.draw(CELLS[name])
    opened = without(d, tap_sides(d)[side])
    assert not ring_closes_round(outer_taps(opened, CELLS[name]), opened.bbox(*DEVICE_LAYERS))


@pytest.mark.parametrize("name", CELLS)
def test_guard_ring_with_a_5nm_slot_is_open(name):
    d = build_views.draw(CELLS[name])
    bottom = tap_sides(d)["bottom"]
    cut = (bottom.x0 + bottom.x1) // 2 // GRID_NM * GRID_NM
    slotted = without(d, bottom)
    slotted.rects += [replace(bottom, x1=cut), replace(bottom, x0=cut + GRID_NM)]
    assert not ring_closes_round(outer_taps(slotted, CELLS[name]), slotted.bbox(*DEVICE_LAYERS))


def encloses(outer: Rect, inner: Rect, by_nm: int) -> bool:
    return (outer.x0 + by_nm <= inner.x0 and outer.y0 + by_nm <= inner.y0
            and inner.x1 + by_nm <= outer.x1 and inner.y1 + by_nm <= outer.y1)


def well_misses(d: Drawing) -> list[Rect]:
    """The DIFF rects not enclosed by difftap.8 and the TAP rects not by difftap.10 in an NWELL."""
    wells = d.on(t.NWELL)
    rule = {t.DIFF: t.DIFFTAP_8, t.TAP: t.DIFFTAP_10}
    return [r for r in d.on(t.DIFF, t.TAP) if not any(encloses(w, r, rule[r.layer]) for w in wells)]


@pytest.mark.parametrize("name", PFET_CELLS)
def test_nwell_encloses_the_pfet_diffusion_and_tap(name):
    d = build_views.draw(CELLS[name])
    assert d.on(t.NWELL)
    assert well_misses(d) == []


@pytest.mark.parametrize("name", PFET_CELLS)
def test_nwell_5nm_short_misses_the_tap(name):
    d = build_views.draw(CELLS[name])
    (well,) = d.on(t.NWELL)
    short = without(d, well)
    short.rects.append(replace(well, x1=max(r.x1 for r in d.on(t.TAP)) + t.DIFFTAP_10 - GRID_NM))
    assert tap_sides(d)["right"] in well_misses(short)


def test_pfet_cells_exist():
    assert PFET_CELLS, "sizing.CELLS has no pfet cell to check the n-well on"


@pytest.mark.parametrize("side", Side, ids=lambda s: s.value)
@pytest.mark.parametrize("name", CELLS)
def test_every_rect_on_grid_inside_a_boundary_at_the_origin(name, side):
    # a cell with no pin side (the mirror pair, its joiners on both sides) is drawn as it is
    cell = CELLS[name]
    d = build_views.draw(replace(cell, pin_side=side) if hasattr(cell, "pin_side") else cell)
    assert all(v % GRID_NM == 0 for r in d.rects for v in box_of(r))
    (boundary,) = d.on(t.PR_BOUNDARY)
    assert (boundary.x0, boundary.y0) == (0, 0)
    assert box_of(boundary) == d.bbox()
    assert all(boundary.x0 <= label.pin.x0 and label.pin.x1 <= boundary.x1 and
               boundary.y0 <= label.pin.y0 and label.pin.y1 <= boundary.y1 for label in d.labels)
