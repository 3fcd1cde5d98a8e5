"""Mirror pair array."""
from __future__ import annotations

from fractions import Fraction

from ..describe import MirrorPair, Mos, Ring
from ..draw import mos
from ..draw.mos import Row
from ..draw.ring import guard_ring_around
from ..draw.route import RAIL_SPACE_NM, boundary, stack_rails, strip_to_rails, via_y
from ..draw.shapes import Drawing, Label
from ..tech import sky130 as t
from .mirror import SUPPLY_RAIL_NM

# A unit's gate contact sits this far off its finger's centre, towards its source, so that
# its met1 column clears the drain's column (m1.2) on a 0.5 um finger.
GATE_SHIFT_NM = 60
# met3 column that joins one net's rails over all rows: a via2 with its m3 enclosure
JOINER_NM = t.VIA2_1A + 2 * t.M3_4
JOINER_PITCH_NM = 650               # m3.2: 0.3 um between two joiners
ROW_SPACE_NM = 300                   # between one row's top rail and the next row's supply strip


def core_shape(units: int) -> tuple[int, int]:
    """(rows, columns) of the core: the most nearly square shape with an even number of
    columns, at least four, that the units fill. A row pairs its inner units on shared
    sources (see row_of)."""
    shapes = [(units // c, c) for c in range(4, units + 1, 2) if units % c == 0]
    if not shapes:
        raise ValueError(f"{units} units fill no core of rows of an even count of at least four units")
    return min(shapes, key=lambda s: (Fraction(max(s), min(s)), -s[1]))


def centroid_order(diode_units: int, ratio: int) -> tuple[str, ...]:
    """A core of point-symmetric unit pairs with a dummy at each row end.

    Every unit has its partner at the half-turn image of its place, so each device's
    centroid is the core's centre. The main diode takes the first pairs from the north-west
    corner and the replica diode the first pairs from the north-east corner, so the two
    diodes lie on opposite diagonals; the outputs alternate over the other places."""
    if diode_units % 2:
        raise ValueError(f"{diode_units} diode units can't form half-turn pairs; give an even count")
    units = 2 * diode_units * (ratio + 1)
    rows, cols = core_shape(units)
    places = [(i, j) for i in range(rows) for j in range(cols)][: units // 2]
    diode_a = places[: diode_units // 2]
    diode_b = sorted(places, key=lambda p: (p[0], -p[1]))[: diode_units // 2]
    core = [["" for _ in range(cols)] for _ in range(rows)]
    for key, chosen in (("a", diode_a), ("b", diode_b)):
        for i, j in chosen:
            core[i][j] = core[rows - 1 - i][cols - 1 - j] = key
    outputs = "AB"
    k = 0
    for i, j in places:
        if not core[i][j]:
            core[i][j] = core[rows - 1 - i][cols - 1 - j] = outputs[k % 2]
            k += 1
    return tuple("D" + "".join(row) + "D" for row in core)


def describe(name: str, device: Mos, fingers: int, ratio: int, diode_units: int, ring: Ring,
             nets: tuple[str, str, str, str]) -> MirrorPair:
    diode_a, output_a, diode_b, output_b = nets
    return MirrorPair(name=name, device=device, fingers=fingers, ratio=ratio, diode_units=diode_units,
                      order=centroid_order(diode_units, ratio), ring=ring, diode_a=diode_a,
                      output_a=output_a, diode_b=diode_b, output_b=output_b)


def drain_nets(cell: MirrorPair) -> dict[str, str]:
    return {"a": cell.diode_a, "A": cell.output_a, "b": cell.diode_b, "B": cell.output_b}


def gate_nets(cell: MirrorPair) -> dict[str, str]:
    return {"a": cell.diode_a, "A": cell.diode_a, "b": cell.diode_b, "B": cell.diode_b}


def row_of(cell: MirrorPair, units: str) -> Row:
    """One row of single-finger units on one diffusion.

    The units stand in pairs, S u D, iso, D u S, whose drains face each other across an
    isolation finger with its gate on the supply; a dummy between two source strips closes
    each end and parts the pairs. Every unit so has a source strip of its own with a dummy
    beyond it, and a drain with an isolation finger beyond it: a source strip shared by two
    units would carry twice the current through its one contact, and its units would read
    a larger drop than the others. The row is its own mirror image."""
    if len(units) < 4 or len(units) % 2:
        raise ValueError(f"row {units}: needs an even count of at least four units")
    supply, drains = cell.ring.net, drain_nets(cell)
    strips, dummy = [supply], []
    for k in range(0, len(units), 2):
        strips += [supply, drains[units[k]], drains[units[k + 1]], supply]
        dummy += [True, False, True, False]
    strips.append(supply)
    dummy.append(True)
    return Row(cell.device, tuple(strips), tuple(dummy))


def _dummy_strips(cell: MirrorPair) -> list[tuple[str, str]]:
    """The nets of the two strips either side of every dummy or isolation finger."""
    pairs = []
    for line in cell.order:
        row = row_of(cell, line[1:-1])
        pairs += [(row.strip_nets[i], row.strip_nets[i + 1])
                  for i, dummy in enumerate(row.finger_is_dummy) if dummy]
    return pairs


def isolation_pairs(cell: MirrorPair) -> list[tuple[str, str]]:
    """The two drain nets on either side of each isolation finger, over all rows."""
    supply = cell.ring.net
    return [pair for pair in _dummy_strips(cell) if pair != (supply, supply)]


def dummy_count(cell: MirrorPair) -> int:
    """Dummy fingers between two supply strips: at the row ends and between unit pairs."""
    supply = cell.ring.net
    return sum(1 for pair in _dummy_strips(cell) if pair == (supply, supply))


def unit_gates(d: Drawing, row: Row, nets: list[str], supply: str) -> tuple[int, int, list[int]]:
    """Each unit's finger runs up into a contact of its own, shifted towards its source.

    Returns the contact's y span and, per unit, the x of its contact column."""
    cy = row.w + mos.GATE_GAP_NM + t.LICON_8A
    top = row.w + mos.GATE_GAP_NM + mos.GATE_BAR_NM
    units = [i for i, dummy in enumerate(row.finger_is_dummy) if not dummy]
    xs = []
    for i, net in zip(units, nets):
        x0, x1 = row.finger_x(i)
        d.add(t.POLY, x0, -t.POLY_8, x1, top, net)
        toward = -1 if row.strip_nets[i] == supply else 1
        x = (x0 + x1) // 2 + toward * GATE_SHIFT_NM
        d.add(t.LICON, x - t.LICON_1 // 2, cy, x + t.LICON_1 // 2, cy + t.LICON_1)
        d.add(t.LI, x - t.LICON_1 // 2 - t.LI_5, cy, x + t.LICON_1 // 2 + t.LI_5, cy + t.LI_1, net)
        d.add(t.MCON, x - t.CT_1 // 2, cy, x + t.CT_1 // 2, cy + t.CT_1)
        xs.append(x)
    for i, dummy in enumerate(row.finger_is_dummy):
        if dummy:
            x0, x1 = row.finger_x(i)
            d.add(t.POLY, x0, -t.POLY_8, x1, row.w + t.POLY_8)
    d.add(t.NPC, xs[0] - t.LICON_1 // 2 - t.LICON_15, cy - t.LICON_15,
          xs[-1] + t.LICON_1 // 2 + t.LICON_15, cy + t.LICON_1 + t.LICON_15)
    return cy, cy + t.LICON_1, xs


def draw_row(cell: MirrorPair, units: str, rail_nets: tuple[str, ...]) -> tuple[Drawing, Row, dict, tuple[int, int]]:
    """One row in its own coordinates: the diffusion from y = 0, its gates and dummy pads,
    every drain and gate column across all four rails, the sources down to the supply
    strip. Returns the drawing, the row, the rails and the supply strip's y span."""
    d = Drawing(f"{cell.name}_row")
    row = row_of(cell, units)
    supply = cell.ring.net
    strip_m1 = mos.draw_row(d, row)
    gates = gate_nets(cell)
    gate_y0, gate_y1, gate_xs = unit_gates(d, row, [gates[u] for u in units], supply)
    rail_top = min(y0 for y0, _ in strip_m1.values()) - t.M1_2
    pads = mos.dummy_gate_pads(d, row, pad_top=min(rail_top - t.M1_5 - t.CT_1 // 2 + t.LICON_1 // 2,
                                                   -t.NSD_5A - t.LICON_9))
    rail_bottom = min([rail_top - SUPPLY_RAIL_NM] + [y - t.CT_1 // 2 - t.M1_5 for _, y in pads])
    rails = stack_rails(rail_nets, gate_y1 + t.CT_1 + t.M1_5 + RAIL_SPACE_NM)
    every = list(rails.values())
    for x, u in zip(gate_xs, units):
        strip_to_rails(d, x, gate_y0 - t.M1_5, rails[gates[u]], every, gates[u])
    for j, net in enumerate(row.strip_nets):
        x = row.strip_x(j)
        if net == supply:
            d.add(t.MET1, x - mos.M1_STRIP_NM // 2, rail_bottom, x + mos.M1_STRIP_NM // 2, strip_m1[j][1], net)
        else:
            strip_to_rails(d, x, strip_m1[j][0], rails[net], every, net)
    end = t.VIA_1A // 2 + t.M2_5
    for net, (y0, y1) in rails.items():
        d.add(t.MET2, row.strip_x(0) - end, y0, row.strip_x(len(row.strip_nets) - 1) + end, y1, net)
    return d, row, rails, (rail_bottom, rail_top)


def draw(cell: MirrorPair) -> Drawing:
    """Rows of the order from the bottom up, a met3 joiner for each net over all rows (the
    main path's on the left, the replica's mirrored on the right), the n-well ring, and
    each row's supply strip out to the ring on both sides."""
    d = Drawing(cell.name)
    # the diodes' rails lowest, so that their joiners end one rail apart, as the rectifier's
    # drain rails lie, and the two diode nets reach it alike
    rail_nets = (cell.diode_a, cell.diode_b, cell.output_a, cell.output_b)
    y, rows = 0, []
    for line in cell.order:
        piece, row, rails, (low, high) = draw_row(cell, line[1:-1], rail_nets)
        top = max(y1 for _, y1 in rails.values())
        shift = y - low
        piece.transform(dy=shift)
        d.rects += piece.rects
        rows.append(({net: (y0 + shift, y1 + shift) for net, (y0, y1) in rails.items()},
                     (low + shift, high + shift)))
        y = top + shift + ROW_SPACE_NM

    # joiners, one per net, mirrored about the row's centre
    left, right = row.strip_x(0), row.strip_x(len(row.strip_nets) - 1)
    first = left + t.VIA_1A // 2 + t.M2_5 + t.VIA2_4A + t.VIA2_1A // 2
    first += (-first) % 5
    places = {cell.diode_a: first, cell.output_a: first + JOINER_PITCH_NM,
              cell.diode_b: left + right - first, cell.output_b: left + right - first - JOINER_PITCH_NM}
    for net, x in places.items():
        ys = [via_y(rails[net], t.VIA2_1A)[0] for rails, _ in rows]
        for vy in ys:
            d.add(t.VIA2, x - t.VIA2_1A // 2, vy, x + t.VIA2_1A // 2, vy + t.VIA2_1A)
        joiner = d.add(t.MET3, x - JOINER_NM // 2, min(ys) - t.M3_4, x + JOINER_NM // 2,
                       max(ys) + t.VIA2_1A + t.M3_4, net)
        d.labels.append(Label(net, joiner))

    inner, outer = guard_ring_around(d, cell.ring, cell.device.kind)
    m1_in = (cell.ring.width.nm - (t.CT_1 + 2 * t.M1_5)) // 2
    for _, (low, high) in rows:
        d.add(t.MET1, outer[0] + m1_in, low, outer[2] - m1_in, high, cell.ring.net)
    ring_pin = d.add(t.MET1, outer[0] + m1_in, rows[0][1][0], inner[0] - m1_in, rows[0][1][1], cell.ring.net)
    d.labels.append(Label(cell.ring.net, ring_pin))
    boundary(d, flip_y=False)
    return d

