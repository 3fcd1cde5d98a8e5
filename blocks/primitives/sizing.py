"""Sizing of the primitives' signed-off example instances.

Specification (shared architecture, section 1.3): mirror ratio error after extraction
<= 1.0 % at every corner (binding); mirror mismatch, 3 sigma of 40 samples, within
+-2 % (stretch); diff pair systematic offset within +-0.5 mV (binding) and its mismatch,
3 sigma of 40 samples, within +-3 mV (stretch).

Method. Each unit device is sized from three targets: its current, its gm/Id, and the
ratio mismatch that the stretch row allows, with margin.
- Mismatch: sigma(dI/I) = (gm/Id) * A_VGS * sqrt(1/A_diode + 1/A_output), A the gate area
  of a unit; the output of a 1:N mirror has N units, so the bracket is (1 + 1/N) / A_unit.
  A diff pair's input offset is sigma(dVgs) = A_VGS * sqrt(2 / A_device).
- Current density: square law, W/L = 2 * Id / (KP * Vov^2) with Vov = 2 / (gm/Id).
- Gate area and W/L give W and L; each unit's width is split over 2 * pairs_per_unit
  fingers; L rounds to 10 nm and the finger width to the 5 nm grid.

A_VGS is the gate-voltage mismatch constant of a pair at equal current. It comes from the
run `make avt` (blocks/primitives/avt): 48 fixed-seed samples of a W = L = 2 um pair at
10 uA, tt mismatch models, 27 C: sigma(dVgs) = 2.77 mV (nfet) and 4.54 mV (pfet), so
A_VGS = sigma * sqrt(W*L / 2) = 3.9 mV*um (nfet) and 6.4 mV*um (pfet). KP is a
square-law estimate for the sizing only (nfet 270 uA/V^2, pfet 70 uA/V^2); the mirror
bench, not this estimate, judges the result.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from tekmatchcell.describe import DiffPair, Mirror, Mos, Ring, Side
from tekmatchcell.primitives import diffpair, mimarray, mirror, resarray, switch
from tekmatchcell.units import Current, Length, nm, ua

A_VGS_MV_UM = {"nfet": 3.9, "pfet": 6.4}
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


# The signed-off instances: an nfet 1:3 mirror, and a pfet 1:1 mirror shaped as the power
# detector's MP2/MP3 (shared architecture, section 2), at the detector's branch current.
TARGETS = (
    MirrorTarget("nmirror3", "nfet", 3, ua(25), gm_over_id=8.0, sigma_pct=0.5, rail="vss"),
    MirrorTarget("pmirror1", "pfet", 1, ua(50), gm_over_id=8.0, sigma_pct=0.5, rail="vdd"),
)
# Input currents of the benches, in the order of TARGETS (benches/mirror.sp uses them).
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


# An nfet input pair at 20 uA of tail current: the stretch row allows 3 mV at 3 sigma, so
# one sigma of 0.9 mV is aimed at.
PAIR_TARGETS = (PairTarget("ndiffpair", "nfet", ua(20), gm_over_id=12.0, sigma_mv=0.9, body="vss"),)
BENCH_TAIL_CURRENTS = {t.name: t.i_tail for t in PAIR_TARGETS}

# A matched res_xhigh_po pair shaped as the detector's Rout/Rout': two resistors of four
# 1 um x 10 um units each in series, ABABBABA (the resarray bench's run at tt, 27 C, gave
# 72.2 kohm a resistor, 18 kohm a unit). The
# width is none of the kit's fixed widths, so Magic extracts the generic
# sky130_fd_pr__res_xhigh_po. Mismatch: the kit's models give a unit sigma of
# 4.64 % / sqrt(w * l) = 1.47 %; four in series 0.73 %, a ratio of two such 1.04 %
# (3 sigma 3.1 %). The stretch row's 0.5 % at 3 sigma would need about 1500 um^2 a
# resistor; this example does not aim at it.
RESARRAYS = (resarray.describe("rpair", nm(1000), nm(10000), 4, 4, Ring(nm(290), nm(450), "vss")),)

# The switch device primitive's example: 8 fingers of 5 um by 0.15 um (40 um) in a deep
# n-well isolated p-well; 18 kohm gate and body resistors (1 um by 10 um of res_xhigh_po,
# the resarray bench's unit). The SPDT switch sizes its own devices from this primitive.
SWITCHES = (switch.describe("nswitch", Mos("nfet", nm(5000), nm(150)), 8,
                            r_gate=(nm(1000), nm(10000)), r_body=(nm(1000), nm(10000))),)

# A matched MIM pair shaped as the detector's Cf/Cf': two capacitors of four 5 um x 5 um
# units each (about 240 fF), 2-D common-centroid ABBA over BAAB inside one ring of dummy
# units. Mismatch: the kit's model gives each unit sigma(dC/C) = sw_mm_cmim / sqrt(area),
# sw_mm_cmim = 0.47 % um, so 0.094 % a 25 um^2 unit, 0.047 % a four-unit capacitor and
# 0.066 % on the ratio (3 sigma 0.20 %, under the stretch row's 0.3 %). The match bench's
# 40 samples gave sigma 0.066 % (signoff run of 2026-12-20).
MIMARRAYS = (mimarray.describe("mimpair", nm(5000), nm(5000), 4, Ring(nm(290), nm(300), "vss")),)

CELLS = (tuple(describe(t) for t in TARGETS) + tuple(describe_pair(t) for t in PAIR_TARGETS)
         + RESARRAYS + SWITCHES + MIMARRAYS)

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
