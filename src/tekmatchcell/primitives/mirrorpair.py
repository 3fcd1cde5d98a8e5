"""Mirror pair array order."""
from __future__ import annotations

import math

from ..describe import MirrorPair, Mos, Ring


def core_shape(units: int) -> tuple[int, int]:
    """(rows, columns) of the core: the most nearly square shape that the units fill."""
    rows = max(r for r in range(1, math.isqrt(units) + 1) if units % r == 0)
    return rows, units // rows


def centroid_order(diode_units: int, ratio: int) -> tuple[str, ...]:
    """A core of point-symmetric unit pairs with a dummy at each row end.

    Every unit has its partner at the half-turn image of its place, so each device's
    centroid is the core's centre. The main diode takes the first pairs from the north-west
    corner and the replica diode the first pairs from the north-east corner, so the two
    diodes lie on opposite diagonals; the outputs alternate over the other places."""
    if diode_units % 2:
        raise ValueError(f"{diode_units} diode units can't form half-turn pairs; give an even count")
    units = 2 * diode_units * (ratio + 1)
    rows, cols = core_shape(units)
    places = [(i, j) for i in range(rows) for j in range(cols)][: units // 2]
    diode_a = places[: diode_units // 2]
    diode_b = sorted(places, key=lambda p: (p[0], -p[1]))[: diode_units // 2]
    core = [["" for _ in range(cols)] for _ in range(rows)]
    for key, chosen in (("a", diode_a), ("b", diode_b)):
        for i, j in chosen:
            core[i][j] = core[rows - 1 - i][cols - 1 - j] = key
    outputs = "AB"
    k = 0
    for i, j in places:
        if not core[i][j]:
            core[i][j] = core[rows - 1 - i][cols - 1 - j] = outputs[k % 2]
            k += 1
    return tuple("D" + "".join(row) + "D" for row in core)


def describe(name: str, device: Mos, fingers: int, ratio: int, diode_units: int, ring: Ring,
             nets: tuple[str, str, str, str]) -> MirrorPair:
    diode_a, output_a, diode_b, output_b = nets
    return MirrorPair(name=name, device=device, fingers=fingers, ratio=ratio, diode_units=diode_units,
                      order=centroid_order(diode_units, ratio), ring=ring, diode_a=diode_a,
                      output_a=output_a, diode_b=diode_b, output_b=output_b)
