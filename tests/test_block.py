"""Tests of block assembly."""
from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.primitives.pairblock import LEFT, RIGHT, pin as _pin  # noqa: E402
from tekmatchcell import block  # noqa: E402
from tekmatchcell.block import Block, Placed, Wire  # noqa: E402
from tekmatchcell.units import UnitError  # noqa: E402


def _joined(instances, nets=("tail", "vss")):
    """The tail joined by a met3 trunk above the instances, the ring's vss by one below."""
    wires, vias = (), ()
    top = max(block.outline(block.placed_drawing(placed))[3] for placed in instances)
    for net in nets:
        level = top + 2000 if net == "tail" else -2000
        more_wires, more_vias = block.trunk(net, [_pin(placed, net) for placed in instances], level)
        wires, vias = wires + more_wires, vias + more_vias
    return wires, vias


def _two(gap_nm=3000):
    left = Placed("left", LEFT, 0, 0)
    width = block.outline(block.placed_drawing(left))[2]
    right = Placed("right", RIGHT, width + gap_nm, 0, "MY")
    return left, right


def test_an_instance_off_the_grid_is_refused_by_name():
    print("placing an instance at x = 1002 nm")
    with pytest.raises(UnitError, match="instance left: origin"):
        Placed("left", LEFT, 1002, 0)


def test_overlapping_instances_are_refused_by_name():
    left, _ = _two()
    right = Placed("right", RIGHT, 1000, 0)
    wires, vias = _joined((left, right))
    with pytest.raises(UnitError, match="instances left and right overlap"):
        block.draw(Block("two", (left, right), wires, vias, ()))


def test_an_unrouted_net_is_refused_by_name():
    left, right = _two()
    wires, vias = _joined((left, right), nets=("vss",))
    with pytest.raises(UnitError, match="net tail is not routed"):
        block.draw(Block("two", (left, right), wires, vias, ()))


def test_a_wire_onto_another_net_is_refused():
    left, right = _two()
    wires, vias = _joined((left, right))
    pin = _pin(left, "in_left")
    stray = Wire("tail", "met2", pin.x0, pin.y0, pin.x0 + 500, pin.y1)
    with pytest.raises(UnitError, match="wire tail touches left.in_left of net in_left"):
        block.draw(Block("two", (left, right), wires + (stray,), vias, ()))


def test_a_routed_block_draws_its_ports_and_mirrors_the_right_instance():
    left, right = _two()
    wires, vias = _joined((left, right))
    pin = _pin(left, "out_left")
    d = block.draw(Block("two", (left, right), wires, vias, (Wire("out_left", "met2", pin.x0, pin.y0, pin.x1, pin.y1),)))
    assert [label.net for label in d.labels if label.port] == ["out_left"]
    # the instances' other ports stay named as text alone
    assert {label.net for label in d.labels if not label.port} >= {"in_left", "tail", "refout_left"}
    assert "out_left" not in {label.net for label in d.labels if not label.port}
    # MY puts the right pair's first gate rail at its right end
    left_in = _pin(left, "in_left")
    right_in = _pin(right, "ref_left")
    assert left_in.y0 == right_in.y0 and left_in.width == right_in.width


def test_an_unknown_orientation_and_a_repeated_name_are_refused():
    with pytest.raises(UnitError, match="orientation 'R90'"):
        Placed("left", LEFT, 0, 0, "R90")
    left, right = _two()
    with pytest.raises(UnitError, match=r"instance names \['left'\] are used twice"):
        Block("two", (left, replace(right, name="left")), (), (), ())


def test_the_block_netlist_names_each_instance_and_keeps_the_block_nets():
    from tekmatchcell.views import spice
    left, right = _two()
    wires, vias = _joined((left, right))
    text = spice.block(Block("two", (left, right), wires, vias, (Wire("tail", "met3", 0, 0, 400, 400),)))
    assert ".subckt two tail" in text
    assert "Xleft_a out_right in_left tail vss" in text
    assert "Xright_b refout_left ref_right tail vss" in text


def test_a_trunk_gives_each_pin_the_same_drop():
    left, right = _two()
    wires, vias = _joined((left, right), nets=("tail",))
    drops = [w for w in wires if w.y1 - w.y0 > w.x1 - w.x0]
    assert len(drops) == 2 and drops[0].x1 - drops[0].x0 == drops[1].x1 - drops[1].x0
    assert [v.kind for v in vias] == ["via2", "via2"]
    with pytest.raises(UnitError, match="level 1002 nm is off"):
        block.trunk("tail", [_pin(left, "tail")], 1002)


def test_the_layout_rule_check_is_clean_on_a_block_whose_dummies_share_their_nets(tmp_path):
    # Both pairs' dummies are nfets on tail, vss, tail, vss: one class of alike devices
    from tekmatchcell.layoutcheck import check_cell
    from tekmatchcell.views import gds, spice
    left, right = _two()
    wires, vias = _joined((left, right))
    pins = tuple(Wire(net, "met2", p.x0, p.y0, p.x1, p.y1)
                 for placed, net in ((left, "in_left"), (left, "out_left"), (right, "ref_left"))
                 for p in [_pin(placed, net)])
    pair_block = Block("pairblock", (left, right), wires, vias, pins)
    gds.write(block.draw(pair_block), tmp_path / "pairblock.gds")
    spice.write(spice.block(pair_block), tmp_path / "pairblock.spice")
    print("layout rule check of a two-pair block")
    name, findings = check_cell(tmp_path / "pairblock.gds", tmp_path / "pairblock.spice")
    assert (name, findings) == ("pairblock", [])


def test_matched_paths_routed_alike_pass_in_either_order():
    # each pair's out_left and the other's refout_left, each joined to its own tail trunk
    left, right = _two()
    wires_a, vias_a = block.trunk("out_left", [_pin(left, "out_left")], -3000)
    wires_b, vias_b = block.trunk("refout_left", [_pin(right, "refout_left")], -3000)
    for pair in (("out_left", "refout_left"), ("refout_left", "out_left")):
        Block("two", (left, right), wires_a + wires_b, vias_a + vias_b, (), alike=(pair,))


def test_matched_paths_of_unequal_length_are_refused_in_either_order():
    left, right = _two()
    wires_a, vias_a = block.trunk("out_left", [_pin(left, "out_left")], -3000)
    wires_b, vias_b = block.trunk("refout_left", [_pin(right, "refout_left")], -3010)
    for pair in (("out_left", "refout_left"), ("refout_left", "out_left")):
        with pytest.raises(UnitError, match="must be routed alike, but on met3"):
            Block("two", (left, right), wires_a + wires_b, vias_a + vias_b, (), alike=(pair,))


def test_matched_paths_one_grid_step_apart_pass():
    left, right = _two()
    wires_a, vias_a = block.trunk("out_left", [_pin(left, "out_left")], -3000)
    wires_b, vias_b = block.trunk("refout_left", [_pin(right, "refout_left")], -3005)
    Block("two", (left, right), wires_a + wires_b, vias_a + vias_b, (), alike=(("out_left", "refout_left"),))


def test_matched_paths_with_other_vias_are_refused():
    left, right = _two()
    wires_a, vias_a = block.trunk("out_left", [_pin(left, "out_left")], -3000)
    wires_b, vias_b = block.trunk("refout_left", [_pin(right, "refout_left")], -3000)
    extra = (block.Via("refout_left", "via1", vias_b[0].x, vias_b[0].y),)
    with pytest.raises(UnitError, match="1 via1, 1 via2"):
        Block("two", (left, right), wires_a + wires_b, vias_a + vias_b + extra, (),
              alike=(("out_left", "refout_left"),))


def test_a_path_runs_half_a_width_past_each_point_and_refuses_a_bend_without_a_corner():
    wires = block.path("n", "met3", [(0, 0), (0, 1000), (2000, 1000)])
    assert [(w.x0, w.y0, w.x1, w.y1) for w in wires] == [(-250, -250, 250, 1250), (-250, 750, 2250, 1250)]
    assert block.path("n", "met4", [(0, 0), (1000, 0)], 400)[0].y1 == 200
    with pytest.raises(UnitError, match="not straight"):
        block.path("n", "met3", [(0, 0), (1000, 1000)])


def test_a_stack_gives_one_via_a_layer_and_refuses_to_run_down():
    assert [v.kind for v in block.stack("n", 0, 0, "met1", "met4")] == ["via1", "via2", "via3"]
    assert [v.kind for v in block.stack("n", 0, 0, "met3", "met4")] == ["via3"]
    with pytest.raises(UnitError, match="met4 is not below met2"):
        block.stack("n", 0, 0, "met4", "met2")


def test_a_lone_pad_of_a_stack_keeps_the_least_area_of_met3():
    # m3.6: 0.24 um^2; a via2 and a via3 at one place leave a met3 pad of their own
    pads = [r for v in block.stack("n", 0, 0, "met2", "met4") for r in v.rects() if r.layer == block.LAYERS["met3"]]
    assert all(r.width * r.height >= 240_000 for r in pads)
