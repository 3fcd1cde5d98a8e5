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


def build_redesign(out: Path) -> list[str]:
    """The SPICE views of the low-Vq detector, which has no drawing yet: the design and its
    window trials, each in a folder of its own, and the design and the drawn detector with
    the mismatch of one matched group alone."""
    built = []
    for variant, targets in detector_sizing.held_drain_variants().items():
        cell = detector_sizing.size_held_drain(targets).cell
        spice.write(netlist(cell), out / variant / f"{cell.name}.spice")
        built.append(variant)
    design, drawn = netlist(detector_sizing.HELD_DRAIN.cell), netlist(detector_sizing.CELL)
    for variant, group in detector_sizing.MISMATCH_GROUPS.items():
        spice.write(mismatch_alone(design, group), out / variant / f"{detector_sizing.CELL.name}.spice")
        spice.write(mismatch_alone(drawn, group), out / f"drawn_{variant}" / f"{detector_sizing.CELL.name}.spice")
        built += [variant, f"drawn_{variant}"]
    return built


# The kit uses mult only in its mismatch terms, so a huge mult switches a device's mismatch off
MISMATCH_OFF = "1e6"


def mismatch_alone(text: str, group: tuple[str, ...]) -> str:
    """A netlist whose devices outside `group` draw no mismatch."""
    lines = []
    for line in text.splitlines():
        if line.startswith("X") and line.split()[0][1:] not in group:
            words = [word for word in line.split() if not word.startswith("mult=")]
            line = " ".join(words + [f"mult={MISMATCH_OFF}"])
        lines.append(line)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "redesign":
        names = build_redesign(Path(sys.argv[2] if len(sys.argv) > 2 else "build/redesign"))
        print("built the SPICE views of the redesign:", " ".join(names))
    else:
        names = build(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
        print("built views of", " ".join(names))
