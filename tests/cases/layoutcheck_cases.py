"""Case files of the layout rule check."""
from __future__ import annotations

import random
import re
import sys
from dataclasses import fields, replace
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "src"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import gdstk  # noqa: E402

from blocks.primitives import sizing  # noqa: E402
from tekmatchcell.describe import Mirror, ResArray, Side  # noqa: E402
from tekmatchcell.draw.shapes import Drawing, Label, Rect  # noqa: E402
from tekmatchcell.primitives import mirror, resarray  # noqa: E402
from tekmatchcell.tech import sky130 as t  # noqa: E402
from tekmatchcell.units import GRID_NM  # noqa: E402
from tekmatchcell.views import gds, spice  # noqa: E402

# the signed-off mirrors (the sizing lists other kinds of cell too)
CELLS = {cell.name: cell for cell in sizing.CELLS if isinstance(cell, Mirror)}
RES_CELLS = {cell.name: cell for cell in sizing.CELLS if isinstance(cell, ResArray)}
# a GDS HEADER record start, then bytes that end mid-record: klayout's reader refuses it
GARBLED_BYTES = bytes([0x00, 0x06, 0x00, 0x02, 0x02, 0x58, 0x13, 0x77, 0xfe, 0x01, 0x9a])
RANDOM_BYTES = random.Random(130).randbytes(24)   # no GDS header at all


def copy_of(cell, **changes) -> SimpleNamespace:
    """A SimpleNamespace with the Mirror's fields and properties, some of them changed."""
    values = {f.name: getattr(cell, f.name) for f in fields(cell)}
    values.update(changes)
    values["rail_net"] = values["ring"].net
    values["ports"] = (values["diode_net"], values["output_net"], values["rail_net"])
    return SimpleNamespace(**values)


def copy_of_res(cell, **changes) -> SimpleNamespace:
    """A SimpleNamespace with the ResArray's fields and properties, some of them changed."""
    values = {f.name: getattr(cell, f.name) for f in fields(cell)}
    values.update(changes)
    values["supply_net"] = values["ring"].net
    values["ports"] = (values["pa"], values["na"], values["pb"], values["nb"], values["supply_net"])
    return SimpleNamespace(**values)


def copy_of_any(cell, **changes) -> SimpleNamespace:
    """A SimpleNamespace with the cell's fields, some of them changed, and its properties
    worked out again from them (each property's own code, run on the copy)."""
    copy = SimpleNamespace(**{f.name: getattr(cell, f.name) for f in fields(cell)})
    vars(copy).update(changes)
    todo = [name for name in dir(type(cell)) if isinstance(getattr(type(cell), name), property)]
    while todo:
        done = []
        for name in todo:
            try:
                setattr(copy, name, getattr(type(cell), name).fget(copy))
                done.append(name)
            except AttributeError:
                pass
        if not done:
            raise AttributeError(f"properties {todo} of {type(cell).__name__} can't be worked out")
        todo = [name for name in todo if name not in done]
    return copy


def write_case(folder: Path, case: str, drawing: Drawing, spice_text: str) -> tuple[Path, Path]:
    gds_path, spice_path = folder / f"{case}.gds", folder / f"{case}.spice"
    gds.write(drawing, gds_path)
    spice.write(spice_text, spice_path)
    return gds_path, spice_path


# --- drawing steps of the broken cases ------------------------------------------------------

def without_dummy_line(text: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Xdummy "))


SIDES = ("bottom", "top", "left", "right")


def tap_with_gap(d: Drawing, side: str) -> Drawing:
    """Split the ring's tap rect on one side in two, a 5 nm gap between the halves."""
    across = [r for r in d.on(t.TAP) if r.width > r.height]
    along = [r for r in d.on(t.TAP) if r.height > r.width]
    rect = {"bottom": min(across, key=lambda r: r.y0), "top": max(across, key=lambda r: r.y0),
            "left": min(along, key=lambda r: r.x0), "right": max(along, key=lambda r: r.x0)}[side]
    d.rects.remove(rect)
    if rect in across:
        cut = rect.x0 + (rect.width // 2 // GRID_NM) * GRID_NM
        d.rects += [replace(rect, x1=cut), replace(rect, x0=cut + GRID_NM)]
    else:
        cut = rect.y0 + (rect.height // 2 // GRID_NM) * GRID_NM
        d.rects += [replace(rect, y1=cut), replace(rect, y0=cut + GRID_NM)]
    return d


def without_rdummy_line(text: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Xrdummy"))


def without_tap(d: Drawing) -> Drawing:
    d.rects = [r for r in d.rects if r.layer != t.TAP]
    return d


def without_poly(d: Drawing) -> Drawing:
    d.rects = [r for r in d.rects if r.layer != t.POLY]
    return d


def two_top_cells(path: Path, d: Drawing) -> None:
    gds.write(d, path)
    lib = gdstk.read_gds(str(path))
    lib.new_cell(d.name + "_second").add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=44))
    lib.write_gds(str(path), timestamp=gds.FIXED_TIME)


def _holds(outer: Rect, inner: Rect) -> bool:
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and outer.x1 >= inner.x1 and outer.y1 >= inner.y1


def ring_implants(d: Drawing) -> list[Rect]:
    """The implant rects of the ring: each psdm or nsdm rect that holds a tap rect."""
    taps = d.on(t.TAP)
    return [r for r in d.on(t.PSDM, t.NSDM) if any(_holds(r, tap) for tap in taps)]


def ring_implant_swapped(d: Drawing) -> Drawing:
    """The ring's psdm drawn as nsdm, or its nsdm as psdm: a tap of the other type."""
    other = {t.PSDM: t.NSDM, t.NSDM: t.PSDM}
    for rect in ring_implants(d):
        d.rects[d.rects.index(rect)] = replace(rect, layer=other[rect.layer])
    return d


def ring_implant_raised(d: Drawing, above_tap_nm: int) -> Drawing:
    """The bottom side's implant rect starting `above_tap_nm` above the tap's lower edge:
    at 0 flush with the tap, at one grid step leaving a strip of tap bare."""
    across = [r for r in d.on(t.TAP) if r.width > r.height]
    bottom = min(across, key=lambda r: r.y0)
    (implant,) = [r for r in ring_implants(d) if _holds(r, bottom)]
    d.rects[d.rects.index(implant)] = replace(implant, y0=bottom.y0 + above_tap_nm)
    return d


def with_body_net(text: str, old: str, new: str, port: bool = True) -> str:
    """The SPICE with every device's last net `old` (the MOS bulk, the resistor's
    substrate) renamed `new`; `new` added to the subckt's ports if `port`."""
    text = re.sub(rf" {old} (sky130_fd_pr__)", rf" {new} \1", text)
    if port:
        text = re.sub(r"^(\.subckt .*)$", rf"\1 {new}", text, count=1, flags=re.MULTILINE)
    return text


def with_fingers(text: str, device: str, fingers: int, finger_w_nm: int) -> str:
    """The SPICE with the MOS line `device` given `fingers` fingers (nf and the total w)."""
    line = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
    w_um = f"{finger_w_nm * fingers / 1000:g}"
    changed = re.sub(r"nf=\d+", f"nf={fingers}", re.sub(r"w=\S+", f"w={w_um}", line))
    return text.replace(line, changed)


# --- the cases ----------------------------------------------------------------------------------

def write_clean(folder: Path) -> dict[str, tuple[Path, Path]]:
    return {f"clean_{name}": write_case(folder, f"clean_{name}", mirror.draw(cell), spice.mirror(cell))
            for name, cell in CELLS.items()}


def write_variants(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Legal variants of the real cells: flipped to the south pin side, two dummies an end."""
    cases = {}
    for name, real in CELLS.items():
        for case, cell in ((f"clean_south_{name}", copy_of(real, pin_side=Side.SOUTH)),
                           (f"clean_dummies2_{name}", copy_of(real, dummies=2))):
            cases[case] = write_case(folder, case, mirror.draw(cell), spice.mirror(cell))
    return cases


def write_order(folder: Path) -> dict[str, tuple[Path, Path]]:
    orders = {
        "a_d_first_nmirror3": ("nmirror3", ("D", "D") + ("O",) * 6),
        "a_d_last_nmirror3": ("nmirror3", ("O",) * 6 + ("D", "D")),
        "a_d_first_pmirror1": ("pmirror1", ("D", "D", "O", "O")),
        "a_dodo_pmirror1": ("pmirror1", ("D", "O", "D", "O")),
    }
    cases = {}
    for case, (name, order) in orders.items():
        cell = copy_of(CELLS[name], order=order)
        cases[case] = write_case(folder, case, mirror.draw(cell), spice.mirror(cell))
    return cases


def write_row_ends(folder: Path) -> dict[str, tuple[Path, Path]]:
    cases = {}
    for name, real in CELLS.items():
        cell = copy_of(real, dummies=0)
        case = f"b_no_dummy_{name}"
        cases[case] = write_case(folder, case, mirror.draw(cell), without_dummy_line(spice.mirror(cell)))
    return cases


def write_rings(folder: Path) -> dict[str, tuple[Path, Path]]:
    cases = {}
    for name, cell in CELLS.items():
        for side in SIDES:
            case = f"c_gap_{side}_{name}"
            cases[case] = write_case(folder, case, tap_with_gap(mirror.draw(cell), side), spice.mirror(cell))
        case = f"c_no_tap_{name}"
        cases[case] = write_case(folder, case, without_tap(mirror.draw(cell)), spice.mirror(cell))
    return cases


# each mirror's bulk net, and the new port that its d_body case puts the bulks on
OTHER_BODY = {"nmirror3": ("vss", "vsub"), "pmirror1": ("vdd", "vbody")}


def write_ring_kinds(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Rule (d) on the mirrors: the ring's implant swapped, raised to the tap's edge or a
    grid step past it; the SPICE's bodies on another net. And the nf of Xout two fingers
    short in the SPICE (a listed miss: nf is not compared)."""
    cases = {}
    for name, cell in CELLS.items():
        kind = "ntap" if cell.device.kind == "nfet" else "ptap"
        case = f"d_{kind}_{name}"
        cases[case] = write_case(folder, case, ring_implant_swapped(mirror.draw(cell)), spice.mirror(cell))
        case = f"d_body_{name}"
        cases[case] = write_case(folder, case, mirror.draw(cell),
                                 with_body_net(spice.mirror(cell), *OTHER_BODY[name]))
    cell = CELLS["nmirror3"]
    for case, above in (("clean_implant_flush_nmirror3", 0), ("d_implant_short_nmirror3", GRID_NM)):
        cases[case] = write_case(folder, case, ring_implant_raised(mirror.draw(cell), above), spice.mirror(cell))
    fingers = 2 * cell.pairs_per_unit * cell.ratio - 2
    cases["e_nf_nmirror3"] = write_case(folder, "e_nf_nmirror3", mirror.draw(cell),
                                        with_fingers(spice.mirror(cell), "out", fingers, cell.device.w.nm))
    return cases


# Errors: each a broken nmirror3 input. The text of the real SPICE view, changed.
ERRORS = ("e_missing_gds", "e_empty_gds", "e_garbled_gds", "e_random_gds", "e_missing_spice",
          "e_empty_spice", "e_no_match_line", "e_other_subckt", "e_nokit_net", "e_no_gate",
          "e_two_top_cells")


def write_errors(folder: Path) -> dict[str, tuple[Path, Path]]:
    cell = CELLS["nmirror3"]
    text = spice.mirror(cell)
    cases = {case: (folder / f"{case}.gds", folder / f"{case}.spice") for case in ERRORS}
    for case, (gds_path, spice_path) in cases.items():
        gds.write(mirror.draw(cell), gds_path)
        spice.write(text, spice_path)
    cases["e_missing_gds"][0].unlink()
    cases["e_empty_gds"][0].write_bytes(b"")
    cases["e_garbled_gds"][0].write_bytes(GARBLED_BYTES)
    cases["e_random_gds"][0].write_bytes(RANDOM_BYTES)
    cases["e_missing_spice"][1].unlink()
    cases["e_empty_spice"][1].write_text("")
    cases["e_no_match_line"][1].write_text(text.replace("* match: diode out\n", ""))
    cases["e_other_subckt"][1].write_text(text.replace(".subckt nmirror3 ", ".subckt nmirror4 "))
    cases["e_nokit_net"][1].write_text(text.replace("Xdiode in in ", "Xdiode nokit in "))
    gds.write(without_poly(mirror.draw(cell)), cases["e_no_gate"][0])
    two_top_cells(cases["e_two_top_cells"][0], mirror.draw(cell))
    return cases


# --- the resistor array ---------------------------------------------------------------------

def write_resistors(folder: Path) -> dict[str, tuple[Path, Path]]:
    real = RES_CELLS["rpair"]
    text = spice.resarray(real)
    cases = {}

    def case(name: str, drawing: Drawing, spice_text: str) -> None:
        cases[name] = write_case(folder, name, drawing, spice_text)

    case("clean_rpair", resarray.draw(real), text)
    south = copy_of_res(real, pin_side=Side.SOUTH)
    case("clean_south_rpair", resarray.draw(south), spice.resarray(south))
    blocks = copy_of_res(real, order=("A",) * 4 + ("B",) * 4)
    case("a_blocks_rpair", resarray.draw(blocks), spice.resarray(blocks))
    bare = copy_of_res(real, dummies=0)
    case("b_no_dummy_rpair", resarray.draw(bare), without_rdummy_line(spice.resarray(bare)))
    for side in SIDES:
        case(f"c_gap_{side}_rpair", tap_with_gap(resarray.draw(real), side), text)
    case("c_no_tap_rpair", without_tap(resarray.draw(real)), text)
    case("e_nokit_head_rpair", resarray.draw(real), text.replace("XRa1 na ", "XRa1 nokit "))
    case("d_ntap_rpair", ring_implant_swapped(resarray.draw(real)), text)
    case("d_substrate_rpair", resarray.draw(real), with_body_net(text, "vss", "vsub"))
    parallel = parallel_pair(real)
    case("clean_parallel_rpair", parallel_drawing(parallel), spice.resarray(parallel))
    return cases


def parallel_pair(real) -> SimpleNamespace:
    """Two resistors of two units each, ABBA, both between the ports p and n: their middle
    nets a_1 and b_1 carry no label, and either could be either."""
    cell = copy_of_res(real, name="rparallel", units_a=2, units_b=2, order=("A", "B", "B", "A"),
                       pa="p", na="n", pb="p", nb="n")
    cell.ports = ("p", "n", cell.supply_net)
    return cell


def parallel_drawing(cell) -> Drawing:
    """The pair drawn by resarray.draw; its two port nets are links there, so a label goes
    on the first met2 rect of each."""
    d = resarray.draw(cell)
    for net in ("p", "n"):
        d.labels.append(Label(net, next(r for r in d.on(t.MET2) if r.net == net)))
    return d


# --- the directly drawn MIM array -----------------------------------------------------------------
# Layers (layer, datatype) and sizes of the directly drawn array, in nm.
CAPM, VIA3, MET3, MET4, TAP = (89, 44), (70, 44), (70, 20), (71, 20), (65, 44)
LICON, LI, PSDM, NSDM, NWELL = (66, 44), (67, 20), (94, 20), (93, 44), (64, 20)
LI_LABEL, MET3_LABEL, MET4_LABEL = (67, 5), (70, 5), (71, 5)
MIM_CELL = "mimcase"
MIM_UNIT_NM = 4000          # capm square
MIM_PITCH_NM = 6000         # unit to unit, so 2 um between capms
VIA3_NM = 200               # via3 square
PLATE_INSET_NM = 500        # met4 plate inside the capm edge
SHEET_MARGIN_NM = 2000      # met3 sheet past the outer capms
TAP_CLEARANCE_NM = 1000     # met3 sheet to the tap's inner edge
TAP_WIDTH_NM = 500
IMPLANT_MARGIN_NM = 125     # implant past the tap on every side
LICON_NM = 170
WELL_MARGIN_NM = 1000       # n-well past the ring
ARRAY_GAP_NM = 4000         # between the met3 sheets of two arrays
NOTCH_NM = 2000             # the square cut from the notched unit's outer corner
NOTCH_CLEAR_NM = 1000       # the tap arm to the notched capm
MIM_NETS = {"A": "ca", "B": "cb", "D": "bot"}
MIM_RING_NET = "vss"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_ORDERS = {
    "clean_mimcase": ("DDDD", "DABD", "DBAD", "DDDD"),
    "a_column_mimcase": ("DDDD", "DABD", "DABD", "DDDD"),
    "b_corners_mimcase": ("ADDB", "DABD", "DBAD", "BDDA"),
    "clean_checker_mimcase": ("DDDDDD", "DABABD", "DBABAD", "DDDDDD"),
    "a_rows_mimcase": ("DDDDDD", "DABABD", "DABABD", "DDDDDD"),
    "a_upper_mimcase": ("DDDDDDD", "DABABAD", "DDBABDD", "DDDDDDD"),
    "a_extra_mimcase": ("DDDDDDD", "DABABDD", "DABABAD", "DDDDDDD"),
}
# the second array of b_two_arrays_mimcase, east of the clean one: A and B on its west edge
SECOND_ARRAY = ("DDDD", "BADD", "ABDD", "DDDD")


def _rect(cell: gdstk.Cell, layer, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def _label(cell: gdstk.Cell, layer, text: str, x: int, y: int) -> None:
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def mim_capm(i: int, j: int, rows: int, dx: int = 0) -> tuple[int, int, int, int]:
    """The capm box of unit (i, j): row i from the north, column j from the west."""
    x0, y0 = dx + j * MIM_PITCH_NM, (rows - 1 - i) * MIM_PITCH_NM
    return x0, y0, x0 + MIM_UNIT_NM, y0 + MIM_UNIT_NM


def mim_sheet(order, dx: int = 0) -> tuple[int, int, int, int]:
    _, _, x1, _ = mim_capm(0, len(order[0]) - 1, len(order), dx)
    _, _, _, y1 = mim_capm(0, 0, len(order))
    return dx - SHEET_MARGIN_NM, -SHEET_MARGIN_NM, x1 + SHEET_MARGIN_NM, y1 + SHEET_MARGIN_NM


def mim_units(cell: gdstk.Cell, order, dx: int = 0, notch: bool = False) -> None:
    """Each unit: a capm, a via3 at its centre, and a met4 plate over it. An A or B plate
    carries its net's label; pads of one name are one net by name, as a flow that joins
    nets by label sees them. With `notch`, unit (0, 0) is an L: a NOTCH_NM square is cut
    from its north-west corner, and its via3 sits in the south-east quarter."""
    for i, row in enumerate(order):
        for j, key in enumerate(row):
            x0, y0, x1, y1 = mim_capm(i, j, len(order), dx)
            cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
            if notch and (i, j) == (0, 0):
                _rect(cell, CAPM, x0, y0, x1, y1 - NOTCH_NM)
                _rect(cell, CAPM, x0 + NOTCH_NM, y1 - NOTCH_NM, x1, y1)
                cx, cy = x1 - MIM_UNIT_NM // 4, y0 + MIM_UNIT_NM // 4
            else:
                _rect(cell, CAPM, x0, y0, x1, y1)
            _rect(cell, VIA3, cx - VIA3_NM // 2, cy - VIA3_NM // 2, cx + VIA3_NM // 2, cy + VIA3_NM // 2)
            _rect(cell, MET4, x0 + PLATE_INSET_NM, y0 + PLATE_INSET_NM, x1 - PLATE_INSET_NM, y1 - PLATE_INSET_NM)
            if key != "D":
                _label(cell, MET4_LABEL, MIM_NETS[key], cx, cy)


def mim_dummy_ties(cell: gdstk.Cell, order, dx: int = 0) -> None:
    """A dummy's plate reaches east by a met4 strap to a via3 on the met3 sheet, off every capm."""
    for i, row in enumerate(order):
        for j, key in enumerate(row):
            if key == "D":
                _, y0, x1, _ = mim_capm(i, j, len(order), dx)
                cy = y0 + MIM_UNIT_NM // 2
                _rect(cell, MET4, x1 - PLATE_INSET_NM, cy - 300, x1 + 1100, cy + 300)
                _rect(cell, VIA3, x1 + 800, cy - VIA3_NM // 2, x1 + 800 + VIA3_NM, cy + VIA3_NM // 2)


def mim_bottom_plate(cell: gdstk.Cell, order, dx: int = 0) -> None:
    """One met3 sheet under every unit, labelled bot at its lower left corner."""
    x0, y0, x1, y1 = mim_sheet(order, dx)
    _rect(cell, MET3, x0, y0, x1, y1)
    _label(cell, MET3_LABEL, MIM_NETS["D"], x0 + SHEET_MARGIN_NM // 2, y0 + SHEET_MARGIN_NM // 2)


def mim_ring_inner(sheets) -> tuple[int, int, int, int]:
    """The tap's inner edge: TAP_CLEARANCE_NM round every met3 sheet."""
    return (min(s[0] for s in sheets) - TAP_CLEARANCE_NM, min(s[1] for s in sheets) - TAP_CLEARANCE_NM,
            max(s[2] for s in sheets) + TAP_CLEARANCE_NM, max(s[3] for s in sheets) + TAP_CLEARANCE_NM)


def mim_tap_ring(cell: gdstk.Cell, inner, gap_side: str | None, implant) -> None:
    """Four tap rects round the box `inner`, each under `implant`; on `gap_side` the tap rect
    is split by a 5 nm gap (its implant is not)."""
    x0, y0 = inner[0] - TAP_WIDTH_NM, inner[1] - TAP_WIDTH_NM
    x1, y1 = inner[2] + TAP_WIDTH_NM, inner[3] + TAP_WIDTH_NM
    sides = {"bottom": (x0, y0, x1, y0 + TAP_WIDTH_NM), "top": (x0, y1 - TAP_WIDTH_NM, x1, y1),
             "left": (x0, y0, x0 + TAP_WIDTH_NM, y1), "right": (x1 - TAP_WIDTH_NM, y0, x1, y1)}
    for side, (a, b, c, d) in sides.items():
        _rect(cell, implant, a - IMPLANT_MARGIN_NM, b - IMPLANT_MARGIN_NM, c + IMPLANT_MARGIN_NM, d + IMPLANT_MARGIN_NM)
        if side != gap_side:
            _rect(cell, TAP, a, b, c, d)
        elif side in ("bottom", "top"):
            cut = (a + c) // 2 // GRID_NM * GRID_NM
            _rect(cell, TAP, a, b, cut, d)
            _rect(cell, TAP, cut + GRID_NM, b, c, d)
        else:
            cut = (b + d) // 2 // GRID_NM * GRID_NM
            _rect(cell, TAP, a, b, c, cut)
            _rect(cell, TAP, a, cut + GRID_NM, c, d)


def mim_ring_label(cell: gdstk.Cell, inner, net: str) -> None:
    """A licon and an li square on the ring's lower left corner; the li carries `net`."""
    x0, y0 = inner[0] - TAP_WIDTH_NM, inner[1] - TAP_WIDTH_NM
    cx, cy = x0 + TAP_WIDTH_NM // 2, y0 + TAP_WIDTH_NM // 2
    _rect(cell, LICON, cx - LICON_NM // 2, cy - LICON_NM // 2, cx + LICON_NM // 2, cy + LICON_NM // 2)
    _rect(cell, LI, x0, y0, x0 + TAP_WIDTH_NM, y0 + TAP_WIDTH_NM)
    _label(cell, LI_LABEL, net, cx, cy)


def mim_tap_arm(cell: gdstk.Cell, order, inner, implant) -> None:
    """A tap arm from the ring's north-west inner corner into the notch of unit (0, 0),
    NOTCH_CLEAR_NM clear of the capm: the arm is inside the unit's box, not on its capm."""
    x0, _, _, y1 = mim_capm(0, 0, len(order))
    arm = (inner[0], y1 - NOTCH_NM + NOTCH_CLEAR_NM, x0 + NOTCH_NM - NOTCH_CLEAR_NM, inner[3])
    _rect(cell, TAP, *arm)
    _rect(cell, implant, arm[0] - IMPLANT_MARGIN_NM, arm[1] - IMPLANT_MARGIN_NM,
          arm[2] + IMPLANT_MARGIN_NM, arm[3] + IMPLANT_MARGIN_NM)


def mim_gds(path: Path, order, gap_side: str | None = None, tap: bool = True, met3: bool = True,
            implant=PSDM, ring_net: str | None = MIM_RING_NET, nwell: bool = False,
            notch: bool = False, second=None) -> Path:
    """The directly drawn array; `second` another array east of it, on its own met3 sheet,
    inside the same ring."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(MIM_CELL)
    arrays = [(order, 0)]
    if second:
        arrays.append((second, mim_sheet(order)[2] + ARRAY_GAP_NM + SHEET_MARGIN_NM))
    for units, dx in arrays:
        mim_units(cell, units, dx, notch=notch and dx == 0)
        mim_dummy_ties(cell, units, dx)
        if met3:
            mim_bottom_plate(cell, units, dx)
    inner = mim_ring_inner([mim_sheet(units, dx) for units, dx in arrays])
    if tap:
        mim_tap_ring(cell, inner, gap_side, implant)
        if notch:
            mim_tap_arm(cell, order, inner, implant)
        if ring_net:
            mim_ring_label(cell, inner, ring_net)
    if nwell:
        grow = TAP_WIDTH_NM + WELL_MARGIN_NM
        _rect(cell, NWELL, inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)
    lib.write_gds(str(path), timestamp=gds.FIXED_TIME)
    return path


def mim_spice(order, ports=("ca", "cb", "bot", MIM_RING_NET), second=()) -> str:
    """The subckt of the directly drawn array (and of the `second` east of it): Ca and Cb, top
    plate first, then the dummies. The ring's net is the port that no device line names."""
    text = "".join(order + second)
    size = f"w={MIM_UNIT_NM // 1000} l={MIM_UNIT_NM // 1000}"
    arrays = " and ".join(f"{len(rows)} x {len(rows[0])} array rows {'/'.join(rows)}" for rows in (order, second) if rows)
    lines = [f"* {MIM_CELL}: directly drawn {MIM_MODEL} units, {arrays};",
             "* written by tests/cases/layoutcheck_cases.py",
             f".subckt {MIM_CELL} {' '.join(ports)}",
             "* match: Ca Cb",
             f"XCa ca bot {MIM_MODEL} {size} m={text.count('A')}",
             f"XCb cb bot {MIM_MODEL} {size} m={text.count('B')}",
             f"XCdummy bot bot {MIM_MODEL} {size} m={text.count('D')}",
             ".ends"]
    return "\n".join(lines) + "\n"


def write_mim(folder: Path) -> dict[str, tuple[Path, Path]]:
    cases = {}

    def case(name: str, order, spice_text: str | None = None, **drawing) -> None:
        gds_path, spice_path = folder / f"{name}.gds", folder / f"{name}.spice"
        mim_gds(gds_path, order, **drawing)
        spice.write(spice_text or mim_spice(order), spice_path)
        cases[name] = (gds_path, spice_path)

    for name, order in MIM_ORDERS.items():
        case(name, order)
    clean = MIM_ORDERS["clean_mimcase"]
    for side in SIDES:
        case(f"c_gap_{side}_mimcase", clean, gap_side=side)
    case("c_no_tap_mimcase", clean, tap=False)
    case("e_no_met3_mimcase", clean, met3=False)
    size = f"w={MIM_UNIT_NM // 1000} l={MIM_UNIT_NM // 1000}"
    case("e_count_mimcase", clean, mim_spice(clean).replace(f"XCa ca bot {MIM_MODEL} {size} m=2",
                                                            f"XCa ca bot {MIM_MODEL} {size} m=3"))
    # rule (d): the ring's implant against the well, its label, the SPICE's ring port
    case("d_ntap_mimcase", clean, implant=NSDM)
    case("clean_nwell_mimcase", clean, implant=NSDM, nwell=True)
    case("d_ptap_nwell_mimcase", clean, nwell=True)
    case("d_ring_bot_mimcase", clean, ring_net=MIM_NETS["D"])
    case("d_ring_unlabelled_mimcase", clean, ring_net=None)
    case("e_no_ring_net_mimcase", clean, mim_spice(clean, ports=("ca", "cb", "bot")))
    # listed misses: a notched capm in a notched ring; a second array in the same ring
    case("clean_notch_mimcase", clean, notch=True)
    case("b_two_arrays_mimcase", clean, mim_spice(clean, second=SECOND_ARRAY), second=SECOND_ARRAY)
    return cases


# --- the sizing's MIM array ----------------------------------------------------------------------
MIM_CELLS = {cell.name: cell for cell in sizing.CELLS if type(cell).__name__ == "CapArray"}


def write_mimpair(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Broken copies of mimpair: the core's A units moved west, a gap in the ring, and the
    SPICE's ring port renamed."""
    from blocks import build_views
    cases = {}
    real = MIM_CELLS.get("mimpair")
    if real is None:
        return cases
    module, netlist = build_views.VIEWS[type(real)]
    west = tuple(row if set(row) == {"D"} else "D" + "".join(sorted(row[1:-1])) + "D" for row in real.order)
    column = copy_of_any(real, order=west)
    cases["a_column_mimpair"] = write_case(folder, "a_column_mimpair", module.draw(column), netlist(column))
    for side in SIDES:
        case = f"c_gap_{side}_mimpair"
        cases[case] = write_case(folder, case, tap_with_gap(module.draw(real), side), netlist(real))
    ports = f".subckt mimpair {' '.join(real.ports)}\n"
    cases["d_ring_port_mimpair"] = write_case(folder, "d_ring_port_mimpair", module.draw(real),
                                              netlist(real).replace(ports, ports.replace(" vss\n", " vsub\n")))
    return cases


# --- the sizing's switch device --------------------------------------------------------------------
SWITCH_CELLS = {cell.name: cell for cell in sizing.CELLS if type(cell).__name__ == "SwitchDevice"}


def write_switch(folder: Path) -> dict[str, tuple[Path, Path]]:
    """nswitch with the bodies of Xm and Xdummy on vss in the SPICE: the outer ring is on
    vss, but the ring that holds the fingers is the p-well's (pw)."""
    from blocks import build_views
    real = SWITCH_CELLS.get("nswitch")
    if real is None:
        return {}
    module, netlist = build_views.VIEWS[type(real)]
    text = with_body_net(netlist(real), real.body_node, real.outer_ring.net, port=False)
    return {"d_body_vss_nswitch": write_case(folder, "d_body_vss_nswitch", module.draw(real), text)}


def write_cases(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Every case, by name: (GDS path, SPICE path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for step in (write_clean, write_variants, write_order, write_row_ends, write_rings, write_ring_kinds,
                 write_errors, write_resistors, write_mim, write_mimpair, write_switch):
        cases.update(step(folder))
    return cases


if __name__ == "__main__":
    written = write_cases(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layoutcheck_cases"))
    print("wrote", len(written), "cases:", " ".join(written))
