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


def test_detector_mirror_is_five_by_four_with_diodes_on_opposite_diagonals():
    order = mirrorpair.centroid_order(2, 4)
    core = [row[1:-1] for row in order]
    assert (len(core), len(core[0])) == (5, 4)
    assert core[0][0] == core[4][3] == "a" and core[0][3] == core[4][0] == "b"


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
    assert owners == {"rout", "rb", "rdiode", "rupper", "rlink", "rlower"}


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
    # The fault bias_dead (tests/faults/bias_dead.patch) put Vref at 2.0 uV to 170 mV in the
    # 240 offset samples of the schematic in the signoff run of issue 10, far under a
    # working bias's low bound
    (vref_low, _), _ = sizing.bias_bounds(sizing.SIZED)
    assert 0.170 < vref_low


# Servo target

def test_target_shares_by_hand():
    # 1.67 mV/K over the diode node's 2.04 mV/K: link 0.8186; upper
    # (1.02366 - 0.8186 * 0.981) / 1.8 = 0.12256; lower 1 - 0.8186 - 0.12256 = 0.05882
    shares = sizing.target_shares(sizing.Targets())
    assert shares["link"] == pytest.approx(0.8186, abs=1e-4)
    assert shares["upper"] == pytest.approx(0.12256, abs=1e-4)
    assert shares["lower"] == pytest.approx(0.05882, abs=1e-4)


def test_target_lengths_by_hand():
    # link 122 um; the conductance sum is 1 / (122 * 0.8186) per um, so upper is
    # 122 * 0.8186 / 0.12256 = 814.9 um in 7 units and lower 122 * 0.8186 / 0.05882 = 1698 um in
    # 15, each unit at most 120 um; the link takes 3 units, an odd count
    network = sizing.CELL.target
    assert network.link.units * network.link.l.um == pytest.approx(122.0, abs=0.01)
    assert (network.upper.units, network.lower.units, network.load.units, network.link.units) == (7, 15, 2, 3)
    assert network.upper.units * network.upper.l.um == pytest.approx(814.9, rel=2e-3)
    assert network.lower.units * network.lower.l.um == pytest.approx(1698.0, rel=2e-3)


@pytest.mark.parametrize("change", [dict(target_rise_v_per_k=2.1e-3), dict(vq_fraction=0.44),
                                    dict(target_rise_v_per_k=2.0e-3)])
def test_a_target_no_network_gives_is_refused(change):
    # link 1.03 over 1; upper below 0 (0.792 V under the link's 0.803 V); lower -0.014 (link 0.980,
    # upper 0.034)
    with pytest.raises(ValueError, match="no target network"):
        sizing.target_network(replace(sizing.Targets(), **change))


def test_target_network_checks_its_ends():
    network = sizing.CELL.target
    with pytest.raises(UnitError, match="link runs from"):
        replace(network, link=replace(network.link, p="vdd"))
    with pytest.raises(UnitError, match="pfet"):
        replace(network, diode=Mos("nfet", nm(2000), nm(500)))


def test_the_amplifier_must_compare_the_target():
    cell = sizing.CELL
    with pytest.raises(UnitError, match="compares vtarget"):
        replace(cell, amplifier=replace(cell.amplifier, inp="vdd"))


def test_bias_bounds_take_the_coldest_and_the_hottest_target():
    # Vq rises with temperature, so the low bound is 0.9 Vq at -40 C and the high one 1.1 Vq
    # at 125 C
    (low, high), _ = sizing.bias_bounds(sizing.SIZED)
    assert low == pytest.approx(0.9 * sizing.vq_at(sizing.Targets(), -40))
    assert high == pytest.approx(1.1 * sizing.vq_at(sizing.Targets(), 125))


def test_the_servo_pair_is_low_threshold():
    assert sizing.CELL.amplifier.device.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert "sky130_fd_pr__pfet_01v8_lvt" in spice.power_detector(sizing.CELL)


# Servo headroom script

def _headroom(monkeypatch, stdout, code=0):
    from blocks.power_detector import servo_headroom
    done = type("Done", (), {"stdout": stdout, "stderr": "", "returncode": code})()
    monkeypatch.setattr(servo_headroom.subprocess, "run", lambda *args, **kwargs: done)
    return servo_headroom


def test_headroom_reads_every_figure(monkeypatch, tmp_path):
    text = "\n".join(f"{name if name != 'vref' else 'v(vref)'} = {k + 1}.5" for k, name in enumerate(
        ("vref", "vtarget", "vbias", "tail_vsd", "tail_vdsat", "tail_ua", "output_vsd", "output_vdsat")))
    values = _headroom(monkeypatch, text).run("ss", 125, 1.62, tmp_path)
    assert values["vref"] == 1.5 and values["output_vdsat"] == 8.5


@pytest.mark.parametrize("stdout, code", [("v(vref) = 0.9\nvtarget = 0.9\n", 0), ("", 1), ("tail_vsd = abc\n", 0)])
def test_headroom_fails_on_a_missing_or_garbled_figure(monkeypatch, tmp_path, stdout, code):
    with pytest.raises(RuntimeError, match="missing"):
        _headroom(monkeypatch, stdout, code).run("tt", 27, 1.8, tmp_path)


def test_headroom_deck_takes_the_corner_models():
    from blocks.power_detector import servo_headroom
    deck = servo_headroom.deck("ss", -40, 1.62)
    assert "parameters_res_high.spice" in deck and "res_high__cap_high.spice" in deck
    assert ".temp -40" in deck and "Vsupply vdd 0 1.62" in deck


@pytest.mark.parametrize("length_um, apart, units", [(122.0, False, 2), (122.0, True, 3), (240.0, True, 3),
                                                     (120.0, True, 1), (360.5, True, 5), (360.5, False, 4)])
def test_a_resistor_whose_heads_lie_apart_takes_an_odd_count_of_units(length_um, apart, units):
    resistor = sizing.target_resistor("r", length_um, "p", "n", apart=apart)
    assert resistor.units == units
    assert resistor.units * resistor.l.um == pytest.approx(length_um, abs=0.005 * units)
