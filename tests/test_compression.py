import pytest

from rxfe.compression import input_p1db


def test_known_answer():
    assert input_p1db([-50, -30, -24, -18], [33.0, 32.8, 31.6, 29.0]) == pytest.approx(-26.0)


def test_order_of_the_levels_does_not_matter():
    assert input_p1db([-18, -24, -50, -30], [29.0, 31.6, 33.0, 32.8]) == pytest.approx(-26.0)


def test_expansion_before_compression():
    assert input_p1db([-50, -30, -24, -18], [33.0, 33.3, 32.5, 31.0]) == pytest.approx(-22.0)


def test_no_compression_in_range_fails():
    with pytest.raises(ValueError, match="does not fall"):
        input_p1db([-50, -30, -24], [33.0, 32.9, 32.5])


@pytest.mark.parametrize("levels, gains", [([-50], [33.0]), ([-50, -30], [33.0, float("nan")]), ([-30, -30], [33, 31])])
def test_bad_inputs_fail(levels, gains):
    with pytest.raises(ValueError):
        input_p1db(levels, gains)
