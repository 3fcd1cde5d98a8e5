"""Tests of the detector's description and sizing."""
from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.power_detector import sizing  # noqa: E402
from tekmatchcell.describe import MirrorPair, Mos, Ring  # noqa: E402
from tekmatchcell.primitives import mirrorpair  # noqa: E402
from tekmatchcell.units import UnitError, nm  # noqa: E402
from tekmatchcell.views import spice  # noqa: E402

UNIT = Mos("pfet", nm(420), nm(720))
RING = Ring(nm(290), nm(300), "vdd")


def centroid(order, key):
    places = [(j, i) for i, row in enumerate(order) for j, c in enumerate(row) if c == key]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("diode_units, ratio", [(2, 1), (2, 3), (2, 4), (4, 2), (6, 1)])
def test_mirror_pair_order_shares_one_centroid(diode_units, ratio):
    order = mirrorpair.centroid_order(diode_units, ratio)
    centre = ((len(order[0]) - 1) / 2, (len(order) - 1) / 2)
    for key in "aAbB":
        assert centroid(order, key) == centre, key
    assert all(row[0] == row[-1] == "D" for row in order)


def test_detector_mirror_is_four_by_five_with_diodes_on_opposite_diagonals():
    order = mirrorpair.centroid_order(2, 4)
    core = [row[1:-1] for row in order]
    assert (len(core), len(core[0])) == (4, 5)
    assert core[0][0] == core[3][4] == "a" and core[0][4] == core[3][0] == "b"


def test_odd_diode_units_are_refused():
    with pytest.raises(ValueError, match="even"):
        mirrorpair.centroid_order(3, 1)


@pytest.mark.parametrize("order, message", [
    (("DaABbD", "DbBAaD"), None),
    (("DaABbD", "DbBaAD"), "centroid"),
    (("DaABbD", "DbBAa"), "one length"),
    (("aABbDD", "DbBAaD"), "dummy"),
    (("DaABbD", "DbBAbD"), "holds"),
])
def test_mirror_pair_description_checks_its_order(order, message):
    make = lambda: MirrorPair("quad", UNIT, 1, 1, 2, order, RING)  # noqa: E731
    if message is None:
        assert make().order == order
    else:
        with pytest.raises(UnitError, match=message):
            make()


def test_a_diode_of_one_unit_is_refused():
    with pytest.raises(UnitError, match="diode_units"):
        MirrorPair("quad", UNIT, 1, 1, 1, ("DaAbBD",), RING)


def test_detector_joins_are_checked():
    cell = sizing.CELL
    with pytest.raises(UnitError, match="MP3 drives Rout"):
        replace(cell, load=replace(cell.load, pa="elsewhere"))


def test_detector_view_has_its_ports_and_matched_groups():
    text = spice.power_detector(sizing.CELL)
    assert ".subckt power_detector rfin vdet vref vdd vss" in text
    for group in ("MN1 MN1R", "MP2 MP3 MP2R MP3R", "Cf CfR"):
        assert f"* match: {group}" in text
    nodes = [line.split()[1:3] for line in text.splitlines() if line.startswith("XR")]
    inner = {node for pair in nodes for node in pair if "_" in node}
    owners = {node.split("_")[0] for node in inner}
    assert owners == {"rout", "rb", "divider"}


def test_committed_detector_view_is_current():
    committed = (ROOT / "views" / "spice" / "power_detector.spice").read_text()
    assert committed == spice.power_detector(sizing.CELL)


def test_sizing_meets_its_own_rules():
    s = sizing.SIZED
    assert s.r_b_ohm * (s.c_c_f + s.c_g_f) <= s.r_out_ohm * s.c_f_f
    assert 1 / (2 * 3.141592653589793 * sizing.F_RF_HZ * s.c_c_f) <= sizing.Targets().coupling_ohm
    assert sizing.point_cycles(s) * (1 / sizing.F_RF_HZ) >= 10 * sizing.tau_max_s(s)


def test_hand_calculation_of_the_output_time_constant():
    # 10 kohm target, two units of 2 um by l in series at 2070 ohm a square: l = 4.83 um,
    # so Rout = 2 * 2070 * 4.83 / 2 = 9998 ohm; four 5.975 um units at 2 fF/um^2 with
    # 0.15 um added to each side: Cf = 4 * 2e-15 * 6.125^2 = 300.1 fF; tau = 3.00 ns.
    s = sizing.SIZED
    assert s.r_out_ohm == pytest.approx(9998.1, rel=1e-4)
    assert s.c_f_f == pytest.approx(300.1e-15, rel=1e-3)
    assert s.r_out_ohm * s.c_f_f == pytest.approx(3.0e-9, rel=2e-3)


def own_row(name: str) -> dict:
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "detector.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


@pytest.mark.parametrize("row, which", [("offset_vref", 0), ("startup_vref", 0),
                                        ("offset_supply", 1), ("startup_supply", 1)])
def test_bias_rows_hold_the_sizing_bounds(row, which):
    low, high = sizing.bias_bounds(sizing.SIZED)[which]
    bounds = own_row(row)
    digits = 2 if which == 0 else 1
    assert (bounds["min"], bounds["max"]) == (round(low, digits), round(high, digits))


def test_a_dead_bias_falls_outside_the_bias_rows():
    # The fault bias_dead (tests/faults/bias_dead.patch) put Vref at 1.3 to 4.4 mV and
    # the supply at 6.6 to 12.6 uA in operating points of the schematic with the RF off,
    # at tt, 27 C and at ss and ff, -40 and 125 C: far outside a working bias's bounds.
    (vref_low, _), (supply_low, _) = sizing.bias_bounds(sizing.SIZED)
    assert 4.4e-3 < vref_low and 12.6 < supply_low


def test_every_design_of_the_study_sizes():
    for name, targets in sizing.STUDY.items():
        sized = sizing.size(targets)
        assert sized.r_b_ohm * (sized.c_c_f + sized.c_g_f) <= sized.r_out_ohm * sized.c_f_f, name
