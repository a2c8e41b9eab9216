"""model/linearity.py: P1dB read from a one-tone power sweep."""

import pytest

from model import linearity


def test_p1db_between_levels():
    gains = {-30.0: 14.0, -10.0: 13.8, -5.0: 13.5, 0.0: 12.5}
    assert linearity.p1db_from_sweep(gains) == pytest.approx(-2.5)
    gains[0.0] = 12.0
    assert linearity.p1db_from_sweep(gains) == pytest.approx(-5.0 + 5.0 * 0.5 / 1.5)


def test_p1db_with_levels_in_either_order():
    rising = {-30.0: 14.0, -6.0: 13.6, -3.0: 12.6, 0.0: 11.0}
    falling = dict(reversed(list(rising.items())))
    assert linearity.p1db_from_sweep(rising) == pytest.approx(linearity.p1db_from_sweep(falling))
    assert linearity.p1db_from_sweep(rising) == pytest.approx(-6.0 + 3.0 * (1.0 - 0.4) / (1.4 - 0.4))


def test_no_compression_gives_none():
    assert linearity.p1db_from_sweep({-30.0: 14.0, 0.0: 13.5}) is None
    assert linearity.p1db_from_sweep({-30.0: 14.0, 0.0: 15.0}) is None


@pytest.mark.parametrize("gains", [{}, {-30.0: 14.0}, {-30.0: 14.0, 0.0: float("nan")}])
def test_too_few_or_garbled_levels_fail(gains):
    with pytest.raises(linearity.LinearityError):
        linearity.p1db_from_sweep(gains)
