"""LEF view."""
from __future__ import annotations

from pathlib import Path

from ..draw.shapes import Drawing, Rect
from ..tech import sky130 as t

ROUTING = (t.LI, t.MET1, t.MET2, t.MET3, t.MET4)


def _rect(r: Rect) -> str:
    return f"        RECT {r.x0 / 1000:.3f} {r.y0 / 1000:.3f} {r.x1 / 1000:.3f} {r.y1 / 1000:.3f} ;"


def _by_layer(rects: list[Rect]) -> list[str]:
    lines = []
    for layer in ROUTING:
        on = sorted((r for r in rects if r.layer == layer), key=lambda r: (r.x0, r.y0, r.x1, r.y1))
        if on:
            lines.append(f"      LAYER {t.LEF_NAME[layer]} ;")
            lines += [_rect(r) for r in on]
    return lines


def lef(d: Drawing, ports: tuple[str, ...], supplies: dict[str, str]) -> str:
    """ports in order; supplies maps a supply port to its USE (POWER or GROUND)."""
    x0, y0, x1, y1 = d.bbox(t.PR_BOUNDARY)
    pin_layers = (t.MET1, t.MET2, t.MET3, t.MET4)
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"# written by tekmatchcell.views.lef from the drawing of {d.name}",
             f"MACRO {d.name}", "  CLASS BLOCK ;", f"  FOREIGN {d.name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {(x1 - x0) / 1000:.3f} BY {(y1 - y0) / 1000:.3f} ;"]
    in_pins = set()
    for port in ports:
        shapes = [r for r in d.rects if r.net == port and r.layer in pin_layers]
        if not shapes:
            raise ValueError(f"{d.name}: port {port} has no shape on met1 to met4")
        in_pins.update(shapes)
        use = supplies.get(port, "SIGNAL")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        lines += _by_layer(shapes)
        lines += ["    END", f"  END {port}"]
    obstructions = [r for r in d.rects if r.layer in ROUTING and r not in in_pins]
    lines += ["  OBS"] + _by_layer(obstructions) + ["  END", f"END {d.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
