"""Build entry: turn every listed cell description into its GDS, SPICE and LEF views.

    python blocks/build_views.py BUILD_DIR

writes BUILD_DIR/gds/CELL.gds, BUILD_DIR/spice/CELL.spice and BUILD_DIR/lef/CELL.lef.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from blocks.primitives import sizing  # noqa: E402
from tekmatchcell.primitives import mirror  # noqa: E402
from tekmatchcell.views import gds, lef, spice  # noqa: E402

SUPPLY_USE = {"vss": "GROUND", "vdd": "POWER"}


def build(out: Path) -> list[str]:
    built = []
    for cell in sizing.CELLS:
        drawing = mirror.draw(cell)
        gds.write(drawing, out / "gds" / f"{cell.name}.gds")
        spice.write(spice.mirror(cell), out / "spice" / f"{cell.name}.spice")
        lef.write(lef.lef(drawing, cell.ports, {cell.rail_net: SUPPLY_USE[cell.rail_net]}),
                  out / "lef" / f"{cell.name}.lef")
        built.append(cell.name)
    return built


if __name__ == "__main__":
    names = build(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
    print("built views of", " ".join(names))
