"""Cases of the layout rule check: a GDS and a SPICE file each, written into a folder.

    python tests/cases/layoutcheck_cases.py FOLDER

    case                  cell      change from the signed-off cell            expected
    clean_nmirror3        nmirror3  none                                        clean
    clean_pmirror1        pmirror1  none                                        clean
    clean_south_CELL      CELL      pin side south (the drawing flipped in y)   clean
    clean_dummies2_CELL   CELL      two dummy fingers at each row end           clean
    a_d_first_nmirror3    nmirror3  order DDOOOOOO (2 D, 6 O pairs)             (a)
    a_d_last_nmirror3     nmirror3  order OOOOOODD                              (a)
    a_d_first_pmirror1    pmirror1  order DDOO                                  (a)
    ab_pmirror1           pmirror1  order DODO (interdigitated pairs)           clean
    b_no_dummy_CELL       CELL      dummies=0, no Xdummy line                   (b) at both ends
    c_gap_SIDE_CELL       CELL      the tap rect of one side split by a 5 nm    (c) at every gate
                                    gap (bottom, top, left, right)
    c_no_tap_CELL         CELL      every tap rect removed                      (c) once
    e_*                   nmirror3  broken inputs (see ERRORS)                  error

    Resistor array (rpair, drawn by tekmatchcell.primitives.resarray):
    clean_rpair           rpair     none (order ABABBABA, one dummy an end)     clean
    clean_south_rpair     rpair     pin side south                              clean
    a_blocks_rpair        rpair     order AAAABBBB                              (a)
    b_no_dummy_rpair      rpair     dummies=0, no Xrdummy line                  (b) at both ends
    c_gap_SIDE_rpair      rpair     the tap rect of one side split by 5 nm      (c) at every body
    c_no_tap_rpair        rpair     every tap rect removed                      (c) once
    e_nokit_head_rpair    rpair     SPICE: XRa1's net na renamed nokit, so the  error
                                    head on na matches no SPICE resistor

    MIM array (mimcase, hand-written here with gdstk: 4 x 4 capm units, 4 um square at a
    6 um pitch, over one met3 sheet; rows north to south):
    clean_mimcase         DDDD/DABD/DBAD/DDDD                                   clean
    a_column_mimcase      DDDD/DABD/DABD/DDDD (A in one column, B in the next)  (a)
    b_corners_mimcase     ADDB/DABD/DBAD/BDDA (common-centroid, corners not D)  (b) at 4 corners
    c_gap_SIDE_mimcase    the tap rect of one side split by 5 nm                (c) at every capm
    c_no_tap_mimcase      no tap                                                (c) once
    e_no_met3_mimcase     no met3 under the capms                               error (GDS)
    e_count_mimcase       SPICE: XCa m=3 for its 2 capms                        error (SPICE)

    MIM array (mimpair, the sizing's cell, drawn and netlisted as blocks/build_views does):
    a_column_mimpair      core DAABBD/DAABBD (A in the west half)               (a)
    c_gap_SIDE_mimpair    the tap rect of one side split by 5 nm                (c) at every capm

The changed cells are drawn by tekmatchcell.primitives.mirror.draw (or resarray.draw) from
a SimpleNamespace copy of the real description (the Mirror and ResArray dataclasses refuse
an order that isn't common-centroid). GDS files are never committed: the tests write them
into tmp_path.
"""
from __future__ import annotations

import random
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
from tekmatchcell.draw.shapes import Drawing  # noqa: E402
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
        "ab_pmirror1": ("pmirror1", ("D", "O", "D", "O")),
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
    return cases


# --- the hand-written MIM array -----------------------------------------------------------------
# Layers (layer, datatype) and sizes of the hand-written 4 x 4 array, in nm.
CAPM, VIA3, MET3, MET4, TAP = (89, 44), (70, 44), (70, 20), (71, 20), (65, 44)
MET3_LABEL, MET4_LABEL = (70, 5), (71, 5)
MIM_CELL = "mimcase"
MIM_UNIT_NM = 4000          # capm square
MIM_PITCH_NM = 6000         # unit to unit, so 2 um between capms
VIA3_NM = 200               # via3 square
PLATE_INSET_NM = 500        # met4 plate inside the capm edge
SHEET_MARGIN_NM = 2000      # met3 sheet past the outer capms
TAP_CLEARANCE_NM = 1000     # met3 sheet to the tap's inner edge
TAP_WIDTH_NM = 500
MIM_NETS = {"A": "ca", "B": "cb", "D": "bot"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_ORDERS = {
    "clean_mimcase": ("DDDD", "DABD", "DBAD", "DDDD"),
    "a_column_mimcase": ("DDDD", "DABD", "DABD", "DDDD"),
    "b_corners_mimcase": ("ADDB", "DABD", "DBAD", "BDDA"),
}


def _rect(cell: gdstk.Cell, layer, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def _label(cell: gdstk.Cell, layer, text: str, x: int, y: int) -> None:
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def mim_capm(i: int, j: int, rows: int) -> tuple[int, int, int, int]:
    """The capm box of unit (i, j): row i from the north, column j from the west."""
    x0, y0 = j * MIM_PITCH_NM, (rows - 1 - i) * MIM_PITCH_NM
    return x0, y0, x0 + MIM_UNIT_NM, y0 + MIM_UNIT_NM


def mim_sheet(order) -> tuple[int, int, int, int]:
    _, _, x1, _ = mim_capm(0, len(order[0]) - 1, len(order))
    _, _, _, y1 = mim_capm(0, 0, len(order))
    return -SHEET_MARGIN_NM, -SHEET_MARGIN_NM, x1 + SHEET_MARGIN_NM, y1 + SHEET_MARGIN_NM


def mim_units(cell: gdstk.Cell, order) -> None:
    """Each unit: a capm, a via3 at its centre, and a met4 plate over it. An A or B plate
    carries its net's label; pads of one name are one net by name, as a flow that joins
    nets by label sees them."""
    for i, row in enumerate(order):
        for j, key in enumerate(row):
            x0, y0, x1, y1 = mim_capm(i, j, len(order))
            cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
            _rect(cell, CAPM, x0, y0, x1, y1)
            _rect(cell, VIA3, cx - VIA3_NM // 2, cy - VIA3_NM // 2, cx + VIA3_NM // 2, cy + VIA3_NM // 2)
            _rect(cell, MET4, x0 + PLATE_INSET_NM, y0 + PLATE_INSET_NM, x1 - PLATE_INSET_NM, y1 - PLATE_INSET_NM)
            if key != "D":
                _label(cell, MET4_LABEL, MIM_NETS[key], cx, cy)


def mim_dummy_ties(cell: gdstk.Cell, order) -> None:
    """A dummy's plate reaches east by a met4 strap to a via3 on the met3 sheet, off every capm."""
    for i, row in enumerate(order):
        for j, key in enumerate(row):
            if key == "D":
                _, y0, x1, _ = mim_capm(i, j, len(order))
                cy = y0 + MIM_UNIT_NM // 2
                _rect(cell, MET4, x1 - PLATE_INSET_NM, cy - 300, x1 + 1100, cy + 300)
                _rect(cell, VIA3, x1 + 800, cy - VIA3_NM // 2, x1 + 800 + VIA3_NM, cy + VIA3_NM // 2)


def mim_bottom_plate(cell: gdstk.Cell, order) -> None:
    """One met3 sheet under every unit, labelled bot at its lower left corner."""
    x0, y0, x1, y1 = mim_sheet(order)
    _rect(cell, MET3, x0, y0, x1, y1)
    _label(cell, MET3_LABEL, MIM_NETS["D"], x0 + SHEET_MARGIN_NM // 2, y0 + SHEET_MARGIN_NM // 2)


def mim_tap_ring(cell: gdstk.Cell, order, gap_side: str | None) -> None:
    """Four tap rects round the sheet; on `gap_side` the rect is split by a 5 nm gap."""
    sx0, sy0, sx1, sy1 = mim_sheet(order)
    x0, y0 = sx0 - TAP_CLEARANCE_NM - TAP_WIDTH_NM, sy0 - TAP_CLEARANCE_NM - TAP_WIDTH_NM
    x1, y1 = sx1 + TAP_CLEARANCE_NM + TAP_WIDTH_NM, sy1 + TAP_CLEARANCE_NM + TAP_WIDTH_NM
    sides = {"bottom": (x0, y0, x1, y0 + TAP_WIDTH_NM), "top": (x0, y1 - TAP_WIDTH_NM, x1, y1),
             "left": (x0, y0, x0 + TAP_WIDTH_NM, y1), "right": (x1 - TAP_WIDTH_NM, y0, x1, y1)}
    for side, (a, b, c, d) in sides.items():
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


def mim_gds(path: Path, order, gap_side: str | None = None, tap: bool = True, met3: bool = True) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(MIM_CELL)
    mim_units(cell, order)
    mim_dummy_ties(cell, order)
    if met3:
        mim_bottom_plate(cell, order)
    if tap:
        mim_tap_ring(cell, order, gap_side)
    lib.write_gds(str(path), timestamp=gds.FIXED_TIME)
    return path


def mim_spice(order) -> str:
    """The subckt of the hand-written array: Ca and Cb, top plate first, then the dummies."""
    text = "".join(order)
    size = f"w={MIM_UNIT_NM // 1000} l={MIM_UNIT_NM // 1000}"
    lines = [f"* {MIM_CELL}: hand-written 4 x 4 array of {MIM_MODEL} units, rows {'/'.join(order)};",
             "* written by tests/cases/layoutcheck_cases.py",
             f".subckt {MIM_CELL} ca cb bot",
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
    return cases


# --- the sizing's MIM array ----------------------------------------------------------------------
MIM_CELLS = {cell.name: cell for cell in sizing.CELLS if type(cell).__name__ == "CapArray"}


def write_mimpair(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Broken copies of mimpair: the core's A units moved west, and a gap in the ring."""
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
    return cases


def write_cases(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Every case, by name: (GDS path, SPICE path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for step in (write_clean, write_variants, write_order, write_row_ends, write_rings, write_errors,
                 write_resistors, write_mim, write_mimpair):
        cases.update(step(folder))
    return cases


if __name__ == "__main__":
    written = write_cases(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layoutcheck_cases"))
    print("wrote", len(written), "cases:", " ".join(written))
