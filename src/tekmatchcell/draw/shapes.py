"""Drawn shapes of a cell."""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..units import GRID_NM


@dataclass(frozen=True)
class Rect:
    layer: tuple[int, int]
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or value % GRID_NM:
                raise ValueError(f"{self} has a corner off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"{self} is empty")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy, x1=self.x1 + dx, y1=self.y1 + dy)

    def flipped_y(self) -> "Rect":
        return replace(self, y0=-self.y1, y1=-self.y0)


@dataclass(frozen=True)
class Label:
    """A port: text on a routing layer's label purpose over a pin rectangle of that net.
    With port off it is text alone, naming an inner net of a block."""
    net: str
    pin: Rect
    port: bool = True

    def moved(self, dx: int, dy: int) -> "Label":
        return Label(self.net, self.pin.moved(dx, dy), self.port)

    def flipped_y(self) -> "Label":
        return Label(self.net, self.pin.flipped_y(), self.port)


@dataclass
class Drawing:
    """The shapes of one cell as they are drawn, step by step."""
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        rect = Rect(layer, int(x0), int(y0), int(x1), int(y1), net)
        self.rects.append(rect)
        return rect

    def on(self, *layers) -> list[Rect]:
        return [r for r in self.rects if r.layer in layers]

    def bbox(self, *layers) -> tuple[int, int, int, int]:
        shapes = self.on(*layers) if layers else self.rects
        if not shapes:
            raise ValueError(f"{self.name} has no shape on {layers}")
        return (min(r.x0 for r in shapes), min(r.y0 for r in shapes),
                max(r.x1 for r in shapes), max(r.y1 for r in shapes))

    def transform(self, dx: int = 0, dy: int = 0, flip_y: bool = False) -> None:
        rects, labels = self.rects, self.labels
        if flip_y:
            rects = [r.flipped_y() for r in rects]
            labels = [l.flipped_y() for l in labels]
        self.rects = [r.moved(dx, dy) for r in rects]
        self.labels = [l.moved(dx, dy) for l in labels]


def snap_down(value: int) -> int:
    return (value // GRID_NM) * GRID_NM


def snap_up(value: int) -> int:
    return -((-value) // GRID_NM) * GRID_NM


def column(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of `size` at pitch size+space as fit in [low, high], centred, on grid."""
    pitch = size + space
    n = (high - low - size) // pitch + 1
    if n < 1:
        raise ValueError(f"no {size} nm cut fits between {low} and {high}")
    span = n * size + (n - 1) * space
    start = snap_up(low + (high - low - span) // 2)
    if start + span > high:
        start = snap_down(high - span)
    if start < low:
        raise ValueError(f"no {size} nm cut fits on the grid between {low} and {high}")
    return [start + i * pitch for i in range(n)]
