"""Tests of the MIM array."""
from __future__ import annotations

import pytest

from tekmatchcell.describe import Ring, Side
from tekmatchcell.primitives import mimarray
from tekmatchcell.views import spice
from tekmatchcell.describe import CapArray
from tekmatchcell.tech import sky130 as t
from tekmatchcell.tech import sky130_mim as m
from tekmatchcell.units import UnitError, nm, um

RING = Ring(nm(290), nm(300), "vss")
ORDER = ("DDDDDD", "DABBAD", "DBAABD", "DDDDDD")


@pytest.fixture
def fields():
    """The fields of a valid array of two 4-unit capacitors, to be spoiled one at a time."""
    return dict(name="mp", unit_w=um(5), unit_l=um(5), units_per_cap=4, order=ORDER, ring=RING,
                pin_side=Side.NORTH)


def centroids(order):
    def centre(key):
        places = [(j, i) for i, row in enumerate(order) for j, c in enumerate(row) if c == key]
        return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
    return centre("A"), centre("B")


# description

def test_the_example_fields_are_valid(fields):
    cell = CapArray(**fields)
    assert cell.ports == ("ca", "cb", "bot", "vss")
    assert cell.dummies == 16
    assert cell.wiring_alike


@pytest.mark.parametrize("field, value, problem", [
    ("unit_w", 5000, r"CapArray mp\.unit_w = 5000 has no unit"),
    ("unit_l", nm(500), r"CapArray mp\.unit_l = 500 nm is under capm\.1"),
    ("units_per_cap", 0, r"CapArray mp\.units_per_cap = 0 must be at least 1"),
    ("pin_side", "north", r"CapArray mp\.pin_side = 'north' is not a Side"),
    ("ring", "vss", r"CapArray mp\.ring = 'vss' is not a Ring"),
    ("top_b", "ca", r"CapArray mp: top_a, top_b, bottom and ring\.net"),
    ("order", ("DDDDDD", "DABBAD", "DBABBD", "DDDDDD"), r"CapArray mp\.order = .* has 3 A and 5 B units"),
    ("order", ("DDDDDD", "AABBAD", "DBAABD", "DDDDDD"), r"CapArray mp\.order = .* outer rows and columns"),
    ("order", ("DDDDDD", "DABBAD", "DBAABD"), r"CapArray mp\.order = .* outer rows and columns"),
    ("order", ("DDDDDDD", "DABBADD", "DBAABDD", "DDDDDDD"), r"CapArray mp\.order = .* a D inside"),
    ("order", ("DDDDDD", "DABBAD", "DBAAB", "DDDDDD"), r"CapArray mp\.order = .* rows of different lengths"),
    ("order", ("DDDDDD", "DABBXD", "DBAABD", "DDDDDD"), r"CapArray mp\.order = .* letters other than"),
    ("order", ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"], r"CapArray mp\.order = .* not a tuple"),
], ids=["unit_w_bare", "unit_l_under_capm1", "units_0", "pin_side_str", "ring_str", "nets_same",
        "order_counts", "order_edge", "order_no_south_ring", "order_inner_d", "order_ragged",
        "order_letter", "order_list"])
def test_the_description_refuses(fields, field, value, problem):
    with pytest.raises(UnitError, match=problem):
        CapArray(**{**fields, field: value})


def test_an_order_with_unequal_centroids_is_refused(fields):
    # A on the left, B on the right: the right counts, but the centroids lie apart in x
    with pytest.raises(UnitError, match=r"CapArray mp\.order = .* is not common-centroid: A's centroid "
                                        r"\(column, row\) is \(1\.5, 1\.5\), B's \(3\.5, 1\.5\)"):
        CapArray(**{**fields, "order": ("DDDDDD", "DAABBD", "DAABBD", "DDDDDD")})


# common-centroid order

@pytest.mark.parametrize("units", [2, 4, 8])
def test_centroid_order_puts_a_and_b_about_one_centre(units):
    order = mimarray.centroid_order(units)
    a, b = centroids(order)
    assert a == b
    assert "".join(order).count("A") == "".join(order).count("B") == units
    assert set(order[0] + order[-1] + "".join(r[0] + r[-1] for r in order)) == {"D"}
    CapArray("cc", um(5), um(5), units, order, RING, Side.NORTH)


def test_centroid_order_of_four_is_abba_over_baab():
    assert mimarray.centroid_order(4) == ORDER


@pytest.mark.parametrize("units", [4, 8])
def test_centroid_order_turned_half_a_turn_exchanges_a_and_b(units):
    assert mimarray.describe("cc", um(5), um(5), units, RING).wiring_alike


@pytest.mark.parametrize("units", [0, 1, 3, 5])
def test_centroid_order_refuses_an_odd_count(units):
    with pytest.raises(ValueError, match="even count"):
        mimarray.centroid_order(units)


# SPICE view

def test_the_netlist_puts_each_top_plate_first():
    lines = spice.mimarray(mimarray.describe("mp", um(5), um(5), 4, RING)).split("\n")
    assert ".subckt mp ca cb bot vss" in lines
    assert "* match: Ca Cb" in lines
    assert "XCa ca bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4" in lines
    assert "XCb cb bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4" in lines
    assert "XCdummy bot bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16" in lines
    assert lines.index("* match: Ca Cb") > lines.index(".subckt mp ca cb bot vss")
    assert lines[-2] == ".ends"


def test_the_netlist_keeps_every_digit_of_the_unit_size():
    text = spice.mimarray(mimarray.describe("mp", nm(4005), um(6.5), 2, RING))
    assert "XCa ca bot sky130_fd_pr__cap_mim_m3_1 w=4.005 l=6.5 m=2" in text


# drawing

@pytest.mark.parametrize("side", [Side.NORTH, Side.SOUTH])
def test_every_port_is_labelled_on_its_own_metal(side):
    cell = mimarray.describe("mp", um(5), um(5), 4, RING, side)
    d = mimarray.draw(cell)
    assert sorted(label.net for label in d.labels) == sorted(cell.ports)
    pin_layers = {**t.PIN, **m.PIN}
    for label in d.labels:
        pin = label.pin
        assert pin.layer in pin_layers and pin.layer in {**t.LABEL, **m.LABEL}
        assert any(r.layer == pin.layer and r.net == label.net and r.x0 <= pin.x0 and pin.x1 <= r.x1
                   and r.y0 <= pin.y0 and pin.y1 <= r.y1 for r in d.rects), label.net


def test_one_capm_a_unit_and_each_plate_on_its_net():
    cell = mimarray.describe("mp", um(5), um(5), 4, RING)
    d = mimarray.draw(cell)
    capms = d.on(m.CAPM)
    assert len(capms) == 24 and {(r.width, r.height) for r in capms} == {(5000, 5000)}
    plates = [r for r in d.on(m.MET4) if r.width > 3000 and r.height > 3000]
    assert sorted(r.net for r in plates) == sorted(["ca"] * 4 + ["cb"] * 4 + ["bot"] * 16)
