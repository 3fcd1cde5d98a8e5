"""Tests of the resistor array and switch device."""
from __future__ import annotations

from dataclasses import replace

import pytest

from tekmatchcell.describe import Mos, Ring, Side, SwitchDevice
from tekmatchcell.primitives import resarray, switch
from tekmatchcell.units import UnitError, nm
from tekmatchcell.views import spice

RING = Ring(nm(290), nm(450), "vss")


def pair(units_a=4, units_b=4):
    return resarray.describe("rp", nm(1000), nm(10000), units_a, units_b, RING)


def test_series_chain_joins_top_and_bottom_in_turn():
    # four units: n port at unit 1's bottom; 1-2 at the top, 2-3 at the bottom, 3-4 at the top
    chain = resarray.chain(pair(), "A")
    assert [(bottom, top) for _, bottom, top in chain] == [
        ("na", "a_1"), ("a_2", "a_1"), ("a_2", "a_3"), ("pa", "a_3")]


def test_an_odd_chain_ends_at_the_top():
    cell = pair(3, 2)
    assert [(b, t) for _, b, t in resarray.chain(cell, "A")] == [("na", "a_1"), ("a_2", "a_1"), ("a_2", "pa")]
    assert [(b, t) for _, b, t in resarray.chain(cell, "B")] == [("nb", "b_1"), ("pb", "b_1")]


def test_units_of_unequal_resistors_lie_symmetrically_both_ways_round():
    for a, b in ((2, 4), (4, 2)):
        order = pair(a, b).order
        assert order == tuple(reversed(order)) and order.count("A") == a and order.count("B") == b


def test_a_width_without_unit_is_refused():
    with pytest.raises(UnitError, match="ResArray.w"):
        resarray.describe("rp", 1000, nm(10000), 4, 4, RING)


def test_a_unit_too_narrow_for_its_contact_slot_is_refused():
    narrow = replace(pair(), w=nm(345))      # licon.1b + 2 * licon.8a = 350 nm
    with pytest.raises(ValueError, match="contact slot"):
        resarray.draw(narrow)
    resarray.draw(replace(pair(), w=nm(350)))


def test_a_ring_too_close_for_poly_9_is_refused():
    close = replace(pair(), ring=Ring(nm(290), nm(275), "vss"))
    with pytest.raises(ValueError, match="poly.9"):
        resarray.draw(close)


def test_resarray_spice_names_every_unit_and_its_group():
    lines = spice.resarray(pair()).split("\n")
    assert ".subckt rp pa na pb nb vss" in lines
    assert "* match: Ra1 Ra2 Ra3 Ra4 Rb1 Rb2 Rb3 Rb4" in lines
    assert "XRa1 na a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10" in lines
    assert sum(line.startswith("Xrdummy") for line in lines) == 2


SWITCH = switch.describe("sw", Mos("nfet", nm(5000), nm(150)), 8, r_gate=(nm(1000), nm(10000)),
                         r_body=(nm(1000), nm(10000)))


def test_switch_ports_and_spice():
    assert SWITCH.ports == ("d", "s", "g", "b", "vdnw", "vss")
    lines = spice.switch(SWITCH).split("\n")
    assert "Xm d gint s pw sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8" in lines
    assert "XRgate gint g vss sky130_fd_pr__res_xhigh_po w=1 l=10" in lines
    assert "XRbody pw b vss sky130_fd_pr__res_xhigh_po w=1 l=10" in lines


@pytest.mark.parametrize("fingers, message", [(7, "even"), (2, "at least 4")])
def test_switch_finger_counts_are_refused(fingers, message):
    with pytest.raises(UnitError, match=message):
        replace(SWITCH, fingers=fingers)


def test_switch_of_a_pfet_is_refused():
    with pytest.raises(UnitError, match="nfet"):
        replace(SWITCH, device=Mos("pfet", nm(5000), nm(150)))


def test_switch_drawing_labels_every_port_and_has_a_deep_nwell():
    d = switch.draw(SWITCH)
    assert sorted(label.net for label in d.labels) == sorted(SWITCH.ports)
    assert d.on(switch.DNWELL)
    x0, y0, x1, y1 = d.bbox(switch.DNWELL)
    assert min(x1 - x0, y1 - y0) >= switch.DNWELL_2


def test_a_link_on_a_port_is_labelled_and_one_on_the_ring_is_joined_to_it():
    # the detector's Rb and Rb' share vbias at one end; Rout and Rout' share vss
    from tekmatchcell.describe import Ring
    from tekmatchcell.tech import sky130 as t
    ring = Ring(nm(290), nm(450), "vss")
    shared = replace(resarray.describe("bias", nm(2000), nm(4000), 2, 2, ring), pa="vbias", pb="vbias",
                     na="g1", nb="g2")
    d = resarray.draw(shared)
    assert sorted(label.net for label in d.labels) == ["g1", "g2", "vbias", "vss"]
    to_ring = replace(shared, name="load", pa="out1", pb="out2", na="vss", nb="vss")
    d = resarray.draw(to_ring)
    link = next(label.pin for label in d.labels if label.net == "vss" and label.pin.layer == t.MET2)
    # the link runs west over the ring and drops onto its met1 by a via1
    assert any(r.layer == t.MET2 and r.y0 == link.y0 and r.x0 < link.x0 for r in d.rects)
    assert any(r.layer == t.VIA1 and link.y0 < r.y0 and r.y1 < link.y1 for r in d.rects)
