"""Tests of the three views."""
from __future__ import annotations

import re
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks import build_views  # noqa: E402
from blocks.primitives import sizing  # noqa: E402
from tekmatchcell.describe import Mirror, Mos, Ring  # noqa: E402
from tekmatchcell.draw.shapes import Drawing  # noqa: E402
from tekmatchcell.primitives import mirror  # noqa: E402
from tekmatchcell.tech import sky130 as t  # noqa: E402
from tekmatchcell.units import nm  # noqa: E402
from tekmatchcell.views import gds, lef, spice  # noqa: E402

CELLS = {cell.name: cell for cell in sizing.CELLS}
MIRRORS = [cell for cell in sizing.CELLS if isinstance(cell, Mirror)]
ROUTING = lef.ROUTING

# sizing.CELLS are both odd ratios (two pairs a unit); a 1:2 mirror is the even case.
EVEN_RATIO = mirror.describe("nmirror2", Mos("nfet", nm(840), nm(500)), 2,
                             Ring(nm(290), nm(300), "vss"))


def lef_of(cell) -> str:
    """The LEF as the build writes it."""
    return build_views.lef_text(cell, build_views.draw(cell))


def first_difference(committed: str, fresh: str) -> str:
    """The first line where two texts part, for a failure message."""
    old, new = committed.splitlines(), fresh.splitlines()
    for n, (a, b) in enumerate(zip(old, new), start=1):
        if a != b:
            return f"line {n}: committed {a!r}, fresh {b!r}"
    return f"line {min(len(old), len(new)) + 1}: committed has {len(old)} lines, fresh {len(new)}"


# --- SPICE -------------------------------------------------------------------------------

def spice_devices(text: str) -> dict[str, dict]:
    """Each X line as its nodes, model, w in nm and nf."""
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, d, g, s, b, model, *params = line.split()
        values = dict(p.split("=") for p in params)
        devices[name[1:]] = dict(d=d, g=g, s=s, b=b, model=model,
                                 w_nm=round(float(values["w"]) * 1000), nf=int(values["nf"]))
    return devices


@pytest.mark.parametrize("cell", [*sizing.CELLS, EVEN_RATIO], ids=lambda c: c.name)
def test_spice_subckt_ports_are_the_cell_ports_in_order(cell):
    subckt = [line.split() for line in build_views.netlist(cell).splitlines() if line.startswith(".subckt")]
    assert subckt == [[".subckt", cell.name, *cell.ports]]


@pytest.mark.parametrize("cell", [*MIRRORS, EVEN_RATIO], ids=lambda c: c.name)
def test_spice_devices_carry_the_drawn_fingers(cell):
    devices = spice_devices(spice.mirror(cell))
    diode, out, dummy = devices["diode"], devices["out"], devices["dummy"]
    finger_nm = cell.device.w.nm
    assert diode["nf"] == 2 * cell.pairs_per_unit
    assert diode["w_nm"] == finger_nm * diode["nf"]
    assert (out["nf"], out["w_nm"]) == (cell.ratio * diode["nf"], cell.ratio * diode["w_nm"])
    assert diode["g"] == out["g"] == cell.diode_net
    assert diode["d"] == cell.diode_net and out["d"] == cell.output_net
    assert dummy["d"] == dummy["g"] == dummy["s"] == cell.supply_net


# The specification allows these four devices and no other.
ALLOWED_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__cap_mim_m3_1"}


@pytest.mark.parametrize("cell", sizing.CELLS, ids=lambda c: c.name)
def test_every_example_uses_only_the_allowed_devices_and_no_lvtn(cell):
    models = set(re.findall(r"sky130_fd_pr__\w+", build_views.netlist(cell)))
    assert models and models <= ALLOWED_MODELS, sorted(models - ALLOWED_MODELS)
    assert not build_views.draw(cell).on(t.LVTN)


@pytest.mark.parametrize("finger_nm", [4_999_995, 5_000_005], ids=["w_9999.99um", "w_10000.01um"])
def test_spice_w_keeps_every_nm(finger_nm):
    """A 1:2 mirror's diode has nf = 2, so its w is twice the finger: just under and just over 10 mm."""
    cell = replace(EVEN_RATIO, device=Mos("nfet", nm(finger_nm), nm(500)))
    diode = spice_devices(spice.mirror(cell))["diode"]
    assert diode["nf"] == 2
    assert diode["w_nm"] == 2 * finger_nm


# --- LEF ---------------------------------------------------------------------------------

def lef_rects(text: str) -> Counter:
    """(section, LEF layer, RECT text) of every RECT line; section is a port name or OBS."""
    found, section, layer = Counter(), None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found[(section, layer, " ".join(words[1:5]))] += 1
    return found


def lef_rect_text(r) -> str:
    return f"{r.x0 / 1000:.3f} {r.y0 / 1000:.3f} {r.x1 / 1000:.3f} {r.y1 / 1000:.3f}"


@pytest.mark.parametrize("name", CELLS)
def test_lef_size_is_the_pr_boundary_in_um(name):
    (boundary,) = build_views.draw(CELLS[name]).on(t.PR_BOUNDARY)
    size = re.findall(r"^  SIZE (\S+) BY (\S+) ;$", lef_of(CELLS[name]), re.MULTILINE)
    assert size == [(f"{boundary.width / 1000:.3f}", f"{boundary.height / 1000:.3f}")]


@pytest.mark.parametrize("name", CELLS)
def test_lef_has_a_pin_for_every_port_and_a_use_for_the_supply(name):
    cell = CELLS[name]
    text = lef_of(cell)
    uses = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION INOUT ;\n    USE (\S+) ;$", text, re.MULTILINE))
    assert list(uses) == list(cell.ports)
    assert uses[cell.supply_net] in ("GROUND", "POWER")
    assert uses[cell.supply_net] == build_views.SUPPLY_USE[cell.supply_net]
    assert all(uses[port] == "SIGNAL" for port in cell.ports if port not in build_views.SUPPLY_USE)


@pytest.mark.parametrize("name", CELLS)
def test_lef_holds_every_routing_rect_once_in_a_pin_or_obs(name):
    cell = CELLS[name]
    drawing = build_views.draw(cell)
    drawn = Counter((t.LEF_NAME[r.layer], lef_rect_text(r)) for r in drawing.on(*ROUTING))
    found = lef_rects(lef_of(cell))
    written = Counter()
    for (section, layer, rect), n in found.items():
        written[(layer, rect)] += n
        assert section in (*cell.ports, "OBS"), section
    assert written == drawn
    for layer in t.LEF_NAME.values():  # the per-layer RECT count, named on failure
        assert sum(n for (l, _), n in written.items() if l == layer) == \
            sum(n for (l, _), n in drawn.items() if l == layer), layer


def tiny_drawing() -> Drawing:
    """Two ports: `a` on met1, `b` on li only."""
    d = Drawing("nokit_tiny")
    d.add(t.PR_BOUNDARY, 0, 0, 1000, 1000)
    d.add(t.MET1, 100, 100, 400, 400, "a")
    d.add(t.LI, 500, 500, 800, 800, "b")
    return d


def test_lef_takes_a_port_on_met1():
    text = lef.lef(tiny_drawing(), ("a",), {})
    assert lef_rects(text) == Counter({("a", "met1", "0.100 0.100 0.400 0.400"): 1,
                                       ("OBS", "li1", "0.500 0.500 0.800 0.800"): 1})


def test_lef_refuses_a_port_with_only_li():
    with pytest.raises(ValueError, match="port b has no shape on met1 to met4"):
        lef.lef(tiny_drawing(), ("a", "b"), {})


# --- GDS ---------------------------------------------------------------------------------

def nm_box(polygon) -> tuple[int, int, int, int]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(v * 1000) for v in (x0, y0, x1, y1))


@pytest.mark.parametrize("name", CELLS)
def test_gds_top_cell_has_a_label_and_a_pin_per_port(name, tmp_path):
    cell = CELLS[name]
    drawing = build_views.draw(cell)
    path = tmp_path / f"{name}.gds"
    gds.write(drawing, path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    assert top.name == name
    pins = {label.net: label.pin for label in drawing.labels}
    assert sorted(pins) == sorted(cell.ports)
    texts = sorted(label.text for label in top.labels)
    assert texts == sorted(cell.ports)
    for label in top.labels:
        pin = pins[label.text]
        assert (label.layer, label.texttype) == t.LABEL[pin.layer]
        assert pin.x0 <= round(label.origin[0] * 1000) <= pin.x1
        assert pin.y0 <= round(label.origin[1] * 1000) <= pin.y1
    for port, pin in pins.items():
        on_pin = [nm_box(p) for p in top.polygons if (p.layer, p.datatype) == t.PIN[pin.layer]]
        assert (pin.x0, pin.y0, pin.x1, pin.y1) in on_pin, port


def test_gds_of_one_drawing_is_the_same_bytes_twice(tmp_path):
    drawing = build_views.draw(sizing.CELLS[0])
    gds.write(drawing, tmp_path / "first.gds")
    gds.write(drawing, tmp_path / "second.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


# --- committed views ---------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_committed_spice_is_the_fresh_spice(name):
    committed = (ROOT / "views" / "spice" / f"{name}.spice").read_text()
    fresh = build_views.netlist(CELLS[name])
    assert committed == fresh, first_difference(committed, fresh)


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_the_fresh_lef(name):
    committed = (ROOT / "views" / "lef" / f"{name}.lef").read_text()
    fresh = lef_of(CELLS[name])
    assert committed == fresh, first_difference(committed, fresh)


def test_first_difference_names_the_line():
    assert first_difference("a\nb\nc\n", "a\nx\nc\n") == "line 2: committed 'b', fresh 'x'"
    assert first_difference("a\n", "a\nb\n") == "line 2: committed has 1 lines, fresh 2"
