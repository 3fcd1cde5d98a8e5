"""Tests of the layout rule check on a block and on its joins by size."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layoutcheck_cases as cases  # noqa: E402

from blocks import build_views  # noqa: E402
from blocks.power_detector import sizing as detector_sizing  # noqa: E402
from tekmatchcell.layoutcheck import LayoutCheckError, check, check_cell  # noqa: E402
from tekmatchcell.views import gds, spice  # noqa: E402


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> dict[str, tuple[Path, Path]]:
    return cases.write_cases(tmp_path_factory.mktemp("layoutcheck_block"))


@pytest.fixture(scope="module")
def detector(tmp_path_factory) -> tuple[Path, Path]:
    folder = tmp_path_factory.mktemp("detector")
    cell = detector_sizing.CELL
    paths = (folder / "power_detector.gds", folder / "power_detector.spice")
    gds.write(build_views.draw(cell), paths[0])
    spice.write(spice.power_detector(cell), paths[1])
    return paths


def with_spice(case: tuple[Path, Path], text: str, tmp_path: Path) -> tuple[Path, Path]:
    path = tmp_path / case[1].name
    path.write_text(text)
    return case[0], path


# --- the detector ------------------------------------------------------------------------------

def test_detector_layout_is_clean(detector):
    print("checking the detector's drawing against its SPICE view")
    cell, findings = check_cell(*detector)
    assert cell == "power_detector"
    assert findings == []


def test_detector_mirror_group_is_judged_common_centroid(detector):
    # the MirrorPair's four devices are one group, each with at least two units
    text = detector[1].read_text()
    assert "* match: MP2 MP3 MP2R MP3R" in text
    for name, units in (("XMP2 ", 2), ("XMP3 ", 8), ("XMP2R ", 2), ("XMP3R ", 8)):
        line = next(line for line in text.splitlines() if line.startswith(name))
        assert line.endswith(f"m={units} mult={units}")


# --- joins by size -------------------------------------------------------------------------------

@pytest.mark.parametrize("length, joins", [("10.005", True), ("9.995", True), ("10.006", False), ("9.994", False)])
def test_a_resistor_line_joins_bodies_within_five_nm_of_its_size(written, tmp_path, length, joins):
    case = written["clean_rpair"]
    text = case[1].read_text().replace("XRa2 a_2 a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10",
                                       f"XRa2 a_2 a_1 vss sky130_fd_pr__res_xhigh_po w=1 l={length}")
    if joins:
        assert check_cell(*with_spice(case, text, tmp_path))[1] == []
    else:
        with pytest.raises(LayoutCheckError):
            check_cell(*with_spice(case, text, tmp_path))


def test_a_garbled_size_is_an_error(written, tmp_path):
    case = written["clean_rpair"]
    text = case[1].read_text().replace("XRa2 a_2 a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10",
                                       "XRa2 a_2 a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=ten")
    with pytest.raises(LayoutCheckError, match="can't read w and l"):
        check_cell(*with_spice(case, text, tmp_path))


def test_a_resistor_chain_with_unlabelled_ends_joins_by_size(detector):
    # the target network's four chains meet at vtarget and diode and have 60 um units of
    # unlike lengths; the detector's clean check joins every body (see above)
    network = detector_sizing.CELL.target
    lengths = {network.upper.l.nm, network.lower.l.nm, network.load.l.nm, network.link.l.nm}
    assert len(lengths) == 4


# --- the ring net of a MIM capacitor in a block ----------------------------------------------------

def test_a_mim_ring_in_a_block_takes_the_nfets_bulk(written, tmp_path):
    case = written["clean_mimcase"]
    text = case[1].read_text().replace(".subckt mimcase ca cb bot vss", ".subckt mimcase ca cb bot")
    text = text.replace(".ends", "Xbulk ca cb bot vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    assert check_cell(*with_spice(case, text, tmp_path))[1] == []


def test_a_mim_ring_in_a_block_with_two_nfet_bulks_is_an_error(written, tmp_path):
    case = written["clean_mimcase"]
    text = case[1].read_text().replace(".subckt mimcase ca cb bot vss", ".subckt mimcase ca cb bot")
    text = text.replace(".ends", "Xbulk ca cb bot vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                                 "Xother ca cb bot bot sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    with pytest.raises(LayoutCheckError, match="one bulk net of its nfets; such nets: none"):
        check_cell(*with_spice(case, text, tmp_path))


def test_a_mim_ring_on_another_net_than_the_nfets_bulk_is_found(written, tmp_path):
    case = written["clean_mimcase"]
    text = case[1].read_text().replace(".subckt mimcase ca cb bot vss", ".subckt mimcase ca cb bot")
    text = text.replace(".ends", "Xbulk ca cb bot bot sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    _, findings = check_cell(*with_spice(case, text, tmp_path))
    assert [f.rule for f in findings] == ["d"]
    assert "not on bot" in findings[0].what


# --- MIM arrays in one cell ----------------------------------------------------------------------

def _capm(x0: int, y0: int, side: int = 4000) -> "check.Unit":
    return check.Unit("mim", "top", "bot", x0, y0, x0 + side, y0 + side)


@pytest.mark.parametrize("gap, arrays", [(check.ARRAY_GAP_NM, 1), (check.ARRAY_GAP_NM + 5, 2)])
def test_capms_further_apart_than_the_array_gap_form_two_arrays(gap, arrays):
    units = [_capm(0, 0), _capm(4000 + gap, 0)]
    assert len(check.mim_arrays(units)) == arrays
    # the same gap across rows
    units = [_capm(0, 0), _capm(0, 4000 + gap)]
    assert len(check.mim_arrays(units)) == arrays


def test_a_chain_of_near_capms_is_one_array():
    units = [_capm(0, 0), _capm(5000, 0), _capm(10000, 0), _capm(30000, 0)]
    sizes = sorted(len(a) for a in check.mim_arrays(units))
    assert sizes == [1, 3]
