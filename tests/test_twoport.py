"""rfsim/twoport.py: Rollett's K, mu and local minima against answers worked by hand."""

import numpy as np
import pytest

from rfsim.twoport import local_minima, mu, rollett_k


def test_matched_attenuator():
    # 6.02 dB matched pad: S11 = S22 = 0, S21 = S12 = 0.5. Delta = -0.25, |Delta|^2 = 0.0625.
    # K = (1 - 0 - 0 + 0.0625) / (2 * 0.25) = 2.125;  mu = (1 - 0) / (|0 - 0| + 0.25) = 4.
    assert rollett_k(0, 0.5, 0.5, 0) == pytest.approx(2.125, rel=1e-12)
    assert mu(0, 0.5, 0.5, 0) == pytest.approx(4.0, rel=1e-12)


def test_real_active_two_port():
    # S11 = S22 = 0.5, S12 = 0.1, S21 = 2: Delta = 0.25 - 0.2 = 0.05, |Delta|^2 = 0.0025.
    # K = (1 - 0.25 - 0.25 + 0.0025) / (2 * 0.2) = 1.25625.
    #   (Delta with + S12 S21 would give 1.75625; a missing factor 2 gives 2.5125.)
    # mu = (1 - 0.25) / (|0.5 - 0.05 * 0.5| + 0.2) = 0.75 / 0.675 = 1.11111.
    assert rollett_k(0.5, 0.1, 2.0, 0.5) == pytest.approx(1.25625, rel=1e-12)
    assert mu(0.5, 0.1, 2.0, 0.5) == pytest.approx(0.75 / 0.675, rel=1e-12)


def test_complex_two_port_catches_a_missing_conjugate():
    # S11 = 0.3j, S22 = -0.4, S12 = 0.05, S21 = 3j.
    # S11 S22 = -0.12j, S12 S21 = 0.15j, Delta = -0.27j, |Delta|^2 = 0.0729.
    # K = (1 - 0.09 - 0.16 + 0.0729) / (2 * 0.15) = 0.8229 / 0.3 = 2.743.
    # Delta conj(S11) = (-0.27j)(-0.3j) = -0.081, S22 - that = -0.319.
    # mu = (1 - 0.09) / (0.319 + 0.15) = 0.91 / 0.469 = 1.940299  (without the conjugate: 0.91/0.631 = 1.442).
    assert rollett_k(0.3j, 0.05, 3j, -0.4) == pytest.approx(2.743, rel=1e-12)
    assert mu(0.3j, 0.05, 3j, -0.4) == pytest.approx(0.91 / 0.469, rel=1e-12)


def test_potentially_unstable_case_below_one():
    # S11 = 0.9, S22 = 0.9, S12 = 0.2, S21 = 2: Delta = 0.81 - 0.4 = 0.41, |Delta|^2 = 0.1681.
    # K = (1 - 0.81 - 0.81 + 0.1681) / 0.8 = -0.4519 / 0.8 = -0.564875;
    # mu = (1 - 0.81) / (|0.9 - 0.41 * 0.9| + 0.4) = 0.19 / 0.931.
    assert rollett_k(0.9, 0.2, 2.0, 0.9) == pytest.approx(-0.564875, rel=1e-12)
    assert mu(0.9, 0.2, 2.0, 0.9) == pytest.approx(0.19 / 0.931, rel=1e-12)


def test_arrays_over_frequency_keep_their_order():
    s11 = np.array([0.0, 0.5])
    s12 = np.array([0.5, 0.1])
    s21 = np.array([0.5, 2.0])
    s22 = np.array([0.0, 0.5])
    np.testing.assert_allclose(rollett_k(s11, s12, s21, s22), [2.125, 1.25625], rtol=1e-12)
    np.testing.assert_allclose(rollett_k(s11[::-1], s12[::-1], s21[::-1], s22[::-1]), [1.25625, 2.125],
                               rtol=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), complex(float("nan"), 0)])
def test_garbled_s_parameter_fails(bad):
    with pytest.raises(ValueError):
        rollett_k(np.array([0.1, bad]), 0.1, 2.0, 0.2)
    with pytest.raises(ValueError):
        mu(0.1, 0.1, np.array([2.0, bad]), 0.2)


def test_unilateral_has_no_k():
    with pytest.raises(ValueError):
        rollett_k(0.1, 0.0, 2.0, 0.2)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        rollett_k(np.zeros(3), np.ones(2), np.ones(3), np.zeros(3))


def test_local_minima_two_unequal_both_orders():
    curve = [3.0, 2.0, 0.5, 2.5, 1.8, 0.8, 1.5, 3.0, 4.0]   # minima at 2 (0.5, deeper) and 5 (0.8)
    assert local_minima(curve) == [2, 5]
    assert min(local_minima(curve), key=lambda i: curve[i]) == 2
    mirror = curve[::-1]                                      # minima at 3 (0.8) and 6 (0.5, deeper)
    assert local_minima(mirror) == [3, 6]
    assert min(local_minima(mirror), key=lambda i: mirror[i]) == 6


def test_local_minima_ends():
    assert local_minima([3.0, 2.0, 1.0]) == [2]        # falling: the last point
    assert local_minima([1.0, 2.0, 3.0]) == [0]        # rising: the first point
    assert local_minima([1.0, 2.0, 0.5]) == [0, 2]     # both ends lower than their neighbours


def test_local_minima_not_maxima():
    # a sign slip (maxima) would return [1]
    assert local_minima([0.0, 5.0, 0.1]) == [0, 2]


@pytest.mark.parametrize("bad", [[1.0], [], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]],
                                 [0.0, float("inf")]])
def test_local_minima_garbled_fails(bad):
    with pytest.raises(ValueError):
        local_minima(bad)
