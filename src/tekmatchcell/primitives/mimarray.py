"""MIM capacitor array."""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import KEYS, CapArray, Ring, Side
from ..draw.ring import guard_ring_around
from ..draw.route import boundary
from ..draw.shapes import Drawing, Label, Rect, column, snap_down
from ..tech import sky130 as t
from ..tech import sky130_mim as m
from ..units import Length


# Every met4 gap is the spacing to met4 wider than 3 um: each unit's top-plate met4 is
# wider than that (m4.5a, m4.5b), and so is every shape beside it.
SPACE_NM = max(m.M4_5A, m.M4_5B, m.M4_2)
TRACK_NM = 400                       # met4 track and bus width, over m4.1
STUB_NM = 600                        # met4 stub from a unit's plate to its track, over m4.1
assert min(TRACK_NM, STUB_NM) >= m.M4_1
TIE_ENCLOSURE_NM = (TRACK_NM - m.VIA3_1) // 2   # met4 past a tie's via3, a track-wide square
assert TIE_ENCLOSURE_NM >= m.M4_3


def centroid_order(units_per_cap: int) -> tuple[str, ...]:
    """A 2-D common-centroid array of A and B units inside one ring of dummies.

    The core is built of 2 x 2 quads, AB over BA and BA over AB by turns along each row of
    quads; each quad holds its A and B units about one centre, so every order built of them
    is common-centroid. With an even number of quad columns the core turned half a turn
    exchanges A and B (ABBA over BAAB), so the wiring of both capacitors is alike; the
    quads are set as near a square as allows that."""
    if isinstance(units_per_cap, bool) or not isinstance(units_per_cap, int) or units_per_cap < 2 \
            or units_per_cap % 2:
        raise ValueError(f"{units_per_cap!r} units a capacitor can't lie common-centroid in 2 x 2 quads; "
                         "give an even count of at least 2")
    quads = units_per_cap // 2
    shapes = [(r, quads // r) for r in range(1, quads + 1) if quads % r == 0]
    quad_rows, quad_cols = min(shapes, key=lambda s: (s[1] % 2, abs(s[0] - s[1]), s[0]))
    top = "".join("AB" if q % 2 == 0 else "BA" for q in range(quad_cols))
    bottom = top.translate(str.maketrans("AB", "BA"))
    core = [top, bottom] * quad_rows
    ring = "D" * (len(top) + 2)
    return tuple([ring] + [f"D{row}D" for row in core] + [ring])


def describe(name: str, unit_w: Length, unit_l: Length, units_per_cap: int, ring: Ring,
             pin_side: Side = Side.NORTH) -> CapArray:
    return CapArray(name=name, unit_w=unit_w, unit_l=unit_l, units_per_cap=units_per_cap,
                    order=centroid_order(units_per_cap), ring=ring, pin_side=pin_side)


# --- where the units, plates and tracks lie ------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Places in the array, in nm, before the cell is moved to the origin. Unit (i, j) is
    row i of the order (row 0 the north row) and column j; its capm's lower left corner is
    at (j * pitch_x, (rows - 1 - i) * pitch_y)."""
    cell: CapArray
    via_x: tuple[int, ...]           # lower edges of the via3 columns, from the capm's left edge
    via_y: tuple[int, ...]           # and of the via3 rows, from its lower edge

    @classmethod
    def of(cls, cell: CapArray) -> "Grid":
        w, l = cell.unit_w.nm, cell.unit_l.nm
        return cls(cell, tuple(column(m.CAPM_4, w - m.CAPM_4, m.VIA3_1, m.VIA3_2)),
                   tuple(column(m.CAPM_4, l - m.CAPM_4, m.VIA3_1, m.VIA3_2)))

    @property
    def plate_x(self) -> tuple[int, int]:
        """The met4 plate's x span over a unit, from its capm's left edge (m4.3 past the vias)."""
        return self.via_x[0] - m.M4_3, self.via_x[-1] + m.VIA3_1 + m.M4_3

    @property
    def plate_y(self) -> tuple[int, int]:
        return self.via_y[0] - m.M4_3, self.via_y[-1] + m.VIA3_1 + m.M4_3

    @property
    def channel_x(self) -> int:
        """x of the cb track's left edge, from the capm's left edge of the column left of it:
        a gap past the plate (m4.5a), and a tie's via3 there capm.5 clear of the capm."""
        return max(self.plate_x[1] + SPACE_NM, self.cell.unit_w.nm + m.CAPM_5 - TIE_ENCLOSURE_NM)

    @property
    def pitch_x(self) -> int:
        """Plate, then a gap, the cb track, a gap, the ca track and a gap to the next plate;
        a tie's via3 in the ca track's place stays capm.5 clear of the next capm."""
        ca_right = self.channel_x + 2 * TRACK_NM + SPACE_NM
        return max(ca_right + SPACE_NM - self.plate_x[0], ca_right - TIE_ENCLOSURE_NM + m.CAPM_5,
                   self.cell.unit_w.nm + m.CAPM_2A)

    @property
    def pitch_y(self) -> int:
        y0, y1 = self.plate_y
        return max(self.cell.unit_l.nm + m.CAPM_2A, y1 - y0 + SPACE_NM)

    def capm(self, i: int, j: int) -> tuple[int, int, int, int]:
        x0, y0 = j * self.pitch_x, (self.cell.rows - 1 - i) * self.pitch_y
        return x0, y0, x0 + self.cell.unit_w.nm, y0 + self.cell.unit_l.nm

    def plate(self, i: int, j: int) -> tuple[int, int, int, int]:
        x0, y0, _, _ = self.capm(i, j)
        return x0 + self.plate_x[0], y0 + self.plate_y[0], x0 + self.plate_x[1], y0 + self.plate_y[1]

    def mid_y(self, i: int) -> int:
        _, y0, _, y1 = self.capm(i, 0)
        return snap_down((y0 + y1) // 2)

    def track(self, j: int, key: str) -> tuple[int, int]:
        """x span of a track in the channel right of column j: "B" (cb) the left, "A" (ca) the right."""
        left = j * self.pitch_x + self.channel_x
        if key == "A":
            left += TRACK_NM + SPACE_NM
        return left, left + TRACK_NM

    def units(self, *keys: str):
        for i, row in enumerate(self.cell.order):
            for j, key in enumerate(row):
                if key in keys:
                    yield i, j


# --- drawing steps -------------------------------------------------------------------------

def draw(cell: CapArray) -> Drawing:
    d = Drawing(cell.name)
    g = Grid.of(cell)
    nets = {"A": cell.top_a, "B": cell.top_b, "D": cell.bottom}
    top_plates(d, g)
    top_plate_contacts(d, g, nets)
    channel_tracks(d, g)
    unit_stubs(d, g)
    dummy_ties(d, g)
    buses(d, g)
    bottom_plate(d, g)
    guard_ring_around(d, cell.ring, "nfet")
    ring_label(d, cell)
    boundary(d, flip_y=cell.pin_side is Side.SOUTH)
    return d


def top_plates(d: Drawing, g: Grid) -> None:
    """One capm rectangle a unit: the top plate (capm.1 wide, capm.2a apart)."""
    for i, j in g.units(*KEYS):
        d.add(m.CAPM, *g.capm(i, j))


def top_plate_contacts(d: Drawing, g: Grid, nets: dict[str, str]) -> None:
    """A via3 array on each top plate, capm.4 inside its edge, and a met4 plate over it."""
    for i, j in g.units(*KEYS):
        x0, y0, _, _ = g.capm(i, j)
        for vx in g.via_x:
            for vy in g.via_y:
                d.add(m.VIA3, x0 + vx, y0 + vy, x0 + vx + m.VIA3_1, y0 + vy + m.VIA3_1)
        d.add(m.MET4, *g.plate(i, j), nets[g.cell.order[i][j]])


def channel_tracks(d: Drawing, g: Grid) -> None:
    """Both met4 tracks in every channel between two columns: cb from the core's top plates
    down to the cb bus, ca from the core's bottom plates up to the ca bus."""
    cell = g.cell
    core_top = g.plate(1, 0)[3]
    core_bottom = g.plate(cell.rows - 2, 0)[1]
    ca_bus, cb_bus = _bus_y(g)
    for j in range(cell.cols - 1):
        cb_x0, cb_x1 = g.track(j, "B")
        ca_x0, ca_x1 = g.track(j, "A")
        d.add(m.MET4, cb_x0, cb_bus[0], cb_x1, core_top, cell.top_b)
        d.add(m.MET4, ca_x0, core_bottom, ca_x1, ca_bus[1], cell.top_a)


def unit_stubs(d: Drawing, g: Grid) -> None:
    """An A unit reaches the ca track on its left, a B unit the cb track on its right."""
    cell = g.cell
    for i, j in g.units("A"):
        x0, _ = g.track(j - 1, "A")
        _stub(d, g, i, x0, g.plate(i, j)[0], cell.top_a)
    for i, j in g.units("B"):
        _, x1 = g.track(j, "B")
        _stub(d, g, i, g.plate(i, j)[2], x1, cell.top_b)


def dummy_ties(d: Drawing, g: Grid) -> None:
    """Each dummy's top plate down to the bottom plate: a met4 stub to a via3 on the met3
    sheet, in a track's place beside the dummy that no track takes there."""
    cell = g.cell
    for i, j in g.units("D"):
        if i == 0 or (j == cell.cols - 1 and i != cell.rows - 1):
            x0, x1 = g.track(j, "B")                     # on the right
            _stub(d, g, i, g.plate(i, j)[2], x1, cell.bottom)
        else:
            x0, x1 = g.track(j - 1, "A")                 # on the left
            _stub(d, g, i, x0, g.plate(i, j)[0], cell.bottom)
        vx = (x0 + x1 - m.VIA3_1) // 2
        vy = g.mid_y(i) - m.VIA3_1 // 2
        d.add(m.MET4, x0, g.mid_y(i) - TRACK_NM // 2, x1, g.mid_y(i) + TRACK_NM // 2, cell.bottom)
        d.add(m.VIA3, vx, vy, vx + m.VIA3_1, vy + m.VIA3_1)


def buses(d: Drawing, g: Grid) -> None:
    """The ca bus over the north dummy row joins the ca tracks; the cb bus under the south
    row joins the cb tracks. Each bus is its port's pin."""
    cell = g.cell
    ca_bus, cb_bus = _bus_y(g)
    last = cell.cols - 2
    ca = d.add(m.MET4, g.track(0, "A")[0], ca_bus[0], g.track(last, "A")[1], ca_bus[1], cell.top_a)
    cb = d.add(m.MET4, g.track(0, "B")[0], cb_bus[0], g.track(last, "B")[1], cb_bus[1], cell.top_b)
    d.labels += [Label(cell.top_a, ca), Label(cell.top_b, cb)]


def bottom_plate(d: Drawing, g: Grid) -> None:
    """One met3 sheet under every unit: capm.3 past each capm, via3.5 past each tie's via3.
    Its strip west of the units is the bot port's pin."""
    cell = g.cell
    capms = d.on(m.CAPM)
    ties = [r for r in d.on(m.VIA3) if not any(_inside(r, c) for c in capms)]
    x0 = min([c.x0 - m.CAPM_3 for c in capms] + [v.x0 - m.VIA3_5 for v in ties])
    y0 = min([c.y0 - m.CAPM_3 for c in capms] + [v.y0 - m.VIA3_5 for v in ties])
    x1 = max([c.x1 + m.CAPM_3 for c in capms] + [v.x1 + m.VIA3_5 for v in ties])
    y1 = max([c.y1 + m.CAPM_3 for c in capms] + [v.y1 + m.VIA3_5 for v in ties])
    d.add(m.MET3, x0, y0, x1, y1, cell.bottom)
    west = min(c.x0 for c in capms) - m.CAPM_3
    if west - x0 < m.M3_1:
        raise ValueError(f"the bot pin strip is {west - x0} nm wide, under m3.1 ({m.M3_1} nm)")
    d.labels.append(Label(cell.bottom, Rect(m.MET3, x0, y0, west, y1, cell.bottom)))


def ring_label(d: Drawing, cell: CapArray) -> None:
    """The substrate port: a label on the ring's met1 at its lower left."""
    ring = [r for r in d.on(t.MET1) if r.net == cell.ring.net]
    d.labels.append(Label(cell.ring.net, min(ring, key=lambda r: (r.x0, r.y0))))


def _stub(d: Drawing, g: Grid, i: int, x0: int, x1: int, net: str) -> None:
    y = g.mid_y(i)
    d.add(m.MET4, x0, y - STUB_NM // 2, x1, y + STUB_NM // 2, net)


def _bus_y(g: Grid) -> tuple[tuple[int, int], tuple[int, int]]:
    """y spans of the ca bus (above the north row's plates) and the cb bus (below the south's)."""
    north = g.plate(0, 0)[3] + SPACE_NM
    south = g.plate(g.cell.rows - 1, 0)[1] - SPACE_NM
    return (north, north + TRACK_NM), (south - TRACK_NM, south)


def _inside(r: Rect, c: Rect) -> bool:
    return c.x0 <= r.x0 and r.x1 <= c.x1 and c.y0 <= r.y0 and r.y1 <= c.y1


# --- SPICE view ----------------------------------------------------------------------------
