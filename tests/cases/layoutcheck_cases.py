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

The changed cells are drawn by tekmatchcell.primitives.mirror.draw from a SimpleNamespace
copy of the real description (the Mirror dataclass refuses an order that isn't
common-centroid). GDS files are never committed: the tests write them into tmp_path.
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
from tekmatchcell.describe import Mirror, Side  # noqa: E402
from tekmatchcell.draw.shapes import Drawing  # noqa: E402
from tekmatchcell.primitives import mirror  # noqa: E402
from tekmatchcell.tech import sky130 as t  # noqa: E402
from tekmatchcell.units import GRID_NM  # noqa: E402
from tekmatchcell.views import gds, spice  # noqa: E402

# the signed-off mirrors (the sizing lists other kinds of cell too)
CELLS = {cell.name: cell for cell in sizing.CELLS if isinstance(cell, Mirror)}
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


def write_cases(folder: Path) -> dict[str, tuple[Path, Path]]:
    """Every case, by name: (GDS path, SPICE path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for step in (write_clean, write_variants, write_order, write_row_ends, write_rings, write_errors):
        cases.update(step(folder))
    return cases


if __name__ == "__main__":
    written = write_cases(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layoutcheck_cases"))
    print("wrote", len(written), "cases:", " ".join(written))
