"""Tests of the mirror's row order."""
import pytest

from tekmatchcell.describe import Mos, Ring
from tekmatchcell.primitives.mirror import centroid_order, describe, pairs_per_unit, row_of
from tekmatchcell.units import um

RATIOS = range(1, 9)


def centroid(order, key):
    """Mean slot index of one group's pairs."""
    slots = [i for i, k in enumerate(order) if k == key]
    return sum(slots) / len(slots)


@pytest.mark.parametrize("ratio", RATIOS)
def test_pairs_per_unit(ratio):
    assert pairs_per_unit(ratio) == (1 if ratio % 2 == 0 else 2)


@pytest.mark.parametrize("ratio", RATIOS)
def test_centroid_order_counts(ratio):
    p = pairs_per_unit(ratio)
    order = centroid_order(p, ratio * p)
    assert order.count("D") == p
    assert order.count("O") == ratio * p
    assert len(order) == (ratio + 1) * p


@pytest.mark.parametrize("ratio", RATIOS)
def test_centroid_order_is_its_mirror_image(ratio):
    p = pairs_per_unit(ratio)
    order = centroid_order(p, ratio * p)
    assert order == tuple(reversed(order))


@pytest.mark.parametrize("ratio", RATIOS)
def test_centroid_order_centroids_meet(ratio):
    p = pairs_per_unit(ratio)
    order = centroid_order(p, ratio * p)
    assert abs(centroid(order, "D") - centroid(order, "O")) < 1e-9


def test_centroid_order_refuses_an_impossible_split():
    with pytest.raises(ValueError, match="can't lie symmetrically"):
        centroid_order(1, 1)


# The row of fingers and strips

@pytest.fixture
def nfet():
    return Mos("nfet", um(0.84), um(0.5))


@pytest.fixture
def ring():
    return Ring(um(0.29), um(0.27), "vss")


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("dummies", [1, 2])
def test_row_of(nfet, ring, ratio, dummies):
    cell = describe(f"m1to{ratio}", nfet, ratio, ring, dummies=dummies)
    row = row_of(cell)
    fingers, strips = row.finger_is_dummy, row.strip_nets

    assert len(strips) == len(fingers) + 1
    assert len(fingers) == 2 * dummies + 2 * len(cell.order)

    # Dummies close both ends; the fingers just inside them are real.
    assert fingers[:dummies] == (True,) * dummies
    assert fingers[-dummies:] == (True,) * dummies
    assert not fingers[dummies] and not fingers[-dummies - 1]
    assert fingers.count(True) == 2 * dummies

    # Finger i lies between strips i and i+1: both sides of every dummy are on the rail.
    for i, dummy in enumerate(fingers):
        if dummy:
            assert strips[i] == strips[i + 1] == cell.rail_net
