"""Sizing of the primitives' example instances."""
from __future__ import annotations

import math
from dataclasses import dataclass

from tekmatchcell.describe import DiffPair, Mirror, Mos, Ring, Side
from tekmatchcell.primitives import diffpair, mimarray, mirror, mirrorpair, resarray, switch
from tekmatchcell.units import Current, Length, nm, ua

# Gate-voltage mismatch constants, from `make avt`
A_VGS_MV_UM = {"nfet": 3.9, "pfet": 6.4}

# Square-law estimates for sizing only; the benches judge the result.
KP_UA_PER_V2 = {"nfet": 270.0, "pfet": 70.0}
RING = {"width": nm(290), "clearance": nm(300)}


@dataclass(frozen=True)
class MirrorTarget:
    name: str
    kind: str
    ratio: int
    i_in: Current
    gm_over_id: float        # 1/V
    sigma_pct: float         # one-sigma ratio mismatch aimed at
    rail: str


def unit_size(target: MirrorTarget) -> tuple[Length, Length]:
    """(finger width, gate length) of one unit."""
    sigma = target.sigma_pct / 100
    area_um2 = (target.gm_over_id * A_VGS_MV_UM[target.kind] * 1e-3 / sigma) ** 2 * (1 + 1 / target.ratio)
    vov = 2 / target.gm_over_id
    w_over_l = 2 * target.i_in.a / (KP_UA_PER_V2[target.kind] * 1e-6 * vov ** 2)
    w_um, l_um = math.sqrt(area_um2 * w_over_l), math.sqrt(area_um2 / w_over_l)
    fingers = 2 * mirror.pairs_per_unit(target.ratio)
    finger_nm = max(420, 5 * round(w_um * 1000 / fingers / 5))
    l_nm = max(150, 10 * round(l_um * 1000 / 10))
    return nm(finger_nm), nm(l_nm)


def describe(target: MirrorTarget) -> Mirror:
    w, l = unit_size(target)
    return mirror.describe(target.name, Mos(target.kind, w, l), target.ratio,
                           Ring(RING["width"], RING["clearance"], target.rail), dummies=1,
                           pin_side=Side.NORTH)


# Mirrors: nfet 1:3 and pfet 1:1
TARGETS = (
    MirrorTarget("nmirror3", "nfet", 3, ua(25), gm_over_id=8.0, sigma_pct=0.5, rail="vss"),
    MirrorTarget("pmirror1", "pfet", 1, ua(50), gm_over_id=8.0, sigma_pct=0.5, rail="vdd"),
)
# Input currents of the mirror bench
BENCH_CURRENTS = {t.name: t.i_in for t in TARGETS}



@dataclass(frozen=True)
class PairTarget:
    name: str
    kind: str
    i_tail: Current
    gm_over_id: float        # 1/V, each device at half the tail current
    sigma_mv: float          # one-sigma input offset aimed at
    body: str


def pair_size(target: PairTarget) -> tuple[Length, Length, int]:
    """(finger width, gate length, pairs a device) of the diff pair."""
    area_um2 = 2 * (A_VGS_MV_UM[target.kind] / target.sigma_mv) ** 2
    vov = 2 / target.gm_over_id
    w_over_l = 2 * (target.i_tail.a / 2) / (KP_UA_PER_V2[target.kind] * 1e-6 * vov ** 2)
    w_um, l_um = math.sqrt(area_um2 * w_over_l), math.sqrt(area_um2 / w_over_l)
    pairs = 2                                   # ABBA
    finger_nm = max(420, 5 * round(w_um * 1000 / (2 * pairs) / 5))
    l_nm = max(150, 10 * round(l_um * 1000 / 10))
    return nm(finger_nm), nm(l_nm), pairs


def describe_pair(target: PairTarget) -> DiffPair:
    w, l, pairs = pair_size(target)
    return diffpair.describe(target.name, Mos(target.kind, w, l), pairs,
                             Ring(RING["width"], RING["clearance"], target.body), dummies=1,
                             pin_side=Side.NORTH)


# Diff pair: 0.9 mV aimed at, a third of the stretch row's 3 mV at 3 sigma
PAIR_TARGETS = (PairTarget("ndiffpair", "nfet", ua(20), gm_over_id=12.0, sigma_mv=0.9, body="vss"),)
BENCH_TAIL_CURRENTS = {t.name: t.i_tail for t in PAIR_TARGETS}

# Standard pfet pair shaped as the detector's servo pair (doc/power_detector.rst)
PFET_PAIRS = (diffpair.describe("pdiffpair", Mos("pfet", nm(5000), nm(1000)), 2,
                                Ring(RING["width"], RING["clearance"], "vdd"), dummies=1, pin_side=Side.NORTH),)

# Resistor pair (mismatch in doc/primitives.rst)
RESARRAYS = (resarray.describe("rpair", nm(1000), nm(10000), 4, 4, Ring(nm(290), nm(450), "vss")),)

# Switch device example: 8 fingers of 5 um by 0.15 um, 18 kohm resistors
SWITCHES = (switch.describe("nswitch", Mos("nfet", nm(5000), nm(150)), 8,
                            r_gate=(nm(1000), nm(10000)), r_body=(nm(1000), nm(10000))),)

# MIM pair in the arrangement of the detector's Cf/Cf', ABBA over BAAB in a ring of dummies
MIMARRAYS = (mimarray.describe("mimpair", nm(5000), nm(5000), 4, Ring(nm(290), nm(300), "vss")),)

# Mirror pair shaped as the detector's MP2/MP3 and MP2'/MP3': 1:4, two single-finger units
# of 0.44 by 0.5 um in each diode, a 5 by 4 common-centroid array
MIRROR_PAIRS = (mirrorpair.describe("pmirrorpair", Mos("pfet", nm(440), nm(500)), 1, 4, 2,
                                    Ring(RING["width"], RING["clearance"], "vdd"),
                                    ("in_a", "out_a", "in_b", "out_b")),)

CELLS = (tuple(describe(t) for t in TARGETS) + tuple(describe_pair(t) for t in PAIR_TARGETS)
         + PFET_PAIRS + RESARRAYS + SWITCHES + MIMARRAYS + MIRROR_PAIRS)

if __name__ == "__main__":
    for target, cell in zip(TARGETS, CELLS):
        print(f"{cell.name}: {cell.device.kind} 1:{cell.ratio}, finger w = {cell.device.w.nm} nm, "
              f"l = {cell.device.l.nm} nm, {2 * cell.pairs_per_unit} fingers a unit, "
              f"order {''.join(cell.order)}, i_in = {target.i_in.ua:g} uA")
    for cell in RESARRAYS:
        print(f"{cell.name}: res_xhigh_po units {cell.w.nm} nm by {cell.l.nm} nm, A {cell.units_a} "
              f"and B {cell.units_b} in series, order {''.join(cell.order)}")
    for target, cell in zip(PAIR_TARGETS, CELLS[len(TARGETS):]):
        print(f"{cell.name}: {cell.device.kind} pair, finger w = {cell.device.w.nm} nm, "
              f"l = {cell.device.l.nm} nm, {2 * cell.pairs_per_device} fingers a device, "
              f"order {''.join(cell.order)}, i_tail = {target.i_tail.ua:g} uA")
