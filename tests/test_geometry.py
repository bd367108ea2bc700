import pytest

from finmatch.geometry import GeometryError, Rect, cut_array

# licon in a tap: 170 nm cuts at 170 nm, 120 nm enclosure
SIZE, SPACE, ENCLOSURE = 170, 170, 120


def test_cut_array_is_centred():
    cuts = cut_array(Rect(0, 0, 1000, 410), SIZE, SPACE, ENCLOSURE)
    assert cuts == [Rect(245, 120, 415, 290), Rect(585, 120, 755, 290)]


def test_cut_array_odd_step_goes_high():
    cuts = cut_array(Rect(0, 0, 425, 410), SIZE, SPACE, ENCLOSURE)
    assert cuts == [Rect(125, 120, 295, 290)]


def test_cut_array_keeps_enclosure():
    box = Rect(-3000, -205, 3000, 205)
    cuts = cut_array(box, SIZE, SPACE, ENCLOSURE)
    assert len(cuts) == 17
    for cut in cuts:
        assert cut.width == cut.height == SIZE
        assert cut.x0 - box.x0 >= ENCLOSURE and box.x1 - cut.x1 >= ENCLOSURE
        assert cut.y0 - box.y0 >= ENCLOSURE and box.y1 - cut.y1 >= ENCLOSURE
    for left, right in zip(cuts, cuts[1:]):
        assert right.x0 - left.x1 == SPACE


def test_cut_array_one_cut_at_the_limit():
    assert cut_array(Rect(0, 0, 410, 410), SIZE, SPACE, ENCLOSURE) == [Rect(120, 120, 290, 290)]


def test_cut_array_none_one_step_short():
    assert cut_array(Rect(0, 0, 405, 410), SIZE, SPACE, ENCLOSURE) == []
    assert cut_array(Rect(0, 0, 410, 405), SIZE, SPACE, ENCLOSURE) == []


@pytest.mark.parametrize("orientation, expected", [
    ("R0", Rect(110, 220, 130, 250)),
    ("MX", Rect(110, 150, 130, 180)),
    ("MY", Rect(70, 220, 90, 250)),
    ("R180", Rect(70, 150, 90, 180)),
])
def test_transformed(orientation, expected):
    assert Rect(10, 20, 30, 50).transformed(orientation, 100, 200) == expected


def test_transformed_unknown_orientation():
    with pytest.raises(GeometryError, match="R90 is not one of"):
        Rect(10, 20, 30, 50).transformed("R90", 0, 0)
