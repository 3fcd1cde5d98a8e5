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

from tekmatchcell.layoutcheck import (COMMON_CENTROID, INTERDIGITATED,  # noqa: E402
                                      LayoutCheckError, check_cell, is_interdigitated,
                                      placement)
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
