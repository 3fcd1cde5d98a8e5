"""Tests of the mirror pair's rows and drawing."""
from __future__ import annotations

import pytest

from dataclasses import fields

from tekmatchcell.describe import MirrorPair, Mos, Ring
from tekmatchcell.layoutcheck import check_cell
from tekmatchcell.primitives import mirrorpair
from tekmatchcell.tech import sky130 as t
from tekmatchcell.units import nm
from tekmatchcell.views import gds, spice

UNIT = Mos("pfet", nm(440), nm(500))
RING = Ring(nm(290), nm(300), "vdd")
PAIR = mirrorpair.describe("quad", UNIT, 1, 4, 2, RING, ("mirror", "vdet", "refmirror", "vref"))


@pytest.mark.parametrize("units, shape", [(8, (2, 4)), (16, (4, 4)), (20, (5, 4)), (24, (4, 6)), (48, (6, 8))])
def test_core_shape_has_an_even_count_of_at_least_four_columns(units, shape):
    assert mirrorpair.core_shape(units) == shape


@pytest.mark.parametrize("units", [2, 7])
def test_core_shape_refuses_counts_no_such_row_fills(units):
    with pytest.raises(ValueError, match="even count of at least four"):
        mirrorpair.core_shape(units)


def test_row_reads_pairs_about_an_isolation_finger_parted_by_dummies():
    row = mirrorpair.row_of(PAIR, "aABb")
    assert row.finger_is_dummy == (True, False, True, False, True, False, True, False, True)
    assert row.strip_nets == ("vdd", "vdd", "mirror", "vdet", "vdd", "vdd", "vref", "refmirror", "vdd", "vdd")
    # every unit has a source strip of its own and its own drain on the other side
    units = [i for i, dummy in enumerate(row.finger_is_dummy) if not dummy]
    for i, drain in zip(units, ("mirror", "vdet", "vref", "refmirror")):
        assert {row.strip_nets[i], row.strip_nets[i + 1]} == {"vdd", drain}
        source = i if row.strip_nets[i] == "vdd" else i + 1
        neighbour = source - 1 if source == i else source
        assert row.finger_is_dummy[neighbour]
    # the end dummies sit between two supply strips, so the check reads them as dummies
    assert row.strip_nets[:2] == row.strip_nets[-2:] == ("vdd", "vdd")


def test_row_of_six_units_places_them_as_its_own_mirror_image():
    row = mirrorpair.row_of(PAIR, "AABBAA")
    units = [i for i, dummy in enumerate(row.finger_is_dummy) if not dummy]
    last = len(row.finger_is_dummy) - 1
    assert units == sorted(last - i for i in units)


@pytest.mark.parametrize("units", ["aAb", "aA", "aABbA"])
def test_row_refuses_an_odd_or_short_count(units):
    with pytest.raises(ValueError, match="even count of at least four"):
        mirrorpair.row_of(PAIR, units)


def test_isolation_fingers_of_the_detector_order():
    # rows aABb, ABAB, ABBA, BABA, bBAa: two iso fingers a row, between u1/u2 and u3/u4
    pairs = sorted(tuple(sorted(p)) for p in mirrorpair.isolation_pairs(PAIR))
    assert pairs == sorted([("mirror", "vdet"), ("refmirror", "vref"), ("vdet", "vref"), ("vdet", "vref"),
                            ("vdet", "vref"), ("vdet", "vref"), ("vdet", "vref"), ("vdet", "vref"),
                            ("refmirror", "vref"), ("mirror", "vdet")])


def test_spice_view_lists_each_isolation_pair_once_with_its_count():
    lines = spice.mirror_pair(PAIR).splitlines()
    iso = [line for line in lines if line.startswith("XMPiso")]
    assert iso == ["XMPiso1 mirror vdd vdet vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2",
                   "XMPiso2 refmirror vdd vref vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2",
                   "XMPiso3 vdet vdd vref vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=6 mult=6"]
    # two row ends and one between the pairs, on each of five rows
    dummy = next(line for line in lines if line.startswith("XMPdummy"))
    assert dummy.endswith("m=15 mult=15")


def test_drawing_joins_each_net_on_one_met3_column_with_a_via2_on_every_row():
    d = mirrorpair.draw(PAIR)
    joiners = {label.net: label.pin for label in d.labels if label.pin.layer == t.MET3}
    assert set(joiners) == {"mirror", "vdet", "refmirror", "vref"}
    for net, column in joiners.items():
        vias = [v for v in d.on(t.VIA2) if column.x0 <= v.x0 and v.x1 <= column.x1]
        assert len(vias) == len(PAIR.order), net
    # the replica's columns mirror the main path's about the array's centre
    x0, _, x1, _ = d.bbox(t.PR_BOUNDARY)
    assert joiners["mirror"].x0 - x0 == x1 - joiners["refmirror"].x1
    assert joiners["vdet"].x0 - x0 == x1 - joiners["vref"].x1
    # the diode columns end one rail pitch apart, as the rectifier's drain rails lie
    assert joiners["refmirror"].y1 - joiners["mirror"].y1 == 500


def test_every_unit_gate_contact_clears_the_drain_column():
    d = mirrorpair.draw(PAIR)
    m1 = d.on(t.MET1)
    for a in m1:
        for b in m1:
            if a is b or a.net == b.net or a.net is None or b.net is None:
                continue
            apart_x = max(a.x0, b.x0) - min(a.x1, b.x1)
            apart_y = max(a.y0, b.y0) - min(a.y1, b.y1)
            assert max(apart_x, apart_y) >= t.M1_2, (a, b)


def _written(cell, folder):
    paths = (folder / f"{cell.name}.gds", folder / f"{cell.name}.spice")
    gds.write(mirrorpair.draw(cell), paths[0])
    spice.write(spice.mirror_pair(cell), paths[1])
    return paths


def test_the_four_mirrors_pass_the_centroid_rule(tmp_path):
    print("checking the drawn mirror pair against its SPICE view")
    assert check_cell(*_written(PAIR, tmp_path)) == ("quad", [])


def test_a_unit_swapped_off_its_place_breaks_the_centroid_rule(tmp_path):
    # row 0 reads DAaBbD: one MP2 unit and one MP3 unit trade places, which the description
    # refuses, so the test builds the cell past its checks
    order = ("DAaBbD",) + PAIR.order[1:]
    bad = object.__new__(MirrorPair)
    for field in fields(MirrorPair):
        object.__setattr__(bad, field.name, order if field.name == "order" else getattr(PAIR, field.name))
    _, findings = check_cell(*_written(bad, tmp_path))
    assert [f.rule for f in findings] == ["a"]
    assert findings[0].group == "MP2,MP3,MP2R,MP3R"
