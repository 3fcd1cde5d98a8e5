"""Symmetric row orders."""
from __future__ import annotations


def symmetric_order(count_a: int, count_b: int, labels: tuple[str, str] = ("A", "B")) -> tuple[str, ...]:
    """A row of count_a A's and count_b B's that is its own mirror image, the A's spread
    through it. The row is built as one half, mirrored; an odd count goes to the centre."""
    a, b = labels
    total = count_a + count_b
    odd = [key for key, n in ((a, count_a), (b, count_b)) if n % 2]
    if len(odd) > (total % 2):
        raise ValueError(f"{count_a} {a} and {count_b} {b} can't lie symmetrically")
    half_a, half = count_a // 2, total // 2
    chosen = {int((k + 0.5) * half / half_a) for k in range(half_a)} if half_a else set()
    outward = [a if i in chosen else b for i in range(half)]  # from the centre outwards
    centre = odd if total % 2 else []
    return tuple(list(reversed(outward)) + centre + outward)
