"""Tests of the layout rule check."""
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
                                      LayoutCheckError, check_cell, placement)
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


def ring_centre_nm(drawing) -> tuple[float, float]:
    """Centre of the box inside the ring's four tap rects, from the drawing."""
    across = [r for r in drawing.on(t.TAP) if r.width > r.height]
    along = [r for r in drawing.on(t.TAP) if r.height > r.width]
    x0, x1 = min(r.x1 for r in along), max(r.x0 for r in along)
    y0, y1 = min(r.y1 for r in across), max(r.y0 for r in across)
    return (x0 + x1) / 2, (y0 + y1) / 2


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


def test_interdigitated_order_with_centroids_apart_is_found(written):
    """pmirror1 as DODO: the runs cycle, but the diode's centroid lies a pair (two fingers)
    from the output's, so the group is not matched."""
    _, findings = check_cell(*written["a_dodo_pmirror1"])
    assert [f.rule for f in findings] == ["a"]
    gates = [x for x, _ in gate_centres_nm(cases.mirror.draw(cases.copy_of(
        cases.CELLS["pmirror1"], order=("D", "O", "D", "O"))))][1:-1]
    pitch = gates[1] - gates[0]
    assert f"the centroid of diode lies {-pitch:+.1f} nm in x" in findings[0].what
    assert findings[0].x_nm == sum(gates) / len(gates)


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


# --- the directly drawn MIM array --------------------------------------------------------------------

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


@pytest.mark.parametrize("texts", [("ABA",), ("ABABA",), ("BABAB",), ("AABBAA",), ("ABAB", "BABA")])
def test_interdigitated(texts):
    """Runs that cycle and centroids that coincide; ABABA is ABAB with one A more."""
    assert placement(rows_of(*texts)) == INTERDIGITATED


@pytest.mark.parametrize("text", ["ABAB", "BABA", "AABBAABB", "ABCABC", "ABCAB"])
def test_runs_that_cycle_with_centroids_apart_are_neither(text):
    """ABAB reads as interdigitated, but A's centroid lies one run west of B's."""
    assert check.runs_cycle(rows_of(text))
    assert placement(rows_of(text)) is None


@pytest.mark.parametrize("text", ["AABB", "BBAA", "DOOO", "OOOD", "AABBBAAB", "ABBB", "ABCAC"])
def test_neither(text):
    assert placement(rows_of(text)) is None


def test_two_rows_cross_coupled_is_common_centroid():
    assert placement(rows_of("AB", "BA")) == COMMON_CENTROID


@pytest.mark.parametrize("texts", [("ABAB", "ABAB"), ("ABAB", "ABABA"), ("ABABA", "ABABA", "BAB", "BAB")])
def test_rows_that_each_cycle_with_centroids_apart_are_neither(texts):
    """Two alike rows (A west in both); one A more in the second row; A's mostly in the
    first rows."""
    assert check.runs_cycle(rows_of(*texts))
    assert placement(rows_of(*texts)) is None


def test_centroid_tolerance_is_5_nm():
    """ABBA with the last A moved right by s: A's centroid lies s/4 off the group's."""
    def abba(s_nm):
        return [[("A", 0, 0), ("B", 1000, 0), ("B", 2000, 0), ("A", 3000 + s_nm, 0)]]
    assert placement(abba(20)) == COMMON_CENTROID   # 5 nm off
    assert placement(abba(25)) is None              # 6.25 nm off


@pytest.mark.parametrize("moved", ["last A east", "first A west"])
def test_interdigitated_centroid_tolerance_along_the_row_is_5_nm(moved):
    """ABABA with its last A moved east (or its first A west) by s: B's centroid lies s/5
    off the group's, A's 2s/15."""
    def ababa(s_nm):
        row = rows_of("ABABA")[0]
        if moved == "last A east":
            row[-1] = ("A", row[-1][1] + s_nm, 0)
        else:
            row[0] = ("A", row[0][1] - s_nm, 0)
        return [row]
    assert placement(ababa(25)) == INTERDIGITATED     # 5 nm off
    assert placement(ababa(30)) is None               # 6 nm off


@pytest.mark.parametrize("name, sign", [("A", 1), ("A", -1), ("B", 1), ("B", -1)])
def test_interdigitated_centroid_tolerance_across_the_rows_is_5_nm(name, sign):
    """ABAB over BABA with one unit of `name` moved north or south by s: its device's
    centroid lies s/8 off the group's."""
    def checker(s_nm):
        rows = rows_of("ABAB", "BABA")
        k = next(i for i, unit in enumerate(rows[0]) if unit[0] == name)
        rows[0][k] = (name, rows[0][k][1], rows[0][k][2] + sign * s_nm)
        return rows
    assert placement(checker(40)) == INTERDIGITATED   # 5 nm off
    assert placement(checker(48)) is None             # 6 nm off


def test_worst_offset_names_the_device_furthest_off():
    assert check.worst_offset(rows_of("ABAB")) == ("A", -500.0, 0.0)
    assert check.worst_offset(rows_of("BABA")) == ("A", 500.0, 0.0)   # a tie: the first name
    # ABAB over ABABA: B's centroid (2000, 500) against the group's (16000/9, 5000/9) nm
    name, dx, dy = check.worst_offset(rows_of("ABAB", "ABABA"))
    assert (name, dx, dy) == ("B", pytest.approx(2000 - 16000 / 9), pytest.approx(500 - 5000 / 9))


# --- (a) on interdigitated MIM arrays (directly drawn) -------------------------------------------------

def test_interdigitated_mim_array_is_clean(written):
    """ABAB over BABA: the runs cycle in each row and the centroids coincide."""
    assert check_cell(*written["clean_checker_mimcase"]) == ("mimcase", [])


@pytest.mark.parametrize("case, offset", [
    ("a_rows_mimcase", "the centroid of Ca lies -3000.0 nm in x and +0.0 nm in y"),
    ("a_upper_mimcase", "the centroid of Ca lies +0.0 nm in x and +750.0 nm in y"),
    ("a_extra_mimcase", "the centroid of Cb lies +1333.3 nm in x and +333.3 nm in y"),
])
def test_mim_rows_that_cycle_with_centroids_apart_are_found(written, case, offset):
    """Each core row reads ABAB (or BAB, ABABA), but: A west of B in both rows (half a
    6 um pitch); three A of four in the north row; ABAB over ABABA."""
    _, findings = check_cell(*written[case])
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "Ca,Cb"
    assert offset in findings[0].what


# --- (d) the ring's tap type and net ------------------------------------------------------------------

def mim_ring_centre_nm() -> tuple[float, float]:
    x0, y0, x1, y1 = cases.mim_ring_inner([cases.mim_sheet(cases.MIM_ORDERS["clean_mimcase"])])
    return (x0 + x1) / 2, (y0 + y1) / 2


def ring_centre_of(case: str) -> tuple[float, float]:
    """The ring's centre in the case's cell, from its drawing."""
    if case.endswith("_mimcase"):
        return mim_ring_centre_nm()
    if case.endswith("_rpair"):
        return ring_centre_nm(cases.resarray.draw(cases.RES_CELLS["rpair"]))
    return ring_centre_nm(cases.mirror.draw(cases.CELLS[case.rsplit("_", 1)[1]]))


# case: (the ring's tap, the tap that its devices need)
WRONG_TAP = {"d_ntap_nmirror3": ("n+", "p+"), "d_ptap_pmirror1": ("p+", "n+"),
             "d_ntap_rpair": ("n+", "p+"), "d_ntap_mimcase": ("n+", "p+"),
             "d_ptap_nwell_mimcase": ("p+", "n+"), "d_implant_short_nmirror3": ("mixed", "p+")}


@pytest.mark.parametrize("case", sorted(WRONG_TAP))
def test_ring_of_the_wrong_tap_type_is_found_once(written, case):
    """n+ round nfets, resistors or capms off n-well; p+ round pfets or capms on n-well;
    a ring whose psdm starts 5 nm above the tap's lower edge."""
    _, findings = check_cell(*written[case])
    assert [f.rule for f in findings] == ["d"]
    have, want = WRONG_TAP[case]
    assert findings[0].what.startswith(f"ring tap is {check.TAP_TEXT[have]}; ")
    assert findings[0].what.endswith(f" need {check.TAP_TEXT[want]}")
    assert (findings[0].x_nm, findings[0].y_nm) == ring_centre_of(case)


@pytest.mark.parametrize("case", ["clean_implant_flush_nmirror3", "clean_nwell_mimcase"])
def test_ring_of_the_right_tap_type_is_clean(written, case):
    """psdm flush with the tap's lower edge; n+ round capms on n-well."""
    assert check_cell(*written[case])[1] == []


# case: (the ring's net as the finding gives it, the body net of its devices)
WRONG_NET = {"d_body_nmirror3": ("vss", "vsub"), "d_body_pmirror1": ("vdd", "vbody"),
             "d_substrate_rpair": ("vss", "vsub"), "d_ring_port_mimpair": ("vss", "vsub"),
             "d_ring_bot_mimcase": ("bot", "vss"),
             "d_ring_unlabelled_mimcase": ("(no label, and no device terminal on it)", "vss"),
             "d_body_vss_nswitch": ("(the SPICE net pw)", "vss")}


@pytest.mark.parametrize("case", sorted(WRONG_NET))
def test_ring_off_the_body_net_is_found_once(written, case):
    """The SPICE's bodies (bulk, resistor substrate, free ring port) moved to another net;
    the ring labelled bot or not labelled; the switch's fingers put on vss, which is the
    net of the outer ring but not of the p-well ring that holds them."""
    _, findings = check_cell(*written[case])
    assert [f.rule for f in findings] == ["d"]
    have, want = WRONG_NET[case]
    assert findings[0].what.startswith("ring tap is on net ")
    assert f"{have}, not on {want}, the body net of " in findings[0].what


def test_switch_is_listed():
    assert "nswitch" in cases.SWITCH_CELLS


def test_switch_fingers_are_judged_by_their_innermost_ring(written):
    """nswitch has three rings: the p-well's p+ (pw), the deep n-well's n+ (vdnw), the
    substrate's p+ (vss). The finding of d_body_vss_nswitch is at the p-well ring."""
    gds_path, spice_path = written["d_body_vss_nswitch"]
    layout, top = check.read_layout(gds_path)
    found = check.extract(layout, top, gds_path)
    subckt = check.read_subckt(spice_path, top.name)
    _, _, nets = check.join(found.fingers, found.units, subckt, found.labels, spice_path)
    rings = sorted(found.rings, key=lambda r: r.hole.area())
    assert [(r.kind, nets.get(r.net, r.net)) for r in rings] == [("p+", "pw"), ("n+", "vdnw"), ("p+", "vss")]
    (finding,) = check_cell(gds_path, spice_path)[1]
    assert (finding.x_nm, finding.y_nm) == (rings[0].x_nm, rings[0].y_nm)


def test_mim_ring_net_needs_one_port_that_no_device_names(written):
    gds_path, spice_path = written["e_no_ring_net_mimcase"]
    with pytest.raises(LayoutCheckError) as err:
        check_cell(gds_path, spice_path)
    assert spice_path.name in str(err.value) and "ring net" in str(err.value)
    assert run_cli(gds_path, spice_path).returncode == 2


def test_cli_prints_rule_d(written):
    result = run_cli(*written["d_ntap_nmirror3"])
    assert result.returncode == 1
    (line,) = result.stdout.splitlines()
    assert line.startswith("nmirror3: (d) group diode,out: ring tap is n+ ")


# --- listed misses (tests/cases/MISSES.md) ----------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="MOS nf is not compared with the SPICE: Xout nf=10 for its 12 "
                   "fingers passes clean")
def test_mos_finger_count_is_compared_with_nf(written):
    with pytest.raises(LayoutCheckError):
        check_cell(*written["e_nf_nmirror3"])


def test_notched_capm_lies_inside_the_ring_hole(written):
    """The case of the next test: the L-shaped capm is inside the hole, its box is not."""
    layout, top = check.read_layout(written["clean_notch_mimcase"][0])
    capms = check.db.Region(top.begin_shapes_rec(layout.layer(*check.DRAWN["capm"]))).merged()
    holes = check.db.Region(top.begin_shapes_rec(layout.layer(*check.DRAWN["tap"]))).merged().holes()
    (notched,) = [p for p in capms.each() if p.num_points_hull() == 6]
    assert (check.db.Region(notched) - holes).is_empty()
    assert not (check.db.Region(notched.bbox()) - holes).is_empty()


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="ring enclosure is judged on each device's bounding box: the "
                   "notched capm gets a (c) finding")
def test_ring_enclosure_is_judged_on_the_shape(written):
    assert check_cell(*written["clean_notch_mimcase"]) == ("mimcase", [])


@pytest.mark.xfail(strict=True, raises=LayoutCheckError,
                   reason="unlabelled internal nets are joined by inference: a_1 and b_1 of "
                   "two parallel resistors can't be told apart, an error")
def test_symmetric_internal_nets_are_joined(written):
    assert check_cell(*written["clean_parallel_rpair"]) == ("rparallel", [])


def test_two_arrays_case_has_two_met3_sheets(written):
    """The case of the next test: two arrays, each on its own bottom plate."""
    layout, top = check.read_layout(written["b_two_arrays_mimcase"][0])
    sheets = check.db.Region(top.begin_shapes_rec(layout.layer(*check.DRAWN["met3"]))).merged()
    assert sheets.count() == 2


def test_each_mim_array_has_its_own_edge(written):
    assert rules(written, "b_two_arrays_mimcase") == ["b", "b"]
