"""GDS view."""
from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from ..draw.shapes import Drawing
from ..tech import sky130 as t

# a fixed time stamp, so that the same drawing gives the same bytes
FIXED_TIME = datetime.datetime(2000, 1, 1)


def write(d: Drawing, path: Path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(d.name)
    for r in d.rects:
        cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                 layer=r.layer[0], datatype=r.layer[1]))
    for label in d.labels:
        pin = label.pin
        if label.port:
            layer, purpose = t.PIN[pin.layer]
            cell.add(gdstk.rectangle((pin.x0 / 1000, pin.y0 / 1000), (pin.x1 / 1000, pin.y1 / 1000),
                                     layer=layer, datatype=purpose))
        text_layer, text_type = t.LABEL[pin.layer]
        centre = ((pin.x0 + pin.x1) / 2000, (pin.y0 + pin.y1) / 2000)
        cell.add(gdstk.Label(label.net, centre, layer=text_layer, texttype=text_type))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=FIXED_TIME)


