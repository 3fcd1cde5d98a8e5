"""Build entry of every cell's views."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from blocks.power_detector import layout as detector_layout, sizing as detector_sizing  # noqa: E402
from blocks.primitives import pairblock, sizing  # noqa: E402
from tekmatchcell import block  # noqa: E402
from tekmatchcell.block import Block  # noqa: E402
from tekmatchcell.describe import CapArray, DiffPair, Mirror, MirrorPair, PowerDetector, ResArray, SwitchDevice  # noqa: E402
from tekmatchcell.primitives import diffpair, mimarray, mirror, mirrorpair, resarray, switch  # noqa: E402
from tekmatchcell.views import gds, lef, spice  # noqa: E402

# LEF USE of the supply ports, wherever a cell has them (vdnw biases a deep n-well)
SUPPLY_USE = {"vss": "GROUND", "vdd": "POWER", "vdnw": "POWER"}
# per kind of cell: the module that draws it, and its SPICE view
VIEWS = {Mirror: (mirror, spice.mirror), DiffPair: (diffpair, spice.diffpair),
         ResArray: (resarray, spice.resarray), SwitchDevice: (switch, spice.switch),
         CapArray: (mimarray, spice.mimarray), MirrorPair: (mirrorpair, spice.mirror_pair), Block: (block, spice.block),
         PowerDetector: (detector_layout, spice.power_detector)}


def draw(cell):
    return VIEWS[type(cell)][0].draw(cell)


def netlist(cell) -> str:
    return VIEWS[type(cell)][1](cell)


def lef_text(cell, drawing) -> str:
    return lef.lef(drawing, cell.ports, {port: SUPPLY_USE[port] for port in cell.ports if port in SUPPLY_USE})


def build(out: Path) -> list[str]:
    built = []
    for cell in sizing.CELLS + (pairblock.CELL, detector_sizing.CELL):
        drawing = draw(cell)
        gds.write(drawing, out / "gds" / f"{cell.name}.gds")
        spice.write(netlist(cell), out / "spice" / f"{cell.name}.spice")
        lef.write(lef_text(cell, drawing), out / "lef" / f"{cell.name}.lef")
        built.append(cell.name)
    return built


if __name__ == "__main__":
    names = build(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
    print("built views of", " ".join(names))
