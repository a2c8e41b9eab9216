"""benches/stability.py: the greatest reflection above the band reads 10 to 30 GHz alone."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stability  # noqa: E402


def sweep(s11, s22, freq=(5e9, 12e9, 25e9)):
    return {"scale": np.array(freq, complex), "s11": np.array(s11, complex), "s22": np.array(s22, complex)}


def test_band_points_are_left_out():
    assert stability.reflection_above_band(sweep([1.5, 0.4, -0.6j], [0.9, 0.2, 0.7])) == pytest.approx((0.6, 0.7))


def test_greatest_in_either_order():
    assert stability.reflection_above_band(sweep([0, 0.3, 0.8], [0, 0.8, 0.3])) == pytest.approx((0.8, 0.8))
    assert stability.reflection_above_band(sweep([0, 0.8, 0.3], [0, 0.3, 0.8])) == pytest.approx((0.8, 0.8))


def test_sweep_below_ten_gigahertz_fails():
    with pytest.raises(ValueError):
        stability.reflection_above_band(sweep([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], freq=(1e9, 5e9, 9e9)))
