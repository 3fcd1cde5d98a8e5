"""Tests of the detector's floorplan and routing."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.power_detector import layout, sizing  # noqa: E402
from tekmatchcell import block  # noqa: E402
from tekmatchcell.units import UnitError  # noqa: E402

CELL = sizing.CELL
RF_CLEARANCE_NM = 5000      # from rfin and the gate wires to any vdet or vref wire


@pytest.fixture(scope="module")
def laid_out():
    return layout.describe(CELL)


def test_ports_are_the_detectors(laid_out):
    assert sorted(laid_out.ports) == sorted(CELL.ports)


def test_every_primitive_of_the_detector_is_placed_once(laid_out):
    # twelve groups, and the target network as its diode and four resistors
    names = [placed.name for placed in laid_out.instances]
    assert len(names) == len(set(names)) == 17


@pytest.mark.parametrize("main, replica", [("rfgate", "refgate"), ("mirror", "refmirror")])
def test_main_and_replica_nets_are_routed_alike(laid_out, main, replica):
    assert block.routing(laid_out, main) == block.routing(laid_out, replica)
    assert (main, replica) in laid_out.alike


def test_gate_wires_run_one_rail_pitch_apart_in_height(laid_out):
    wires = {net: [w for w in laid_out.wires if w.net == net] for net in ("rfgate", "refgate")}
    assert wires["refgate"][0].y0 - wires["rfgate"][0].y0 == 500


def _gap(a, b) -> int:
    return max(max(a.x0, b.x0) - min(a.x1, b.x1), max(a.y0, b.y0) - min(a.y1, b.y1))


def test_rf_wiring_keeps_clear_of_the_outputs(laid_out):
    rf = [w for w in laid_out.wires + laid_out.pins if w.net in ("rfin", "rfgate")]
    outputs = [w for w in laid_out.wires + laid_out.pins if w.net in ("vdet", "vref")]
    assert rf and outputs
    assert min(_gap(a, b) for a in rf for b in outputs) >= RF_CLEARANCE_NM


def test_an_unalike_gate_wire_is_refused(laid_out):
    longer = tuple(block.Wire(w.net, w.layer, w.x0, w.y0 - 10, w.x1, w.y1) if w.net == "refgate" else w
                   for w in laid_out.wires)
    with pytest.raises(UnitError, match="nets rfgate and refgate must be routed alike"):
        block.Block(laid_out.name, laid_out.instances, longer, laid_out.vias, laid_out.pins, laid_out.alike)


def test_drawing_joins_every_net(laid_out):
    print("drawing the detector and checking its joins")
    d = block.draw(laid_out)
    assert {label.net for label in d.labels if label.port} == set(CELL.ports)


def test_a_pin_that_an_instance_lacks_is_an_error_naming_it(laid_out):
    mirrors = next(placed for placed in laid_out.instances if placed.name == "mirrors")
    with pytest.raises(ValueError, match="instance mirrors has no pin of rfgate"):
        layout.pin(mirrors, "rfgate")
