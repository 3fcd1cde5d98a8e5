"""The project's layout rule check: matched order, row-end dummies and closed tap rings.

What it reports, per cell:

    rule  finding                                                   place in the report
    (a)   a matched group whose order is neither common-centroid   the group's centroid
          nor interdigitated
    (b)   a row end that is not a dummy, in a row that holds a     the end finger's gate
          finger of a matched group
    (c)   a gate that no closed tap ring encloses                  the gate; with no tap
                                                                   at all, one finding at
                                                                   the centre of the gates

    error (exit status 2): a missing, empty or garbled GDS; no top cell or more than one;
    no gate, or a gate under neither or both implants; a SPICE file that is missing, or
    has no .subckt of the top cell's name, or no `* match:` line; a finger that joins no
    SPICE device or more than one; a matched device name that no finger joins.

What it reads: the GDS alone, with klayout.db (never the library's descriptions or
drawings), and the cell's SPICE subcircuit, whose `* match: NAME NAME ...` comment lines
name the matched groups (instance names without the leading X).

How each finding is measured:
- Fingers. gate = diff AND poly, source and drain = diff NOT poly; a gate under nsdm is an
  nfet, under psdm a pfet. klayout.db.LayoutToNetlist extracts one MOS3 device per gate
  (devices are never combined) and the nets of its terminals through licon, li, mcon,
  met1, via and met2; the text labels on li, met1 and met2 name the nets.
- Join. A finger belongs to the SPICE device of its kind whose gate net is the finger's
  and whose {source, drain} nets are the finger's, in either order.
- Rows. Fingers whose gates share one y span and one connected diffusion form a row,
  ordered by the gate's x.
- (a) Common-centroid: the mean gate centre of each device of the group (over all its
  fingers, all rows) lies within CENTROID_TOLERANCE_NM of the group's mean gate centre, in
  x and in y. Interdigitated: in every row the group's fingers read as runs of one length
  that cycle through all of the group's devices in one fixed order and come round at
  least once more (ABAB, AABBAABB, ABA; not AABB). Each device's run count is then equal
  to the others' or one apart.
- (b) A dummy is a finger of no matched group whose source and drain nets are the same.
  The first and the last finger of each row that holds a matched finger must be dummies.
- (c) The tap layer, merged; its holes (klayout.db.Region.holes) must together contain
  every gate. A ring with a gap of one grid step has no hole, so every gate is found.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

# --- GDS layers read: (layer, datatype) -------------------------------------------------
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}  # text that names a metal's net
# conducting layers, and the pairs that touch each other
CONDUCTORS = ("sd", "tap", "poly", "li", "met1", "met2")
CONTACTS = (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
            ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDSII stream

# --- rule constants ----------------------------------------------------------------------
CENTROID_TOLERANCE_NM = 5   # rule (a): device centroid to group centroid, in x and in y

COMMON_CENTROID = "common-centroid"
INTERDIGITATED = "interdigitated"


class LayoutCheckError(Exception):
    """An input that the check can't read or can't judge; the message names the file."""


@dataclass(frozen=True)
class SpiceDevice:
    name: str           # instance name without the leading X
    drain: str
    gate: str
    source: str
    model: str

    @property
    def kind(self) -> str | None:
        model = self.model.lower()
        return "nfet" if "nfet" in model else "pfet" if "pfet" in model else None


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[SpiceDevice, ...]
    groups: tuple[tuple[str, ...], ...]   # one per `* match:` line


@dataclass(frozen=True)
class Finger:
    """One poly finger over diffusion: its nets, its gate box in nm, its diffusion."""
    kind: str
    gate: str
    source: str
    drain: str
    x0_nm: int
    y0_nm: int
    x1_nm: int
    y1_nm: int
    diffusion: int           # index of the merged diffusion polygon under the gate
    device: str = ""         # the SPICE device that it joins
    group: tuple[str, ...] = ()   # the matched group of that device, if any

    @property
    def x_nm(self) -> float:
        return (self.x0_nm + self.x1_nm) / 2

    @property
    def y_nm(self) -> float:
        return (self.y0_nm + self.y1_nm) / 2

    @property
    def is_dummy(self) -> bool:
        return not self.group and self.source == self.drain


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str            # "a", "b" or "c"
    group: str           # the group's device names joined by commas, or "none"
    what: str
    x_nm: float
    y_nm: float

    def __str__(self) -> str:
        return (f"{self.cell}: ({self.rule}) group {self.group}: {self.what} "
                f"at ({self.x_nm / 1000:.3f}, {self.y_nm / 1000:.3f}) um")


# --- reading -----------------------------------------------------------------------------

def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    """The GDS, its one top cell; anything else is an error that names the file."""
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    data = path.read_bytes()
    if not data:
        raise LayoutCheckError(f"{path}: the GDS file is empty")
    if not data.startswith(GDS_HEADER):
        raise LayoutCheckError(f"{path}: not a GDSII stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutCheckError(f"{path}: the GDS can't be read: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise LayoutCheckError(f"{path}: needs one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def read_subckt(path: Path, cell: str) -> Subckt:
    """The .subckt named `cell`: its ports, its X lines and its `* match:` lines."""
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such SPICE file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LayoutCheckError(f"{path}: the SPICE file is empty")
    lines = _joined_lines(text)
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                body, ports = [], tuple(w for w in words[2:] if "=" not in w)
        elif words and words[0].lower() == ".ends":
            break
        else:
            body.append(line)
    if body is None:
        raise LayoutCheckError(f"{path}: no .subckt {cell} (the GDS's top cell)")
    groups = tuple(tuple(m.group(1).split()) for line in body
                   if (m := re.match(r"\*\s*match:\s*(.*)$", line.strip(), re.IGNORECASE)))
    groups = tuple(g for g in groups if g)
    if not groups:
        raise LayoutCheckError(f"{path}: .subckt {cell} has no `* match:` line")
    devices = tuple(_device(line, path) for line in body if line.strip()[:1] in ("X", "x"))
    return Subckt(cell, ports, devices, groups)


def _joined_lines(text: str) -> list[str]:
    """SPICE lines with their `+` continuations joined on."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _device(line: str, path: Path) -> SpiceDevice:
    """`Xname d g s b model w=.. l=.. nf=..`"""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 6:
        raise LayoutCheckError(f"{path}: can't read the device line {line.strip()!r}")
    name, d, g, s, _b, model = words[:6]
    return SpiceDevice(name[1:], d, g, s, model)


# --- extraction --------------------------------------------------------------------------

def extract_fingers(layout: db.Layout, top: db.Cell, path: Path) -> list[Finger]:
    """One finger per gate, with its terminal nets, from the GDS alone."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in DRAWN.items()}
    layer["gate"] = layer["diff"] & layer["poly"]
    layer["sd"] = layer["diff"] - layer["poly"]
    gates = {"nfet": layer["gate"] & layer["nsdm"], "pfet": layer["gate"] & layer["psdm"]}
    _gates_have_one_implant(layer["gate"], gates, layout.dbu, path)
    for name in ("gate", "sd"):
        l2n.register(layer[name], name)
    for kind, region in gates.items():
        l2n.register(region, f"{kind}.gate")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": layer["sd"], "G": region, "P": layer["poly"]})
    _connect(l2n, layout, layer)
    l2n.extract_netlist()   # devices stay one per gate: the netlist is never combined
    circuit = l2n.netlist().circuit_by_name(top.name)
    polygons = {kind: list(region.merged().each()) for kind, region in gates.items()}
    diffusions = list(layer["diff"].merged().each())
    return [_finger(device, polygons, diffusions, layout.dbu, path) for device in circuit.each_device()]


def _gates_have_one_implant(gate: db.Region, gates: dict, dbu: float, path: Path) -> None:
    if gate.is_empty():
        raise LayoutCheckError(f"{path}: no gate (no poly over diffusion)")
    for region, what in ((gate - gates["nfet"] - gates["pfet"], "neither nsdm nor psdm"),
                         (gates["nfet"] & gates["pfet"], "both nsdm and psdm")):
        if not region.is_empty():
            box = region.bbox()
            raise LayoutCheckError(f"{path}: a gate under {what} at "
                                   f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um")


def _connect(l2n: db.LayoutToNetlist, layout: db.Layout, layer: dict) -> None:
    for name in CONDUCTORS:
        l2n.connect(layer[name])
    for a, b in CONTACTS:
        l2n.connect(layer[a], layer[b])
    for metal, ld in LABELS.items():
        l2n.connect(layer[metal], l2n.make_text_layer(layout.layer(*ld), f"{metal}.label"))


def _net_name(device: db.Device, terminal: str) -> str:
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    return net.expanded_name() if net is not None else "(open)"


def _finger(device: db.Device, gates: dict[str, list], diffusions: list, dbu: float, path: Path) -> Finger:
    """The device's gate polygon (the one under its position) and its diffusion."""
    kind = device.device_class().name
    centre = device.trans.disp
    spot = db.Point(round(centre.x / dbu), round(centre.y / dbu))
    boxes = [p.bbox() for p in gates[kind] if p.inside(spot)]
    under = [i for i, p in enumerate(diffusions) if p.inside(spot)]
    if len(boxes) != 1 or len(under) != 1:
        raise LayoutCheckError(f"{path}: can't place the {kind} gate at "
                               f"({centre.x:.3f}, {centre.y:.3f}) um")
    box, nm = boxes[0], dbu * 1000
    return Finger(kind, _net_name(device, "G"), _net_name(device, "S"), _net_name(device, "D"),
                  round(box.left * nm), round(box.bottom * nm), round(box.right * nm),
                  round(box.top * nm), under[0])


# --- joining the fingers to the SPICE devices ----------------------------------------------

def join(fingers: list[Finger], subckt: Subckt, spice: Path) -> list[Finger]:
    """Each finger with the SPICE device, and the matched group, that it belongs to."""
    group_of = _group_of(subckt, spice)
    joined = []
    for f in fingers:
        matches = [d for d in subckt.devices if d.kind == f.kind and d.gate == f.gate
                   and {d.source, d.drain} == {f.source, f.drain}]
        if len(matches) != 1:
            how = "no SPICE device" if not matches else "more than one SPICE device"
            raise LayoutCheckError(
                f"{spice}: the {f.kind} finger at ({f.x_nm / 1000:.3f}, {f.y_nm / 1000:.3f}) um "
                f"(gate {f.gate}, source/drain {f.source} {f.drain}) joins {how} of .subckt {subckt.name}")
        name = matches[0].name
        joined.append(replace(f, device=name, group=group_of.get(name, ())))
    missing = sorted(set(group_of) - {f.device for f in joined})
    if missing:
        raise LayoutCheckError(f"{spice}: matched device(s) {', '.join(missing)} join no finger of the GDS")
    return joined


def _group_of(subckt: Subckt, spice: Path) -> dict[str, tuple[str, ...]]:
    group_of: dict[str, tuple[str, ...]] = {}
    for group in subckt.groups:
        for name in group:
            if name in group_of:
                raise LayoutCheckError(f"{spice}: device {name} is in two `* match:` lines")
            group_of[name] = group
    return group_of


def rows_of(fingers: list[Finger]) -> list[list[Finger]]:
    """Fingers on one diffusion with one gate y span, each row ordered by the gate's x."""
    rows: dict[tuple[int, int, int], list[Finger]] = {}
    for f in fingers:
        rows.setdefault((f.diffusion, f.y0_nm, f.y1_nm), []).append(f)
    ordered = [sorted(row, key=lambda f: f.x_nm) for row in rows.values()]
    return sorted(ordered, key=lambda row: (row[0].y_nm, row[0].x_nm))


# --- (a) the order of a matched group --------------------------------------------------------
# A placed finger is (device, x, y); a row is a list of them.

def is_common_centroid(rows, tolerance: float = CENTROID_TOLERANCE_NM) -> bool:
    """Every device's mean gate centre lies within `tolerance` of the group's, in x and in y."""
    placed = [f for row in rows for f in row]
    gx, gy = _mean(placed)
    for device in {name for name, _, _ in placed}:
        dx, dy = _mean([f for f in placed if f[0] == device])
        if abs(dx - gx) > tolerance or abs(dy - gy) > tolerance:
            return False
    return True


def is_interdigitated(rows) -> bool:
    """Every row reads as runs of one length cycling through all devices in one order.

    The cycle must come round again (more runs than devices): AABB is two blocks, not
    interdigitated; ABA and AABBAA are."""
    devices = {name for row in rows for name, _, _ in row}
    for row in rows:
        if not row:
            continue
        runs = _runs([name for name, _, _ in sorted(row, key=lambda f: f[1])])
        names, lengths = [n for n, _ in runs], {k for _, k in runs}
        cycle = names[:len(devices)]
        if len(lengths) != 1 or set(cycle) != devices or len(names) <= len(devices):
            return False
        if any(name != cycle[i % len(cycle)] for i, name in enumerate(names)):
            return False
    return True


def placement(rows) -> str | None:
    """COMMON_CENTROID, INTERDIGITATED or None (neither)."""
    if is_common_centroid(rows):
        return COMMON_CENTROID
    if is_interdigitated(rows):
        return INTERDIGITATED
    return None


def _mean(placed) -> tuple[float, float]:
    return (sum(x for _, x, _ in placed) / len(placed), sum(y for _, _, y in placed) / len(placed))


def _runs(names: list[str]) -> list[tuple[str, int]]:
    runs: list[tuple[str, int]] = []
    for name in names:
        if runs and runs[-1][0] == name:
            runs[-1] = (name, runs[-1][1] + 1)
        else:
            runs.append((name, 1))
    return runs


def check_order(cell: str, subckt: Subckt, rows: list[list[Finger]]) -> list[Finding]:
    findings = []
    for group in subckt.groups:
        placed = [[(f.device, f.x_nm, f.y_nm) for f in row if f.group == group] for row in rows]
        placed = [row for row in placed if row]
        if placement(placed) is None:
            gx, gy = _mean([f for row in placed for f in row])
            order = " / ".join(" ".join(f"{n}*{k}" for n, k in _runs([f[0] for f in row])) for row in placed)
            findings.append(Finding(cell, "a", ",".join(group),
                                    f"order {order} is neither common-centroid nor interdigitated", gx, gy))
    return findings


# --- (b) dummies at the row ends ----------------------------------------------------------------

def check_row_ends(cell: str, rows: list[list[Finger]]) -> list[Finding]:
    findings = []
    for row in rows:
        groups = sorted({f.group for f in row if f.group})
        if not groups:
            continue
        for end in [row[0]] if len(row) == 1 else [row[0], row[-1]]:
            if not end.is_dummy:
                findings.append(Finding(cell, "b", " ".join(",".join(g) for g in groups),
                                        f"row end finger of {end.device} is not a dummy", end.x_nm, end.y_nm))
    return findings


# --- (c) the closed tap ring ----------------------------------------------------------------------

def check_ring(cell: str, layout: db.Layout, top: db.Cell, fingers: list[Finger]) -> list[Finding]:
    tap = db.Region(top.begin_shapes_rec(layout.layer(*DRAWN["tap"]))).merged()
    if tap.is_empty():
        x = (min(f.x0_nm for f in fingers) + max(f.x1_nm for f in fingers)) / 2
        y = (min(f.y0_nm for f in fingers) + max(f.y1_nm for f in fingers)) / 2
        return [Finding(cell, "c", "all", "no tap at all, so no ring encloses the devices", x, y)]
    holes = tap.holes()
    per_nm = 1 / (layout.dbu * 1000)
    findings = []
    for f in fingers:
        gate = db.Region(db.Box(round(f.x0_nm * per_nm), round(f.y0_nm * per_nm),
                                round(f.x1_nm * per_nm), round(f.y1_nm * per_nm)))
        if not (gate - holes).is_empty():
            findings.append(Finding(cell, "c", ",".join(f.group) or "none",
                                    f"gate of {f.device} lies in no closed tap ring", f.x_nm, f.y_nm))
    return findings


# --- the whole check of one cell ------------------------------------------------------------------

def check_cell(gds: Path, spice: Path) -> tuple[str, list[Finding]]:
    """The cell's name and its findings; an input that can't be judged raises LayoutCheckError."""
    gds, spice = Path(gds), Path(spice)
    layout, top = read_layout(gds)
    fingers = extract_fingers(layout, top, gds)
    subckt = read_subckt(spice, top.name)
    fingers = join(fingers, subckt, spice)
    rows = rows_of(fingers)
    findings = (check_order(top.name, subckt, rows) + check_row_ends(top.name, rows)
                + check_ring(top.name, layout, top, fingers))
    return top.name, findings


# --- the command line ------------------------------------------------------------------------------

USAGE = "usage: python -m tekmatchcell.layoutcheck GDS SPICE [GDS SPICE ...]"


def main(argv: list[str]) -> int:
    """Check each (GDS, SPICE) pair; 0 when all are clean, 1 on any finding, 2 on any error."""
    if not argv or len(argv) % 2:
        print(f"layoutcheck: error: needs pairs of GDS and SPICE files\n{USAGE}", file=sys.stderr)
        return 2
    status = 0
    for gds, spice in zip(argv[0::2], argv[1::2]):
        try:
            cell, findings = check_cell(Path(gds), Path(spice))
        except LayoutCheckError as err:
            print(f"layoutcheck: error: {err}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
        if findings:
            status = max(status, 1)
        else:
            print(f"{cell}: layout rule check clean")
    return status
