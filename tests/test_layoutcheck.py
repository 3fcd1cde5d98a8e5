"""The layout rule check finds each broken rule, passes the signed-off cells, refuses bad input.

    case (tests/cases/layoutcheck_cases.py)    expected
    both signed-off mirrors                     clean, exit status 0
    each flipped south, or with two dummies     clean
    order DDOOOOOO, OOOOOODD (nmirror3), DDOO   one (a) finding each, exit status 1
    order DODO (pmirror1, interdigitated)       clean
    dummies=0                                   (b) at both row ends
    a 5 nm gap in the tap ring, each side       (c) at every gate
    no tap at all                               one (c) finding
    missing, empty, garbled or random-byte      LayoutCheckError naming the file, exit 2
    GDS; two top cells; no gate; SPICE
    missing, empty, without `* match:`, of
    another subckt, or with a net (nokit)
    that no finger carries
    every cell that the sizing lists            clean (drawn and netlisted as the build does)

    rpair (resistor array)                      expected
    as built; flipped south                     clean
    order AAAABBBB                              one (a) finding
    dummies=0, no Xrdummy line                  (b) at the first and the last body
    a 5 nm gap in the tap ring, each side       (c) at every body
    no tap at all                               one (c) finding
    XRa1's net na renamed nokit in the SPICE    LayoutCheckError naming the SPICE, exit 2
    every matched body                          its two heads on two nets (the body does
                                                not conduct)

    mimcase (hand-written 4 x 4 MIM array)      expected
    DDDD/DABD/DBAD/DDDD                         clean; every matched capm's top and
                                                bottom on two nets, 12 dummies
    DDDD/DABD/DABD/DDDD                         one (a) finding
    ADDB/DABD/DBAD/BDDA                         (b) at the four corners
    a 5 nm gap in the tap ring, each side       (c) at every capm
    no tap at all                               one (c) finding
    no met3; XCa m=3 for two capms              LayoutCheckError naming the GDS; the SPICE
    one row of capms, ABBAD                     (b) at the A end only

    mimpair (the sizing's MIM array)            expected
    as built                                    clean (with every listed cell)
    core DAABBD/DAABBD                          one (a) finding
    a 5 nm gap in the tap ring, each side       (c) at every capm

How each figure is measured: check_cell() on the case files, written by the generator
into pytest's tmp_path; the CLI through a subprocess for its exit status and its lines;
placement() on small hand-written rows (x in nm at a 1000 nm pitch, y the row's index
times 1000 nm) for the decision of rule (a).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layoutcheck_cases as cases  # noqa: E402

from blocks import build_views  # noqa: E402
from blocks.primitives import sizing  # noqa: E402
from tekmatchcell.layoutcheck import (COMMON_CENTROID, INTERDIGITATED,  # noqa: E402
                                      LayoutCheckError, check_cell, is_interdigitated,
                                      placement)
from tekmatchcell.layoutcheck import check  # noqa: E402
from tekmatchcell.tech import sky130 as t  # noqa: E402

PITCH_NM = 1000


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> dict[str, tuple[Path, Path]]:
    return cases.write_cases(tmp_path_factory.mktemp("layoutcheck"))


def rules(written, case: str) -> list[str]:
    _, findings = check_cell(*written[case])
    return [f.rule for f in findings]


def run_cli(*paths: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tekmatchcell.layoutcheck", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def gate_centres_nm(drawing) -> list[tuple[float, float]]:
    """Centres of poly over diffusion, from the drawing's own rects, left to right."""
    centres = []
    for p in drawing.on(t.POLY):
        for d in drawing.on(t.DIFF):
            x0, y0, x1, y1 = max(p.x0, d.x0), max(p.y0, d.y0), min(p.x1, d.x1), min(p.y1, d.y1)
            if x0 < x1 and y0 < y1:
                centres.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return sorted(centres)


# --- the signed-off cells ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_signed_off_cell_is_clean(written, name):
    cell, findings = check_cell(*written[f"clean_{name}"])
    assert cell == name
    assert findings == []


@pytest.mark.parametrize("variant", ["south", "dummies2"])
@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_legal_variant_is_clean(written, name, variant):
    assert rules(written, f"clean_{variant}_{name}") == []


def test_unequal_group_in_symmetric_order_passes(written):
    """nmirror3 is 1:3 with the order ODOOOODO: the groups differ in size, the centroids agree."""
    assert "".join(cases.CELLS["nmirror3"].order) == "ODOOOODO"
    assert rules(written, "clean_nmirror3") == []


# --- (a) order ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["a_d_first_nmirror3", "a_d_last_nmirror3", "a_d_first_pmirror1"])
def test_order_neither_centroid_nor_interdigitated_is_found(written, case):
    _, findings = check_cell(*written[case])
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "diode,out"


def test_interdigitated_order_passes(written):
    assert rules(written, "ab_pmirror1") == []


# --- (b) row ends -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_row_without_dummies_is_found_at_both_ends(written, name):
    _, findings = check_cell(*written[f"b_no_dummy_{name}"])
    assert [f.rule for f in findings] == ["b", "b"]
    drawing = cases.mirror.draw(cases.copy_of(cases.CELLS[name], dummies=0))
    gates = gate_centres_nm(drawing)
    assert [(f.x_nm, f.y_nm) for f in findings] == [gates[0], gates[-1]]


# --- (c) tap ring -------------------------------------------------------------------------------

@pytest.mark.parametrize("side", cases.SIDES)
@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_ring_with_5nm_gap_is_found_at_every_gate(written, name, side):
    _, findings = check_cell(*written[f"c_gap_{side}_{name}"])
    gates = gate_centres_nm(cases.mirror.draw(cases.CELLS[name]))
    assert [f.rule for f in findings] == ["c"] * len(gates)
    assert sorted((f.x_nm, f.y_nm) for f in findings) == gates


@pytest.mark.parametrize("name", sorted(cases.CELLS))
def test_cell_without_tap_is_found_once(written, name):
    assert rules(written, f"c_no_tap_{name}") == ["c"]


# --- errors ----------------------------------------------------------------------------------------

# the file that each error names: 0 the GDS, 1 the SPICE
ERROR_FILE = {"e_missing_gds": 0, "e_empty_gds": 0, "e_garbled_gds": 0, "e_random_gds": 0,
              "e_two_top_cells": 0, "e_no_gate": 0, "e_missing_spice": 1, "e_empty_spice": 1,
              "e_no_match_line": 1, "e_other_subckt": 1, "e_nokit_net": 1}


@pytest.mark.parametrize("case", cases.ERRORS)
def test_bad_input_is_an_error_naming_the_file(written, case):
    with pytest.raises(LayoutCheckError) as err:
        check_cell(*written[case])
    assert written[case][ERROR_FILE[case]].name in str(err.value)


@pytest.mark.parametrize("case", cases.ERRORS)
def test_bad_input_exits_2(written, case):
    result = run_cli(*written[case])
    assert result.returncode == 2
    assert written[case][ERROR_FILE[case]].name in result.stderr


# --- the command line ----------------------------------------------------------------------------------

def test_cli_clean_cells_exit_0(written):
    result = run_cli(*written["clean_nmirror3"], *written["clean_pmirror1"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["nmirror3: layout rule check clean",
                                          "pmirror1: layout rule check clean"]


def test_cli_finding_exits_1_with_its_place(written):
    result = run_cli(*written["a_d_first_nmirror3"])
    assert result.returncode == 1
    (line,) = result.stdout.splitlines()
    assert line.startswith("nmirror3: (a) group diode,out: ")
    assert line.endswith(" um") and " at (" in line


def test_cli_error_beats_finding(written):
    result = run_cli(*written["a_d_first_nmirror3"], *written["e_empty_gds"])
    assert result.returncode == 2
    assert "(a)" in result.stdout


@pytest.mark.parametrize("argv", [[], ["only.gds"]])
def test_cli_without_pairs_exits_2(argv):
    assert run_cli(*argv).returncode == 2


# --- every cell that the sizing lists ------------------------------------------------------------

@pytest.mark.parametrize("name", [cell.name for cell in sizing.CELLS])
def test_listed_cell_is_clean(name, tmp_path):
    cell = {c.name: c for c in sizing.CELLS}[name]
    gds_path, spice_path = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    cases.gds.write(build_views.draw(cell), gds_path)
    cases.spice.write(build_views.netlist(cell), spice_path)
    assert check_cell(gds_path, spice_path) == (name, [])


# --- the resistor array ----------------------------------------------------------------------------

def units_of(written, case: str) -> list:
    """The case's resistor bodies and MIM units, joined to its SPICE."""
    gds_path, spice_path = written[case]
    layout, top = check.read_layout(gds_path)
    found = check.extract(layout, top, gds_path)
    subckt = check.read_subckt(spice_path, top.name)
    return check.join(found.fingers, found.units, subckt, found.labels, spice_path)[1]


def body_centres_nm(drawing) -> list[tuple[float, float]]:
    """Centres of the resistor marker's rects, from the drawing, left to right."""
    return sorted(((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2) for r in drawing.on(t.POLY_RES))


def test_rpair_is_listed():
    assert "rpair" in cases.RES_CELLS


@pytest.mark.parametrize("case", ["clean_rpair", "clean_south_rpair"])
def test_rpair_is_clean(written, case):
    assert check_cell(*written[case]) == ("rpair", [])


def test_resistor_body_does_not_join_its_heads(written):
    units = units_of(written, "clean_rpair")
    matched = [u for u in units if u.group]
    assert len(matched) == 8 and len(units) == 10
    assert all(u.a != u.b for u in matched)
    assert {u.member for u in matched} == {"Ra1+Ra2+Ra3+Ra4", "Rb1+Rb2+Rb3+Rb4"}
    assert sum(u.is_dummy for u in units) == 2


def test_rpair_in_blocks_is_found(written):
    _, findings = check_cell(*written["a_blocks_rpair"])
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "Ra1,Ra2,Ra3,Ra4,Rb1,Rb2,Rb3,Rb4"


def test_rpair_without_dummies_is_found_at_both_ends(written):
    _, findings = check_cell(*written["b_no_dummy_rpair"])
    assert [f.rule for f in findings] == ["b", "b"]
    bodies = body_centres_nm(cases.resarray.draw(cases.copy_of_res(cases.RES_CELLS["rpair"], dummies=0)))
    assert [(f.x_nm, f.y_nm) for f in findings] == [bodies[0], bodies[-1]]


@pytest.mark.parametrize("side", cases.SIDES)
def test_rpair_ring_with_5nm_gap_is_found_at_every_body(written, side):
    _, findings = check_cell(*written[f"c_gap_{side}_rpair"])
    bodies = body_centres_nm(cases.resarray.draw(cases.RES_CELLS["rpair"]))
    assert [f.rule for f in findings] == ["c"] * len(bodies) == ["c"] * 10
    assert sorted((f.x_nm, f.y_nm) for f in findings) == bodies


def test_rpair_without_tap_is_found_once(written):
    assert rules(written, "c_no_tap_rpair") == ["c"]


def test_resistor_head_on_no_spice_net_is_an_error(written):
    with pytest.raises(LayoutCheckError) as err:
        check_cell(*written["e_nokit_head_rpair"])
    assert written["e_nokit_head_rpair"][1].name in str(err.value)
    assert "resistor body" in str(err.value) and "na" in str(err.value)
    assert run_cli(*written["e_nokit_head_rpair"]).returncode == 2


# --- the hand-written MIM array --------------------------------------------------------------------

def capm_centres_nm(order) -> list[tuple[float, float]]:
    boxes = [cases.mim_capm(i, j, len(order)) for i in range(len(order)) for j in range(len(order[0]))]
    return sorted(((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in boxes)


def test_mim_array_is_clean(written):
    assert check_cell(*written["clean_mimcase"]) == ("mimcase", [])


def test_mim_plates_do_not_join(written):
    """A via3 on a capm joins it to met4 only; a via3 off the capms joins met3 to met4."""
    units = units_of(written, "clean_mimcase")
    matched = [u for u in units if u.group]
    assert sorted((u.device, u.a, u.b) for u in matched) == [("Ca", "ca", "bot")] * 2 + [("Cb", "cb", "bot")] * 2
    assert sum(u.is_dummy for u in units) == 12


def test_mim_array_out_of_centroid_is_found(written):
    _, findings = check_cell(*written["a_column_mimcase"])
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "Ca,Cb"


def test_mim_array_edge_without_dummies_is_found_at_each_unit(written):
    _, findings = check_cell(*written["b_corners_mimcase"])
    assert [f.rule for f in findings] == ["b"] * 4
    corners = capm_centres_nm(cases.MIM_ORDERS["b_corners_mimcase"])
    xs, ys = {x for x, _ in corners}, {y for _, y in corners}
    assert sorted((f.x_nm, f.y_nm) for f in findings) == sorted(
        (x, y) for x in (min(xs), max(xs)) for y in (min(ys), max(ys)))


@pytest.mark.parametrize("side", cases.SIDES)
def test_mim_ring_with_5nm_gap_is_found_at_every_capm(written, side):
    _, findings = check_cell(*written[f"c_gap_{side}_mimcase"])
    centres = capm_centres_nm(cases.MIM_ORDERS["clean_mimcase"])
    assert [f.rule for f in findings] == ["c"] * 16
    assert sorted((f.x_nm, f.y_nm) for f in findings) == centres


def test_mim_array_without_tap_is_found_once(written):
    assert rules(written, "c_no_tap_mimcase") == ["c"]


def test_mim_array_of_one_row_is_judged_as_a_row():
    """One row of capms has no inside; its two ends must be dummies, as in any row."""
    group = ("Ca", "Cb")
    def unit(key, k):
        net, name = {"A": ("ca", "Ca"), "B": ("cb", "Cb"), "D": ("bot", "Cdummy")}[key]
        return check.Unit(check.MIM, net, "bot", k * PITCH_NM, 0, k * PITCH_NM + 500, 500,
                          device=name, group=group if key != "D" else (), member=name)
    row = [unit(key, k) for k, key in enumerate("ABBAD")]
    findings = check.check_array_edge("row", row)
    assert [(f.rule, f.x_nm) for f in findings] == [("b", 250)]
    assert check.check_array_edge("row", [unit(key, k) for k, key in enumerate("DABBAD")]) == []


@pytest.mark.parametrize("case, file", [("e_no_met3_mimcase", 0), ("e_count_mimcase", 1)])
def test_mim_bad_input_is_an_error_naming_the_file(written, case, file):
    with pytest.raises(LayoutCheckError) as err:
        check_cell(*written[case])
    assert written[case][file].name in str(err.value)
    assert run_cli(*written[case]).returncode == 2


# --- the sizing's MIM array -------------------------------------------------------------------------

def test_mimpair_is_listed():
    assert "mimpair" in cases.MIM_CELLS


def test_mimpair_out_of_centroid_is_found(written):
    _, findings = check_cell(*written["a_column_mimpair"])
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "Ca,Cb"


@pytest.mark.parametrize("side", cases.SIDES)
def test_mimpair_ring_with_5nm_gap_is_found_at_every_capm(written, side):
    _, findings = check_cell(*written[f"c_gap_{side}_mimpair"])
    units = sum(len(row) for row in cases.MIM_CELLS["mimpair"].order)
    assert [f.rule for f in findings] == ["c"] * units
    assert len({(f.x_nm, f.y_nm) for f in findings}) == units


# --- (a)'s decision on small rows ------------------------------------------------------------------------

def rows_of(*texts: str):
    """Each text one row, one letter per finger, at PITCH_NM; row k at y = k * PITCH_NM."""
    return [[(name, i * PITCH_NM, k * PITCH_NM) for i, name in enumerate(text)]
            for k, text in enumerate(texts)]


@pytest.mark.parametrize("text", ["ABBA", "BAAB", "ODOOOODO", "ABBAABBA", "AABBBBAA"])
def test_common_centroid(text):
    assert placement(rows_of(text)) == COMMON_CENTROID


@pytest.mark.parametrize("text", ["ABAB", "BABA", "AABBAABB", "ABCABC", "ABCAB"])
def test_interdigitated(text):
    assert placement(rows_of(text)) == INTERDIGITATED


@pytest.mark.parametrize("text", ["AABB", "BBAA", "DOOO", "OOOD", "AABBBAAB", "ABBB", "ABCAC"])
def test_neither(text):
    assert placement(rows_of(text)) is None


@pytest.mark.parametrize("text", ["ABA", "AABBAA"])
def test_symmetric_runs_are_interdigitated_too(text):
    """placement() names these common-centroid first; they read as interdigitated as well."""
    assert placement(rows_of(text)) == COMMON_CENTROID
    assert is_interdigitated(rows_of(text))


def test_two_rows_cross_coupled_is_common_centroid():
    assert placement(rows_of("AB", "BA")) == COMMON_CENTROID


def test_two_rows_alike_are_interdigitated_not_centroid():
    assert placement(rows_of("ABAB", "ABAB")) == INTERDIGITATED


def test_centroid_tolerance_is_5_nm():
    """ABBA with the last A moved right by s: A's centroid lies s/4 off the group's."""
    def abba(s_nm):
        return [[("A", 0, 0), ("B", 1000, 0), ("B", 2000, 0), ("A", 3000 + s_nm, 0)]]
    assert placement(abba(20)) == COMMON_CENTROID   # 5 nm off
    assert placement(abba(25)) is None              # 6.25 nm off
