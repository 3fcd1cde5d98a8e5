"""Tests of the cell descriptions."""
import pytest

from tekmatchcell.describe import Mirror, Mos, Ring, Side, is_common_centroid
from tekmatchcell.primitives import mirror
from tekmatchcell.units import UnitError, um

W = um(0.84)                         # finger width
L = um(0.5)                          # gate length
RING_W = um(0.29)                    # tap width
RING_CLEAR = um(0.27)                # clearance to the tap's inner edge


@pytest.fixture
def nfet():
    return Mos("nfet", W, L)


@pytest.fixture
def ring():
    return Ring(RING_W, RING_CLEAR, "vss")


@pytest.fixture
def fields(nfet, ring):
    """The fields of a valid 1:2 mirror, to be spoiled one at a time."""
    return dict(name="m12", device=nfet, ratio=2, pairs_per_unit=1, order=("O", "D", "O"),
                dummies=1, ring=ring, pin_side=Side.NORTH)


# Mos and Ring

def test_mos_maps_its_kind_to_the_sky130_model(nfet):
    assert nfet.model == "sky130_fd_pr__nfet_01v8"


def test_mos_refuses_an_unknown_kind():
    with pytest.raises(UnitError, match="nokit_fet"):
        Mos("nokit_fet", W, L)


def test_mos_names_w_when_given_a_bare_int():
    with pytest.raises(UnitError, match=r"Mos\.w = 840 has no unit"):
        Mos("nfet", 840, L)


def test_ring_refuses_an_empty_net():
    with pytest.raises(UnitError, match="Ring.net is empty"):
        Ring(RING_W, RING_CLEAR, "")


# Mirror

def test_mirror_fields_are_valid(fields):
    cell = Mirror(**fields)
    assert cell.ports == ("in", "out", "vss")


@pytest.mark.parametrize("field, value, problem", [
    ("ratio", 0, r"Mirror m12\.ratio = 0 must be at least 1"),
    ("dummies", 0, r"Mirror m12\.dummies = 0 must be at least 1"),
    ("pin_side", "north", r"Mirror m12\.pin_side = 'north' is not a Side"),
    ("order", ("O", "D", "D"), r"Mirror m12\.order = .* needs .* pairs of D and O"),
    ("order", ("O", "D", "O", "O"), r"Mirror m12\.order = .* needs .* pairs of D and O"),
], ids=["ratio_0", "dummies_0", "pin_side_str", "order_counts", "order_too_long"])
def test_mirror_refuses(fields, field, value, problem):
    with pytest.raises(UnitError, match=problem):
        Mirror(**{**fields, field: value})


def test_mirror_refuses_an_order_that_is_not_its_mirror_image(fields):
    with pytest.raises(UnitError, match=r"Mirror m12\.order = DOO is not common-centroid"):
        Mirror(**{**fields, "order": ("D", "O", "O")})


@pytest.mark.parametrize("ratio", range(1, 9))
def test_mirror_describe_gives_a_valid_cell(nfet, ring, ratio):
    cell = mirror.describe(f"m1to{ratio}", nfet, ratio, ring)
    assert cell.ratio == ratio
    assert cell.pin_side is Side.NORTH
    assert is_common_centroid(cell.order)


# is_common_centroid

@pytest.mark.parametrize("order, expected", [
    ("ABBA", True),
    ("ABAB", False),
    ("ODO", True),
    ("DOO", False),
    ("OOD", False),
])
def test_is_common_centroid(order, expected):
    assert is_common_centroid(tuple(order)) is expected
