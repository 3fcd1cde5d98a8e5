"""Sizing of the power detector."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

from tekmatchcell.describe import Capacitor, DrainTarget, Mirror, Mos, PowerDetector, Resistor, Ring, TargetNetwork
from tekmatchcell.primitives import diffpair, mimarray, mirror, mirrorpair, resarray
from tekmatchcell.units import Length, nm

from blocks.primitives.sizing import A_VGS_MV_UM, KP_UA_PER_V2

F_RF_HZ = 2.4e9
VDD_V = 1.8

# Kit figures used by the sizing (doc/power_detector.rst, "Sizing")
SHEET_OHM = 2070.0                  # res_xhigh_po at 2 um width, tt, 27 C
MIM_F_PER_UM2 = 2.0e-15             # cap_mim_m3_1 area capacitance, tt
MIM_DW_UM = 0.15                    # drawn to electrical width and length
COX_F_PER_UM2 = 8.0e-15             # 1.8 V gate oxide, for Cg
RES_MISMATCH_PCT_UM = 4.64          # sigma(dR/R) * sqrt(w l) of res_xhigh_po
WEAK_INVERSION_GM_ID = 28.0         # 1/V, the most that gm/Id reaches, 1 / (n kT/q)

# The target's diode node at tt: 32 pfet units of 2 by 0.5 um on 240 um of 1 um wide
# res_xhigh_po (blocks/power_detector/target_network.sp, doc/power_detector.rst, "Servo target")
DIODE_NODE_V = 0.981                # at 27 C
DIODE_NODE_RISE_V_PER_K = 2.04e-3   # its mean slope from -40 to 125 C
TARGET_RES_W_UM = 1.0
# Longest unit of the target's resistors. Each unit is one nonlinear resistor model in every
# simulation, so fewer, longer units run faster: 60 um units made the sweep 55 % slower.
TARGET_UNIT_MAX_UM = 120.0
REFERENCE_VSG_V = 1.0               # the tail reference's pfet diode, an estimate (the tail gets 3.7 to 9.5 uA)

# Corner factors of R and C over tt, from the model (doc/power_detector.rst, "Sizing")
CONDITIONS = [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
R_FACTOR = {"tt": 1.0, "ss": 1.150, "ff": 0.850}
C_FACTOR = {"tt": 1.0, "ss": 1.115, "ff": 0.890}

RING = Ring(nm(290), nm(300), "vss")
NWELL_RING = Ring(nm(290), nm(300), "vdd")
RES_RING = Ring(nm(290), nm(450), "vss")      # a resistor array's tap keeps poly.9 from its bodies


@dataclass(frozen=True)
class Targets:
    """What the sizing starts from; every size below follows from these."""
    vq_fraction: float = 0.5687         # quiescent output over VDD at 27 C, the servo's target
    mirror_ratio: int = 4               # MP3 over MP2
    r_out_ohm: float = 10e3
    tau_out_s: float = 3e-9             # Rout Cf
    gate_tau_fraction: float = 0.85     # Rb (Cc + Cg) over Rout Cf
    l_rectifier_um: float = 0.3
    gm_id_rectifier: float = 41.1       # 1/V, MN1 at its quiescent current, square law
    rectifier_pairs: int = 4            # finger pairs of MN1, ABBA with MN1'
    gm_id_diode: float = 3.1            # 1/V, MP2: a large Vsg pulls MN1 toward triode
    l_diode_um: float = 0.5
    diode_units: int = 2
    target_rise_v_per_k: float = 1.67e-3  # of the target, and so of Vq
    target_diode_units: int = 32
    target_load_um: float = 240.0       # diode to vss, 1 um wide
    target_link_um: float = 122.0       # vtarget to the diode's node; sets the network's current
    amplifier_tail_a: float = 8e-6       # and the reference's current, 1:1
    bypass_f: float = 10e-12
    coupling_ohm: float = 133.0         # reactance of Cc at 2.4 GHz


def rounded(value_um: float, step_nm: int = 5, least_nm: int = 0, up: bool = False) -> Length:
    steps = value_um * 1000 / step_nm
    return nm(max(least_nm, step_nm * (math.ceil(steps) if up else round(steps))))


def mim_side_um(c_f: float) -> float:
    """Side of a square cap_mim_m3_1 of capacitance c_f at tt."""
    return math.sqrt(c_f / MIM_F_PER_UM2) - MIM_DW_UM


def mim_f(side: Length, units: int = 1) -> float:
    return units * MIM_F_PER_UM2 * (side.um + MIM_DW_UM) ** 2


@dataclass(frozen=True)
class Sized:
    cell: PowerDetector
    i_q_a: float                 # MN1's quiescent current at tt
    r_out_ohm: float
    c_f_f: float
    c_c_f: float
    c_g_f: float
    r_b_ohm: float


def size(targets: Targets = Targets()) -> Sized:
    t = targets
    vq = t.vq_fraction * VDD_V
    i_q = vq / (t.mirror_ratio * t.r_out_ohm)

    # MN1: square law at the gm/Id aimed at
    vov = 2 / t.gm_id_rectifier
    w_l = 2 * i_q / (KP_UA_PER_V2["nfet"] * 1e-6 * vov ** 2)
    pairs = t.rectifier_pairs
    finger = rounded(w_l * t.l_rectifier_um / (2 * pairs), least_nm=420)
    rectifier = diffpair.describe("rectifier", Mos("nfet", finger, rounded(t.l_rectifier_um, 10)), pairs, RING)
    rectifier = _renamed(rectifier, inp="rfgate", inn="refgate", outn="mirror", outp="refmirror", tail="vss")

    # MP2 and MP3: the diode's W/L from its gm/Id, split over its units
    vov_p = 2 / t.gm_id_diode
    w_l_p = 2 * i_q / (KP_UA_PER_V2["pfet"] * 1e-6 * vov_p ** 2) / t.diode_units
    unit_w = max(0.42, w_l_p * t.l_diode_um)
    unit = Mos("pfet", rounded(unit_w), rounded(unit_w / w_l_p, 10))
    mirrors = mirrorpair.describe("mirrors", unit, 1, t.mirror_ratio, t.diode_units, NWELL_RING,
                                  ("mirror", "vdet", "refmirror", "vref"))

    # Rout and Rout': two units each, ABBA
    r_unit = t.r_out_ohm / 2
    load = resarray.describe("load", nm(2000), rounded(r_unit / SHEET_OHM * 2), 2, 2, RES_RING)
    load = _renamed(load, pa="vdet", na="vss", pb="vref", nb="vss")

    # Cf and Cf': Rout Cf = tau_out
    c_f = t.tau_out_s / t.r_out_ohm
    cf_side = rounded(mim_side_um(c_f / 4))
    filt = mimarray.describe("filter", cf_side, cf_side, 4, RING)
    filt = _renamed(filt, top_a="vdet", top_b="vref", bottom="vss")

    # Cc: its reactance at 2.4 GHz
    c_c = 1 / (2 * math.pi * F_RF_HZ * t.coupling_ohm)
    cc_side = rounded(mim_side_um(c_c), up=True)
    coupling = Capacitor("coupling", cc_side, cc_side, 1, "rfin", "rfgate")
    # Cc' has MN1''s gate on its bottom plate, as Cc has MN1's, so both gates see the plate's
    # parasitics alike
    replica_coupling = Capacitor("replica_coupling", cc_side, cc_side, 1, "vss", "refgate")

    # Rb and Rb': Rb (Cc + Cg) a fraction of Rout Cf
    c_g = COX_F_PER_UM2 * rectifier.device.w.um * 2 * pairs * rectifier.device.l.um
    r_b = t.gate_tau_fraction * t.tau_out_s / (mim_f(cc_side) + c_g)
    gate_bias = resarray.describe("gate_bias", nm(2000), rounded(r_b / 2 / SHEET_OHM * 2), 2, 2, RES_RING)
    gate_bias = _renamed(gate_bias, pa="vbias", na="rfgate", pb="vbias", nb="refgate")

    # Servo: target network, pfet pair, nfet load, pfet tail from a resistor reference
    target = target_network(t)
    # The servo's pair is low-threshold: the target sits near 1 V, and a standard pfet's Vsg
    # (1.13 V at 1 uA for 8 by 1 um at ss, -40 C) would leave the tail no headroom under 1.8 V
    amplifier = diffpair.describe("amplifier", Mos("pfet_lvt", nm(5000), nm(1000)), 2, NWELL_RING)
    amplifier = _renamed(amplifier, inp="vtarget", inn="vref", outn="ota", outp="vbias", tail="tail")
    amplifier_load, current_reference, reference_resistor, bypass = servo_bias(t.amplifier_tail_a, 1, t.bypass_f)

    cell = PowerDetector("power_detector", rectifier, mirrors, load, filt, coupling, replica_coupling,
                         gate_bias, target, amplifier, amplifier_load, current_reference,
                         reference_resistor, bypass)
    return Sized(cell, i_q, 2 * SHEET_OHM * load.l.um / load.w.um, 4 * mim_f(cf_side), mim_f(cc_side), c_g,
                 2 * SHEET_OHM * gate_bias.l.um / gate_bias.w.um)


def servo_bias(tail_a: float, ratio: int, bypass_f: float) -> tuple[Mirror, Mirror, Resistor, Capacitor]:
    """The servo's nfet mirror load on ota and vbias, its pfet tail mirror of 1:ratio, the
    tail reference's resistor from pbias to vss, and Cbyp on vbias."""
    load = _renamed(mirror.describe("amplifier_load", Mos("nfet", nm(1000), nm(2000)), 1, RING),
                    diode_net="ota", output_net="vbias")
    tail = _renamed(mirror.describe("current_reference", Mos("pfet", nm(5000), nm(1000)), ratio, NWELL_RING),
                    diode_net="pbias", output_net="tail")
    r_ref = (VDD_V - REFERENCE_VSG_V) / (tail_a / ratio)
    resistor = target_resistor("reference_resistor", r_ref / SHEET_OHM * TARGET_RES_W_UM, "pbias", "vss")
    side = rounded(mim_side_um(bypass_f))
    return load, tail, resistor, Capacitor("bypass", side, side, 1, "vbias", "vss")


def target_shares(targets: Targets) -> dict[str, float]:
    """Each resistor's share of the conductance at vtarget, from the hand model
    vtarget = share_upper VDD + share_link V(diode), whose slope is share_link times the
    diode node's."""
    link = targets.target_rise_v_per_k / DIODE_NODE_RISE_V_PER_K
    upper = (targets.vq_fraction * VDD_V - link * DIODE_NODE_V) / VDD_V
    shares = {"upper": upper, "link": link, "lower": 1 - upper - link}
    if min(shares.values()) <= 0:
        raise ValueError(f"no target network gives {targets.vq_fraction * VDD_V:.3f} V rising "
                         f"{targets.target_rise_v_per_k * 1e3:g} mV/K: shares {shares}")
    return shares


def target_resistor(name: str, length_um: float, p: str, n: str, apart: bool = False) -> Resistor:
    """Units of at most TARGET_UNIT_MAX_UM in series. With apart set, an odd count, so that
    the two heads lie at opposite ends of the row: a narrow row has no room for two drops."""
    units = math.ceil(length_um / TARGET_UNIT_MAX_UM)
    if apart and units % 2 == 0:
        units += 1
    return Resistor(name, rounded(TARGET_RES_W_UM), rounded(length_um / units), units, p, n, "vss")


def target_network(targets: Targets) -> TargetNetwork:
    shares = target_shares(targets)
    total_per_um = 1 / (targets.target_link_um * shares["link"])
    lengths = {name: 1 / (share * total_per_um) for name, share in shares.items()}
    return TargetNetwork(
        "target", Mos("pfet", nm(2000), nm(500)), targets.target_diode_units, NWELL_RING,
        target_resistor("target_load", targets.target_load_um, "diode", "vss"),
        target_resistor("target_upper", lengths["upper"], "vdd", "vtarget"),
        target_resistor("target_link", lengths["link"], "vtarget", "diode", apart=True),
        target_resistor("target_lower", lengths["lower"], "vtarget", "vss"))


def resistor_ohm(resistor: Resistor) -> float:
    return SHEET_OHM * resistor.units * resistor.l.um / resistor.w.um


def _renamed(cell, **nets):
    return replace(cell, **nets)


@dataclass(frozen=True)
class Predicted:
    """The sizing's estimates at one condition."""
    process: str
    temp: float
    vq_v: float
    tau_out_s: float
    tau_gate_s: float
    power_w: float
    sigma_offset_v: float
    faulted_offset_v: float      # abs(0.1 Vq) + 3 sigma, one replica pfet 10 % wider


def sigma_parts(sized: Sized, targets: Targets = Targets()) -> dict[str, float]:
    """Relative current mismatch of main against replica, one sigma, by group."""
    c = sized.cell
    rect = c.rectifier.device
    area_n = rect.w.um * rect.l.um * 2 * c.rectifier.pairs_per_device
    unit = c.mirrors.device
    area_diode = unit.w.um * unit.l.um * c.mirrors.diode_units
    area_output = area_diode * c.mirrors.ratio
    area_r = c.load.w.um * c.load.l.um * c.load.units_a
    return {
        "MN1": min(targets.gm_id_rectifier, WEAK_INVERSION_GM_ID) * A_VGS_MV_UM["nfet"] * 1e-3 * math.sqrt(2 / area_n),
        "MP2": targets.gm_id_diode * A_VGS_MV_UM["pfet"] * 1e-3 * math.sqrt(2 / area_diode),
        "MP3": targets.gm_id_diode * A_VGS_MV_UM["pfet"] * 1e-3 * math.sqrt(2 / area_output),
        "Rout": RES_MISMATCH_PCT_UM / 100 * math.sqrt(2 / area_r),
    }


def tau_max_s(sized: Sized) -> float:
    """The slowest time constant, Rout Cf or Rb (Cc + Cg), at ss with high R and C."""
    r, c = R_FACTOR["ss"], C_FACTOR["ss"]
    return max(r * sized.r_out_ohm * c * sized.c_f_f, r * sized.r_b_ohm * (c * sized.c_c_f + sized.c_g_f))


def point_cycles(sized: Sized) -> int:
    """RF cycles of one sweep point: ten tau_max to settle, then the 20-cycle window."""
    return math.ceil(10 * tau_max_s(sized) * F_RF_HZ) + 20


def predict(sized: Sized, targets: Targets = Targets()) -> list[Predicted]:
    relative = math.sqrt(sum(s * s for s in sigma_parts(sized, targets).values()))
    network = sized.cell.target
    rows = []
    for process, temp in CONDITIONS:
        r, c = R_FACTOR[process], C_FACTOR[process]
        vq = vq_at(targets, temp)
        sigma = vq * relative
        v_diode = DIODE_NODE_V + DIODE_NODE_RISE_V_PER_K * (temp - 27)
        i_target = (v_diode / resistor_ohm(network.load) + (VDD_V - vq) / resistor_ohm(network.upper)
                    - (vq - v_diode) / resistor_ohm(network.link)) / r
        i_branch = vq / (targets.mirror_ratio * sized.r_out_ohm * r) * (1 + targets.mirror_ratio)
        i_total = 2 * i_branch + i_target + 2 * targets.amplifier_tail_a
        rows.append(Predicted(process, temp, vq, r * sized.r_out_ohm * c * sized.c_f_f,
                              r * sized.r_b_ohm * (c * sized.c_c_f + sized.c_g_f), VDD_V * i_total,
                              sigma, abs(0.1 * vq) + 3 * sigma))
    return rows


def vq_at(targets: Targets, temp: float) -> float:
    """The servo's target, and so Vq, at a temperature; process moves it by under 8 mV."""
    return targets.vq_fraction * VDD_V + targets.target_rise_v_per_k * (temp - 27)


def bias_bounds(sized: Sized, targets: Targets = Targets()) -> tuple[tuple[float, float], tuple[float, float]]:
    """Bounds of Vref (V) and of the supply current (uA) of a working bias with RF off, at
    any condition and sample. A dead or starved bias puts Vref near 0 V, or the current
    far below the quiescent draw of both branches."""
    rows = predict(sized, targets)
    currents = [p.power_w / VDD_V * 1e6 for p in rows]
    return ((0.9 * min(p.vq_v for p in rows), 1.1 * max(p.vq_v for p in rows)),
            (0.5 * min(currents), 1.5 * max(currents)))


# Low-Vq design with a held drain (doc/power_detector.rst, "Redesign for the offset")
#
# The mirror node, MN1's drain, carries the compression: as the rectified current rises,
# MP2's Vsg grows and pulls the drain toward vss until MN1 leaves saturation. The servo
# holds the replica's drain at a share of VDD, so Iq follows the pfet and the drain stays
# where the compression needs it. Vq near 0.1 V keeps the offset, Vq times the relative
# mismatch of the two paths, within a few mV.

# res_xhigh_po of the kit at tt, 27 C: two heads of 188.2 ohm um / (weff + 1.41 um) and a
# body of 2000 ohm a square, with weff = w - 0.056 um and leff = l - 0.0592 um
HEAD_OHM_UM = 188.2
XHIGH_SHEET_OHM = 2000.0
XHIGH_DW_UM = 0.056
XHIGH_DL_UM = 0.0592
HEAD_WIDTH_UM = 1.41
# Weak inversion of MN1 at each temperature: gm/Id = 1 / (n kT/q), n = 1.3
SLOPE_FACTOR = 1.3
# MN1's drain junction and gate overlap on the mirror node, for each um of its width
DRAIN_F_PER_UM = 0.5e-15
OFFSET_CONDITIONS = [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 125)]


@dataclass(frozen=True)
class HeldDrainTargets:
    """What the low-Vq design starts from; every size below follows from these."""
    drain_v: float = 0.145              # the replica's mirror node at 1.8 V, the servo's target
    i_q_a: float = 42.67e-6             # MN1's quiescent current at tt, 27 C, set by MP2 at that drain
    vq_v: float = 0.073                 # quiescent output at tt, 27 C
    mirror_ratio: int = 2
    diode_units: int = 2
    gm_id_diode: float = 3.1            # 1/V, MP2 at Iq: about 0.65 V of overdrive
    l_diode_um: float = 2.0             # long units: the mirrors' share of the mismatch
    sigma_rectifier: float = 0.0182     # MN1 against MN1' by the area law at gm/Id 28
    l_rectifier_um: float = 0.3
    rectifier_finger_um: float = 6.0
    sigma_load: float = 0.00283         # Rout against Rout'
    load_units: int = 2                 # a side, in series
    filter_f: float = 3.4e-12           # Cf: the RF ripple on vdet
    coupling_ohm: float = 33.2          # reactance of Cc at 2.4 GHz
    gate_tau_fraction: float = 0.95     # Rb (Cc + Cg) over Rout Cf
    gate_bias_w_um: float = 4.0
    divider_a: float = 5.4e-6           # current of the drain target's divider
    divider_w_um: float = 2.0
    amplifier_tail_a: float = 40e-6     # charges Cbyp within the benches' start-up time
    reference_ratio: int = 4            # tail over the reference branch
    bypass_f: float = 30e-12            # keeps the RF steps of the sweep off vbias


def xhigh_po_ohm(w_um: float, l_um: float) -> float:
    """One res_xhigh_po piece at tt, 27 C, by the kit's head and body terms."""
    weff = w_um - XHIGH_DW_UM
    return 2 * HEAD_OHM_UM / (weff + HEAD_WIDTH_UM) + XHIGH_SHEET_OHM * (l_um - XHIGH_DL_UM) / weff


def xhigh_po_length_um(r_ohm: float, w_um: float) -> float:
    """Body length of a piece of width w_um and resistance r_ohm."""
    weff = w_um - XHIGH_DW_UM
    return (r_ohm - 2 * HEAD_OHM_UM / (weff + HEAD_WIDTH_UM)) * weff / XHIGH_SHEET_OHM + XHIGH_DL_UM


def xhigh_po_piece(r_ohm: float, area_um2: float) -> tuple[float, float]:
    """(w, l) of a piece with resistance r_ohm and body area w l = area_um2, by bisection on w."""
    low, high = 0.5, 1000.0
    for _ in range(80):
        w = (low + high) / 2
        if w * xhigh_po_length_um(r_ohm, w) > area_um2:
            high = w
        else:
            low = w
    return w, xhigh_po_length_um(r_ohm, w)


@dataclass(frozen=True)
class HeldDrainSized:
    cell: PowerDetector
    targets: HeldDrainTargets
    r_out_ohm: float
    c_f_f: float
    c_c_f: float
    c_g_f: float
    r_b_ohm: float
    c_mirror_f: float            # the mirror node: MP2 and MP3 gates, MN1's drain and overlap
    r_upper_ohm: float
    r_lower_ohm: float
    r_reference_ohm: float


def size_held_drain(targets: HeldDrainTargets = HeldDrainTargets()) -> HeldDrainSized:
    t = targets

    # MN1: the area that gives its share of the offset, in fingers of the width aimed at
    area_n = 2 * (WEAK_INVERSION_GM_ID * A_VGS_MV_UM["nfet"] * 1e-3 / t.sigma_rectifier) ** 2
    width_n = area_n / t.l_rectifier_um
    pairs = max(1, round(width_n / (2 * t.rectifier_finger_um)))
    finger = rounded(width_n / (2 * pairs))
    rectifier = diffpair.describe("rectifier", Mos("nfet", finger, rounded(t.l_rectifier_um, 10)), pairs, RING)
    rectifier = _renamed(rectifier, inp="rfgate", inn="refgate", outn="mirror", outp="refmirror", tail="vss")

    # MP2 and MP3: the diode's W/L from its gm/Id, at the long unit length
    vov_p = 2 / t.gm_id_diode
    w_l_p = 2 * t.i_q_a / (KP_UA_PER_V2["pfet"] * 1e-6 * vov_p ** 2) / t.diode_units
    unit = Mos("pfet", rounded(w_l_p * t.l_diode_um), rounded(t.l_diode_um, 10))
    mirrors = mirrorpair.describe("mirrors", unit, 1, t.mirror_ratio, t.diode_units, NWELL_RING,
                                  ("mirror", "vdet", "refmirror", "vref"))

    # Rout and Rout': Vq over M Iq, in the area of their share of the offset
    r_out = t.vq_v / (t.mirror_ratio * t.i_q_a)
    area_r = 2 * (RES_MISMATCH_PCT_UM / 100 / t.sigma_load) ** 2
    w_r, l_r = xhigh_po_piece(r_out / t.load_units, area_r / t.load_units)
    load = resarray.describe("load", rounded(w_r), rounded(l_r), t.load_units, t.load_units, RES_RING)
    load = _renamed(load, pa="vdet", na="vss", pb="vref", nb="vss")

    # Cf and Cf', four units each
    cf_side = rounded(mim_side_um(t.filter_f / 4))
    filt = _renamed(mimarray.describe("filter", cf_side, cf_side, 4, RING), top_a="vdet", top_b="vref", bottom="vss")

    # Cc and Cc'
    c_c = 1 / (2 * math.pi * F_RF_HZ * t.coupling_ohm)
    cc_side = rounded(mim_side_um(c_c), up=True)
    coupling = Capacitor("coupling", cc_side, cc_side, 1, "rfin", "rfgate")
    replica_coupling = Capacitor("replica_coupling", cc_side, cc_side, 1, "vss", "refgate")

    # Rb and Rb': Rb (Cc + Cg) a fraction of Rout Cf, two units a side
    r_out_drawn = t.load_units * xhigh_po_ohm(load.w.um, load.l.um)
    c_f = 4 * mim_f(cf_side)
    c_g = COX_F_PER_UM2 * rectifier.device.w.um * 2 * pairs * rectifier.device.l.um
    r_b = t.gate_tau_fraction * r_out_drawn * c_f / (mim_f(cc_side) + c_g)
    rb_l = xhigh_po_length_um(r_b / 2, t.gate_bias_w_um)
    gate_bias = resarray.describe("gate_bias", rounded(t.gate_bias_w_um), rounded(rb_l), 2, 2, RES_RING)
    gate_bias = _renamed(gate_bias, pa="vbias", na="rfgate", pb="vbias", nb="refgate")

    # Drain target: a share of VDD; upper in units of at most TARGET_UNIT_MAX_UM
    r_total = VDD_V / t.divider_a
    r_lower = r_total * t.drain_v / VDD_V
    upper_units = math.ceil(xhigh_po_length_um(r_total - r_lower, t.divider_w_um) / TARGET_UNIT_MAX_UM)
    upper_l = xhigh_po_length_um((r_total - r_lower) / upper_units, t.divider_w_um)
    upper = Resistor("target_upper", rounded(t.divider_w_um), rounded(upper_l), upper_units, "vdd", "vtarget", "vss")
    r_upper = upper_units * xhigh_po_ohm(upper.w.um, upper.l.um)
    # lower from the drawn upper, so that the share holds after rounding
    r_lower = r_upper * t.drain_v / (VDD_V - t.drain_v)
    lower = Resistor("target_lower", rounded(t.divider_w_um), rounded(xhigh_po_length_um(r_lower, t.divider_w_um)),
                     1, "vtarget", "vss", "vss")
    target = DrainTarget("target", upper, lower)

    # Servo: standard pfet pair, sensing the replica's drain; nfet load; tail from a
    # resistor reference through a 1:reference_ratio mirror
    amplifier = diffpair.describe("amplifier", Mos("pfet", nm(5000), nm(1000)), 2, NWELL_RING)
    amplifier = _renamed(amplifier, inp="refmirror", inn="vtarget", outn="ota", outp="vbias", tail="tail")
    amplifier_load, current_reference, reference_resistor, bypass = servo_bias(
        t.amplifier_tail_a, t.reference_ratio, t.bypass_f)

    cell = PowerDetector("power_detector", rectifier, mirrors, load, filt, coupling, replica_coupling,
                         gate_bias, target, amplifier, amplifier_load, current_reference,
                         reference_resistor, bypass)
    c_mirror = (COX_F_PER_UM2 * unit.w.um * unit.l.um * t.diode_units * (1 + t.mirror_ratio)
                + DRAIN_F_PER_UM * rectifier.device.w.um * 2 * pairs)
    return HeldDrainSized(cell, t, r_out_drawn, c_f, mim_f(cc_side), c_g,
                          2 * xhigh_po_ohm(gate_bias.w.um, gate_bias.l.um), c_mirror, r_upper,
                          xhigh_po_ohm(lower.w.um, lower.l.um), resistor_ohm(reference_resistor))


def held_drain_tau_max_s(sized: HeldDrainSized) -> float:
    """The slowest time constant at ss with high R and C: Rout Cf, Rb (Cc + Cg), or the
    mirror node's C over MP2's gm. The mirror node's C is the gates of its ten units and
    MN1's drain; its gm is taken at 0.8 of Iq, since the held drain gives less current at
    ss."""
    t = sized.targets
    r, c = R_FACTOR["ss"], C_FACTOR["ss"]
    gm_diode = t.gm_id_diode * 0.8 * t.i_q_a
    return max(r * sized.r_out_ohm * c * sized.c_f_f, r * sized.r_b_ohm * (c * sized.c_c_f + sized.c_g_f),
               sized.c_mirror_f / gm_diode)


def held_drain_point_cycles(sized: HeldDrainSized) -> int:
    """RF cycles of one sweep point: ten tau_max to settle, then the 20-cycle window."""
    return math.ceil(10 * held_drain_tau_max_s(sized) * F_RF_HZ) + 20


def held_drain_slew_s(sized: HeldDrainSized, vdd_v: float = 1.62, vbias_v: float = 0.6) -> float:
    """Time for the tail to charge Cbyp to vbias at the low supply, the start-up's slew part.
    The tail follows the reference resistor's current, (VDD - Vsg) / Rref."""
    t = sized.targets
    tail = (vdd_v - REFERENCE_VSG_V) / sized.r_reference_ohm * t.reference_ratio
    return C_FACTOR["ss"] * t.bypass_f * vbias_v / tail


def held_drain_sigma_parts(sized: HeldDrainSized, temp: float) -> dict[str, float]:
    """Relative current mismatch of main against replica by the area law, one sigma, by
    group, at a temperature: MN1 at gm/Id = 1 / (n kT/q), at most the 28 per volt that
    the first core's runs reached."""
    c, t = sized.cell, sized.targets
    rect = c.rectifier.device
    area_n = rect.w.um * rect.l.um * 2 * c.rectifier.pairs_per_device
    unit = c.mirrors.device
    area_diode = unit.w.um * unit.l.um * c.mirrors.diode_units
    area_r = c.load.w.um * c.load.l.um * c.load.units_a
    gm_id_n = min(WEAK_INVERSION_GM_ID, 1 / (SLOPE_FACTOR * 8.617e-5 * (temp + 273.15)))
    return {
        "MN1": gm_id_n * A_VGS_MV_UM["nfet"] * 1e-3 * math.sqrt(2 / area_n),
        "mirrors": t.gm_id_diode * A_VGS_MV_UM["pfet"] * 1e-3 * math.sqrt(2 / area_diode + 2 / (area_diode * t.mirror_ratio)),
        "Rout": RES_MISMATCH_PCT_UM / 100 * math.sqrt(2 / area_r),
    }


def held_drain_bias_sigma_v(sized: HeldDrainSized) -> float:
    """One sigma of the held drain from the bias path: the servo pair's input offset and the
    divider's ratio. Both paths share it, so it moves Iq, not the offset."""
    c = sized.cell
    pair = c.amplifier.device
    area_pair = pair.w.um * pair.l.um * 2 * c.amplifier.pairs_per_device
    pair_v = A_VGS_MV_UM["pfet"] * 1e-3 * math.sqrt(2 / area_pair)
    upper, lower = c.target.upper, c.target.lower
    ratio = math.sqrt((RES_MISMATCH_PCT_UM / 100) ** 2 / (lower.w.um * lower.l.um * lower.units)
                      + (RES_MISMATCH_PCT_UM / 100) ** 2 / (upper.w.um * upper.l.um * upper.units))
    share_v = sized.targets.drain_v * ratio * (1 - sized.targets.drain_v / VDD_V)
    return math.hypot(pair_v, share_v)


HELD_DRAIN = size_held_drain()

# The design's quiescent output at each condition: the operating points of the sweep decks
# on the schematic (make redesign-nominal, signoff 1.6c, 2026-12-21). The servo holds the
# replica's drain, so Vq follows the pfet's law and has no closed form here.
HELD_DRAIN_VQ_V = {("tt", -40): 0.0636, ("tt", 27): 0.0694, ("tt", 125): 0.0778,
                   ("ss", -40): 0.0687, ("ss", 27): 0.0754, ("ss", 125): 0.0851,
                   ("ff", -40): 0.0575, ("ff", 27): 0.0623, ("ff", 125): 0.0695}
# y at -18 dBm, the fixed window's lower end, at the six offset conditions, mV (the same run)
HELD_DRAIN_Y18_MV = {("tt", -40): 26.28, ("tt", 125): 13.36, ("ss", -40): 29.62,
                     ("ss", 125): 15.29, ("ff", -40): 22.67, ("ff", 125): 11.33}
# Least and greatest mean supply current of the 40 offset samples over the six offset
# conditions, uA (ss, -40 C and ff, 125 C; the same run)
HELD_DRAIN_SUPPLY_UA = (245.0, 350.0)


@dataclass(frozen=True)
class OffsetBudget:
    """The offset budget at one condition in its ratio form:
    sigma(y0) / y(-18 dBm) = sigma_rel / (dI/Iq at -18 dBm)."""
    process: str
    temp: float
    sigma_rel: float             # area law, all groups
    sigma_v: float               # Vq sigma_rel
    rise: float                  # dI/Iq at -18 dBm, y(-18 dBm) / Vq
    ratio: float                 # sigma(y0) / y(-18 dBm)
    faulted_v: float             # abs(0.1 Vq) + 3 sigma, one replica pfet 10 % wider


def held_drain_budget(sized: HeldDrainSized) -> list[OffsetBudget]:
    rows = []
    for process, temp in OFFSET_CONDITIONS:
        sigma_rel = math.sqrt(sum(v * v for v in held_drain_sigma_parts(sized, temp).values()))
        vq = HELD_DRAIN_VQ_V[(process, temp)]
        y18 = HELD_DRAIN_Y18_MV[(process, temp)] * 1e-3
        rows.append(OffsetBudget(process, temp, sigma_rel, vq * sigma_rel, y18 / vq, vq * sigma_rel / y18,
                                 abs(0.1 * vq) + 3 * vq * sigma_rel))
    return rows


# Window of the drain target about drain_v at 1.8 V: the shifts at which a sweep row reaches
# its limit at tt, ss and ff, 125 C or ff, -40 and 27 C (make redesign-window, signoff 1.6c,
# 2026-12-21): mdp at ff, 125 C below, log error at ff, 27 C above
DRAIN_WINDOW_V = (-0.023, 0.014)
SUPPLY_STEP_V = 0.18                  # from 1.8 V to either end of 1.62 ... 1.98 V


def held_drain_window_use(sized: HeldDrainSized) -> dict[str, float]:
    """How much of the drain window each side takes: the bias path's 3 sigma plus the
    target's move with the supply (a share of VDD), against the room to each edge."""
    t = sized.targets
    use = 3 * held_drain_bias_sigma_v(sized) + t.drain_v / VDD_V * SUPPLY_STEP_V
    low, high = DRAIN_WINDOW_V
    return {"use_v": use, "room_below_v": -low, "room_above_v": high,
            "fits_below": use <= -low, "fits_above": use <= high}


def held_drain_vref_bounds(process: str, temp: float) -> tuple[float, float]:
    """Bounds of Vref (V) of a working bias with RF off at one condition: 10 % about that
    condition's Vq. The 40 samples spread by 2 to 3 % each way; a dead bias reads near 0 V,
    and one still starting fails the drift rows."""
    vq = HELD_DRAIN_VQ_V[(process, temp)]
    return 0.9 * vq, 1.1 * vq


def held_drain_supply_bounds() -> tuple[float, float]:
    """Bounds of the supply current (uA) with RF off at any condition and sample."""
    least, greatest = HELD_DRAIN_SUPPLY_UA
    return 0.8 * least, 1.2 * greatest


def held_drain_variants() -> dict[str, HeldDrainTargets]:
    """The design and the trials of its window: the drain target moved by 10 and 20 mV
    each way, and by the bias path's 3 sigma each way; and the trials."""
    t = HeldDrainTargets()
    three_sigma = 3 * held_drain_bias_sigma_v(HELD_DRAIN)
    shifts = {"drain_m20": -0.020, "drain_m10": -0.010, "drain_p10": 0.010, "drain_p20": 0.020,
              "bias_low": -three_sigma, "bias_high": three_sigma}
    return {"design": t, **{name: replace(t, drain_v=t.drain_v + shift) for name, shift in shifts.items()},
            **held_drain_trials()}


# The first sizing: a 1:4 mirror at 25.6 uA, as the studies had it
FIRST_SIZING = HeldDrainTargets(i_q_a=25.6e-6, mirror_ratio=4)


def held_drain_trials() -> dict[str, HeldDrainTargets]:
    """Trials of more offset margin on the first sizing (doc/power_detector.rst, "Redesign
    for the offset"): the first sizing itself; twice the mirror units' area at the same W/L
    with the drain target 10 mV lower, which the larger units' slower compression asks for;
    and 1.5 times MN1's area with Cc 1.5 times larger, so the gate keeps its share of the
    RF. The design took the third trial, more mirror current at a smaller M and a larger
    Rout for the same Vq and supply current: M = 2 at 5/3 of the first Iq."""
    t = FIRST_SIZING
    return {"first_sizing": t,
            "mirrors_x2": replace(t, l_diode_um=t.l_diode_um * math.sqrt(2), drain_v=t.drain_v - 0.010),
            "rectifier_x1p5": replace(t, sigma_rectifier=t.sigma_rectifier / math.sqrt(1.5),
                                      coupling_ohm=t.coupling_ohm / 1.5)}


# Matched groups of the SPICE view whose mismatch the offset split runs alone
MISMATCH_GROUPS = {"only_rectifier": ("MN1", "MN1R"), "only_mirrors": ("MP2", "MP3", "MP2R", "MP3R"),
                   "only_load": ("Rout1", "Rout2", "RoutR1", "RoutR2")}


def held_drain_tau_loop_s(sized: HeldDrainSized, gm_id_pair: float = 10.0) -> float:
    """The servo loop's time constant: Cbyp over the pair's gm times the replica's gain from
    vbias to its drain, gm(MN1') / gm(MP2')."""
    t = sized.targets
    gain = WEAK_INVERSION_GM_ID / t.gm_id_diode
    return t.bypass_f / (gm_id_pair * t.amplifier_tail_a / 2 * gain)


def held_drain_start_s(sized: HeldDrainSized) -> float:
    """Start-up after the supply ramp: the tail slews Cbyp, then the loop settles in
    twenty of its time constants."""
    return held_drain_slew_s(sized) + 20 * held_drain_tau_loop_s(sized)


SIZED = size()
CELL = SIZED.cell


def report_drawn() -> None:
    s, c = SIZED, SIZED.cell
    print(f"MN1, MN1': {c.rectifier.device.w.um * 2 * c.rectifier.pairs_per_device:g} um of "
          f"{c.rectifier.device.l.um:g} um, quiescent {s.i_q_a * 1e6:.2f} uA at tt")
    print(f"mirror units: {c.mirrors.device.w.um:g} / {c.mirrors.device.l.um:g} um, order {'/'.join(c.mirrors.order)}")
    print(f"Rout {s.r_out_ohm / 1e3:.2f} kohm, Cf {s.c_f_f * 1e15:.0f} fF, Cc {s.c_c_f * 1e15:.0f} fF, "
          f"Cg {s.c_g_f * 1e15:.1f} fF, Rb {s.r_b_ohm / 1e3:.2f} kohm")
    print(f"tau_max = {tau_max_s(s) * 1e9:.2f} ns, point_cycles = {point_cycles(s)}")
    parts = sigma_parts(s)
    print("sigma of the relative current mismatch: " + ", ".join(f"{k} {100 * v:.2f} %" for k, v in parts.items()))
    (vref_low, vref_high), (supply_low, supply_high) = bias_bounds(s)
    print(f"bias bounds: vref {vref_low:.3f} ... {vref_high:.3f} V, supply {supply_low:.1f} ... {supply_high:.1f} uA")
    print(f"{'condition':>12} {'Vq, V':>7} {'tau_out':>8} {'tau_gate':>8} {'power':>8} {'sigma':>8} {'faulted':>8}")
    for p in predict(s):
        print(f"{p.process:>6} {p.temp:>4g} C {p.vq_v:7.3f} {p.tau_out_s * 1e9:6.2f}ns {p.tau_gate_s * 1e9:6.2f}ns "
              f"{p.power_w * 1e3:6.3f}mW {p.sigma_offset_v * 1e3:6.1f}mV {p.faulted_offset_v * 1e3:6.1f}mV")


def report_held_drain() -> None:
    s, c = HELD_DRAIN, HELD_DRAIN.cell
    t = s.targets
    rect = c.rectifier.device
    print(f"MN1, MN1': {rect.w.um * 2 * c.rectifier.pairs_per_device:g} um of {rect.l.um:g} um in "
          f"{2 * c.rectifier.pairs_per_device} fingers")
    print(f"mirror units: {c.mirrors.device.w.um:g} / {c.mirrors.device.l.um:g} um, order {'/'.join(c.mirrors.order)}")
    print(f"Rout {s.r_out_ohm:.1f} ohm in {c.load.units_a} pieces of {c.load.w.um:g} / {c.load.l.um:g} um, "
          f"Cf {s.c_f_f * 1e15:.0f} fF, Cc {s.c_c_f * 1e15:.0f} fF, Cg {s.c_g_f * 1e15:.0f} fF, Rb {s.r_b_ohm:.0f} ohm")
    print(f"drain target {t.drain_v:.3f} V: upper {s.r_upper_ohm / 1e3:.1f} kohm, lower {s.r_lower_ohm / 1e3:.2f} kohm; "
          f"tail {t.amplifier_tail_a * 1e6:g} uA from Rref {s.r_reference_ohm / 1e3:.1f} kohm, 1:{t.reference_ratio}")
    print(f"tau_max = {held_drain_tau_max_s(s) * 1e9:.2f} ns, point_cycles = {held_drain_point_cycles(s)}, "
          f"tau_loop = {held_drain_tau_loop_s(s) * 1e9:.1f} ns, start-up = {held_drain_start_s(s) * 1e6:.2f} us")
    print(f"bias path: the held drain's sigma {held_drain_bias_sigma_v(s) * 1e3:.2f} mV")
    window = held_drain_window_use(s)
    print(f"drain window {DRAIN_WINDOW_V[0] * 1e3:+.0f} ... {DRAIN_WINDOW_V[1] * 1e3:+.0f} mV: 3 sigma of the bias "
          f"path plus the target's move over the supply take {window['use_v'] * 1e3:.1f} mV, "
          f"{'inside' if window['fits_below'] else 'outside'} below, {'inside' if window['fits_above'] else 'outside'} above")
    print("offset budget by the area law, sigma(y0) / y(-18 dBm) = sigma_rel / (dI/Iq at -18 dBm):")
    print(f"{'condition':>12} {'MN1':>7} {'mirrors':>8} {'Rout':>7} {'sigma_rel':>10} {'sigma':>8} "
          f"{'dI/Iq':>6} {'ratio':>6} {'3 sigma':>8} {'faulted':>8}")
    for b in held_drain_budget(s):
        parts = held_drain_sigma_parts(s, b.temp)
        print(f"{b.process:>6} {b.temp:>4g} C " + " ".join(f"{100 * parts[k]:6.2f}%" for k in ("MN1", "mirrors", "Rout"))
              + f" {100 * b.sigma_rel:9.2f}% {b.sigma_v * 1e3:6.2f}mV {b.rise:6.3f} {b.ratio:6.3f} "
              f"{3 * b.sigma_v * 1e3:6.2f}mV {b.faulted_v * 1e3:6.2f}mV")
    (low, high) = held_drain_supply_bounds()
    print(f"bias bounds: Vref within 10 % of each condition's Vq, supply {low:.1f} ... {high:.1f} uA")

if __name__ == "__main__":
    print("== the drawn detector")
    report_drawn()
    print("== the low-Vq redesign")
    report_held_drain()
