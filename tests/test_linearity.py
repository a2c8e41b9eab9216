import math

import numpy as np
import pytest

from model.linearity import (LinearityError, NoCompression, available_power_dbm, block_im3, common_period,
                             emf_amplitude, fitted_frequencies, intercept_amplitude, intercept_from_products,
                             p1db_amplitude, third_order_products)
from rfsim.waveform import tones_fit


def db(ratio):
    return 20 * math.log10(ratio)


# CUBIC

def test_intercept_of_a_known_cubic():
    assert intercept_amplitude(3.0, -1.0) == pytest.approx(2.0, rel=1e-12)
    assert intercept_amplitude(-3.0, 1.0) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(LinearityError):
        intercept_amplitude(1.0, 0.0)


@pytest.mark.parametrize("f1, f2", [(6.0e9, 6.1e9), (6.1e9, 6.0e9)])
def test_products_in_either_order(f1, f2):
    assert third_order_products(f1, f2) == (5.9e9, 6.2e9)


@pytest.mark.parametrize("f1, f2", [(6.0e9, 6.1e9), (6.1e9, 6.0e9)])
def test_sampled_cubic_gives_its_intercept(f1, f2):
    # 20 mV a tone on a cubic whose intercept is 2.31 V: compression moves the fundamental by 0.001 dB
    a1, a3, amplitude = 0.2, -0.05, 0.02
    expected = math.sqrt(4 / 3 * abs(a1 / a3))
    read, others = fitted_frequencies(f1, f2)
    window = common_period([f1, f2])
    t = np.sort(np.random.default_rng(4).uniform(0, 2 * window, 20000))
    x = amplitude * np.cos(2 * math.pi * f1 * t + 0.3) + amplitude * np.cos(2 * math.pi * f2 * t - 1.1)
    y = tones_fit(t, a1 * x + a3 * x ** 3, read + others, window)
    lower, upper = third_order_products(f1, f2)
    low_tone, high_tone = sorted((f1, f2))
    from_lower = intercept_from_products(amplitude, y[low_tone], y[lower])
    from_upper = intercept_from_products(amplitude, y[high_tone], y[upper])
    assert abs(db(from_lower / expected)) < 0.01
    assert abs(db(from_upper / expected)) < 0.01


def test_intercept_from_products_needs_a_product():
    with pytest.raises(LinearityError):
        intercept_from_products(0.02, 1e-3, 0.0)


def test_p1db_of_a_compressive_cubic():
    ratio = -0.3
    expected = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) / abs(ratio))
    assert abs(db(p1db_amplitude(ratio) / expected)) < 0.01


def test_p1db_of_a_complex_ratio_is_one_db_down():
    ratio = -0.3 + 0.2j
    amplitude = p1db_amplitude(ratio)
    assert abs(1 + 0.75 * ratio * amplitude ** 2) == pytest.approx(10 ** (-1 / 20), rel=1e-12)
    assert amplitude > p1db_amplitude(-0.3)  # the quadrature part holds the magnitude up


@pytest.mark.parametrize("ratio", [0.3, 0.0, -0.01 + 1j])
def test_no_compression(ratio):
    with pytest.raises(NoCompression):
        p1db_amplitude(ratio)


def test_p1db_refuses_a_non_finite_ratio():
    with pytest.raises(LinearityError):
        p1db_amplitude(complex(float("nan"), 0))


def test_available_power():
    # V^2 / (8 R) of a peak EMF: 0.2 V gives 0.1 mW, and 20 mV the -30 dBm test level
    assert available_power_dbm(0.2) == pytest.approx(-10.0, abs=1e-12)
    assert available_power_dbm(0.02) == pytest.approx(-30.0, abs=1e-12)
    assert emf_amplitude(-10.0) == pytest.approx(0.2, rel=1e-12)
    assert emf_amplitude(-20.0) == pytest.approx(math.sqrt(0.004), rel=1e-12)
    with pytest.raises(LinearityError):
        available_power_dbm(0.0)


# BLOCK RUN INPUT

GOOD = {"p": (0.05, 0.03)}


@pytest.mark.parametrize("case", ["missing", "extra", "nan", "inf", "single", "equal_tones", "zero_drive",
                                  "ratio", "name"])
def test_block_run_refuses_bad_input(case, tmp_path):
    ports, phasors, f1, f2, ratio, name = ["p"], dict(GOOD), 6.0e9, 6.1e9, 2.0, "im3"
    if case == "missing":
        ports = ["p", "q"]
    elif case == "extra":
        phasors["q"] = (0.01, 0.01)
    elif case == "nan":
        phasors["p"] = (complex(float("nan"), 0), 0.03)
    elif case == "inf":
        phasors["p"] = (0.05, float("inf"))
    elif case == "single":
        phasors["p"] = 0.05
    elif case == "equal_tones":
        f2 = f1
    elif case == "zero_drive":
        phasors["p"] = (0, 0)
    elif case == "ratio":
        ratio = 1.0
    elif case == "name":
        name = "im3 run"
    with pytest.raises(LinearityError):
        block_im3(name, "rload p 0 100", ports, phasors, f1, f2, tmp_path, level_ratio=ratio)
    assert not list(tmp_path.iterdir())  # refused before any deck was written


# BLOCK RUN, KNOWN CONDUCTANCE

def test_cubic_conductance_through_ngspice(tmp_path):
    # I = g1 V + g3 V^3 drawn from the port, unequal tones with phases, so a swapped tone, a lost
    # conjugate or a sine-for-cosine phase would show
    g1, g3 = 0.01, 0.2
    p1, p2 = 0.05 * np.exp(0.7j), 0.03 * np.exp(-1.2j)
    body = f"bnl p 0 i = {g1}*v(p) + {g3}*v(p)*v(p)*v(p)"
    found = block_im3("cubic", body, ["p"], {"p": (p1, p2)}, 6.0e9, 6.1e9, tmp_path)
    current = found.currents["p"]
    lower = 0.75 * g3 * p1 ** 2 * np.conj(p2)
    upper = 0.75 * g3 * p2 ** 2 * np.conj(p1)
    fundamental = g1 * p1 + g3 * (0.75 * abs(p1) ** 2 + 1.5 * abs(p2) ** 2) * p1
    assert abs(current[5.9e9] - lower) <= 0.01 * abs(lower), f"{current[5.9e9]} against {lower}"
    assert abs(current[6.2e9] - upper) <= 0.01 * abs(upper), f"{current[6.2e9]} against {upper}"
    assert abs(current[6.0e9] - fundamental) <= 1e-3 * abs(fundamental)
    assert found.slope == pytest.approx(3.0, abs=0.1)
    assert abs(found.voltages["p"][6.1e9] - p2) <= 1e-3 * abs(p2)


def test_floating_cubic_between_two_ports(tmp_path):
    # I = g3 (Va - Vb)^3 from a to b: the products enter at a and leave at b, with the difference drive
    g3 = 0.5
    pa, pb = (0.04, 0.03j), (-0.01, 0.015)
    body = f"bnl a b i = {g3}*(v(a)-v(b))*(v(a)-v(b))*(v(a)-v(b))\nrla a 0 1k\nrlb b 0 1k"
    found = block_im3("floating", body, ["a", "b"], {"a": pa, "b": pb}, 6.1e9, 6.0e9, tmp_path)
    d1, d2 = pa[0] - pb[0], pa[1] - pb[1]
    upper = 0.75 * g3 * d1 ** 2 * np.conj(d2)  # 2 f1 - f2 with f1 = 6.1 GHz is the upper product
    assert (found.lower, found.upper) == (5.9e9, 6.2e9)
    assert abs(found.currents["a"][6.2e9] - upper) <= 0.01 * abs(upper)
    assert abs(found.currents["b"][6.2e9] + upper) <= 0.01 * abs(upper)
    assert found.slope == pytest.approx(3.0, abs=0.1)


def test_fifth_order_product_is_refused(tmp_path):
    # a conductance with no cubic term: its products at 2 f1 - f2 grow at 5 dB/dB
    body = "bnl p 0 i = 0.01*v(p) + 50*v(p)*v(p)*v(p)*v(p)*v(p)"
    with pytest.raises(LinearityError, match="not a third-order product"):
        block_im3("quintic", body, ["p"], {"p": (0.05, 0.05)}, 6.0e9, 6.1e9, tmp_path)
