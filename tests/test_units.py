"""Tests of units and the grid."""
import pytest

from tekmatchcell.draw.shapes import Rect, column
from tekmatchcell.units import GRID_NM, Current, Length, UnitError, count, nm, positive, um

MET1 = (68, 20)                      # any layer pair serves for a Rect
LICON_SIZE_NM = 170                  # licon.1: cut size
LICON_SPACE_NM = 170                 # licon.2: cut to cut spacing


# Length

def test_length_of_whole_nm_on_grid():
    w = nm(150)
    assert w.nm == 150
    assert w.um == pytest.approx(0.15)
    assert str(w) == "150 nm"


@pytest.mark.parametrize("value", [152, 150.0, True, "150"], ids=["off_grid", "float", "bool", "str"])
def test_length_refuses(value):
    with pytest.raises(UnitError):
        Length(value)


def test_um_lands_on_grid():
    assert um(0.15) == Length(150)


def test_um_refuses_a_fraction_of_a_nm():
    with pytest.raises(UnitError, match="whole number of nanometres"):
        um(0.1523)


# positive()

def test_positive_names_the_field_of_a_unitless_int():
    with pytest.raises(UnitError, match=r"Mos\.w = 150 has no unit"):
        positive("Mos", "w", 150, Length)


@pytest.mark.parametrize("w_nm", [0, -150], ids=["zero", "negative"])
def test_positive_refuses_zero_and_negative(w_nm):
    with pytest.raises(UnitError, match=r"Mos\.w = .* must be more than zero"):
        positive("Mos", "w", Length(w_nm), Length)


def test_positive_accepts_the_least_step():
    positive("Mos", "w", Length(GRID_NM), Length)
    positive("Bias", "i", Current(1e-9), Current)


def test_positive_refuses_a_quantity_of_another_kind():
    with pytest.raises(UnitError, match=r"Bias\.i .* give a Current"):
        positive("Bias", "i", Length(150), Current)


# count()

@pytest.mark.parametrize("value", [0, -1, True, 1.0], ids=["zero", "negative", "bool", "float"])
def test_count_refuses(value):
    with pytest.raises(UnitError, match=r"Mirror m\.ratio"):
        count("Mirror m", "ratio", value)


@pytest.mark.parametrize("least", [1, 2, 4])
def test_count_limit_is_exact(least):
    count("Mirror m", "dummies", least, least=least)
    with pytest.raises(UnitError, match=f"at least {least}"):
        count("Mirror m", "dummies", least - 1, least=least)


# The grid in drawn shapes

@pytest.mark.parametrize("low_nm, high_nm", [(60, 360), (60, 780), (0, 170), (-335, 1005), (100, 999)])
def test_column_cuts_lie_inside_and_on_grid(low_nm, high_nm):
    cuts = column(low_nm, high_nm, LICON_SIZE_NM, LICON_SPACE_NM)
    assert cuts
    for y in cuts:
        assert y % GRID_NM == 0
        assert low_nm <= y and y + LICON_SIZE_NM <= high_nm
    for lower, upper in zip(cuts, cuts[1:]):
        assert upper - lower == LICON_SIZE_NM + LICON_SPACE_NM


def test_column_fits_as_many_cuts_as_the_range_holds():
    # 3 cuts need 3 * 170 + 2 * 170 = 850 nm.
    assert len(column(0, 850, LICON_SIZE_NM, LICON_SPACE_NM)) == 3
    assert len(column(0, 845, LICON_SIZE_NM, LICON_SPACE_NM)) == 2


def test_column_refuses_a_range_one_nm_short_of_a_cut():
    with pytest.raises(ValueError, match="no 170 nm cut fits"):
        column(0, LICON_SIZE_NM - 1, LICON_SIZE_NM, LICON_SPACE_NM)


def test_column_stays_inside_an_off_grid_low_edge():
    low_nm = 3
    try:
        cuts = column(low_nm, low_nm + LICON_SIZE_NM, LICON_SIZE_NM, LICON_SPACE_NM)
    except ValueError:
        return
    assert all(y >= low_nm for y in cuts)


def test_rect_refuses_an_off_grid_corner():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect(MET1, 0, 0, 152, 300)


@pytest.mark.parametrize("x1, y1", [(0, 300), (300, 0), (-5, 300)], ids=["no_width", "no_height", "inverted"])
def test_rect_refuses_an_empty_rectangle(x1, y1):
    with pytest.raises(ValueError, match="is empty"):
        Rect(MET1, 0, 0, x1, y1)
