import math

import numpy as np
import pytest

from model.linearity import (LinearityError, available_power_dbm, block_spectrum, emf_amplitude,
                             fitted_frequencies, intercept_amplitude, intercept_from_products, third_order_products,
                             third_order_slope)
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
    window = 10e-9  # one common period of the two tones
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


def test_available_power():
    # V^2 / (8 R) of a peak EMF: 0.2 V gives 0.1 mW, and 20 mV the -30 dBm test level
    assert available_power_dbm(0.2) == pytest.approx(-10.0, abs=1e-12)
    assert available_power_dbm(0.02) == pytest.approx(-30.0, abs=1e-12)
    assert emf_amplitude(-10.0) == pytest.approx(0.2, rel=1e-12)
    assert emf_amplitude(-20.0) == pytest.approx(math.sqrt(0.004), rel=1e-12)
    with pytest.raises(LinearityError):
        available_power_dbm(0.0)


# BLOCK RUN INPUT

GOOD = {"p": {6.0e9: 0.05, 6.1e9: 0.03}}
FIT = [5.9e9, 6.0e9, 6.1e9, 6.2e9]


@pytest.mark.parametrize("case", ["missing", "extra", "nan", "frequency", "window", "name"])
def test_block_run_refuses_bad_input(case, tmp_path):
    ports, drive, window, name = ["p"], {"p": dict(GOOD["p"])}, 10e-9, "spectrum"
    if case == "missing":
        ports = ["p", "q"]
    elif case == "extra":
        drive["q"] = {6.0e9: 0.01}
    elif case == "nan":
        drive["p"][6.0e9] = complex(float("nan"), 0)
    elif case == "frequency":
        drive["p"][-6.0e9] = 0.01
    elif case == "window":
        window = 3.3e-9
    elif case == "name":
        name = "spectrum run"
    with pytest.raises(LinearityError):
        block_spectrum(name, "rload p 0 100", ports, drive, FIT, window, tmp_path)
    assert not list(tmp_path.iterdir())  # refused before any deck was written


def test_slope_of_a_third_order_product():
    assert third_order_slope(1e-6, 8e-6 * 10 ** (0 / 20), (-25.0, -25.0 + 20 * math.log10(2))) == pytest.approx(3.0)
    with pytest.raises(LinearityError, match="not 3"):
        third_order_slope(1e-6, 32e-6, (-25.0, -25.0 + 20 * math.log10(2)))
    with pytest.raises(LinearityError, match="do not rise"):
        third_order_slope(1e-6, 8e-6, (-19.0, -25.0))
    with pytest.raises(LinearityError):
        third_order_slope(0.0, 8e-6, (-25.0, -19.0))


# BLOCK RUN, KNOWN CONDUCTANCE

def test_cubic_conductance_through_ngspice(tmp_path):
    # I = g1 V + g3 V^3 drawn from the port, unequal tones with phases, so a swapped tone, a lost
    # conjugate or a sine-for-cosine phase would show
    g1, g3 = 0.01, 0.2
    p1, p2 = 0.05 * np.exp(0.7j), 0.03 * np.exp(-1.2j)
    body = f"bnl p 0 i = {g1}*v(p) + {g3}*v(p)*v(p)*v(p)"
    read, others = fitted_frequencies(6.0e9, 6.1e9)
    voltages, currents = block_spectrum("cubic", body, ["p"], {"p": {6.0e9: p1, 6.1e9: p2}}, read + others,
                                        10e-9, tmp_path)
    current = currents["p"]
    lower = 0.75 * g3 * p1 ** 2 * np.conj(p2)
    upper = 0.75 * g3 * p2 ** 2 * np.conj(p1)
    fundamental = g1 * p1 + g3 * (0.75 * abs(p1) ** 2 + 1.5 * abs(p2) ** 2) * p1
    assert abs(current[5.9e9] - lower) <= 0.01 * abs(lower), f"{current[5.9e9]} against {lower}"
    assert abs(current[6.2e9] - upper) <= 0.01 * abs(upper), f"{current[6.2e9]} against {upper}"
    assert abs(current[6.0e9] - fundamental) <= 1e-3 * abs(fundamental)
    assert abs(voltages["p"][6.1e9] - p2) <= 1e-3 * abs(p2)


def test_floating_cubic_between_two_ports(tmp_path):
    # I = g3 (Va - Vb)^3 from a to b: the products enter at a and leave at b, with the difference drive
    g3 = 0.5
    pa, pb = (0.04, 0.03j), (-0.01, 0.015)
    body = f"bnl a b i = {g3}*(v(a)-v(b))*(v(a)-v(b))*(v(a)-v(b))\nrla a 0 1k\nrlb b 0 1k"
    drive = {"a": {6.1e9: pa[0], 6.0e9: pa[1]}, "b": {6.1e9: pb[0], 6.0e9: pb[1]}}
    read, others = fitted_frequencies(6.1e9, 6.0e9)
    _, currents = block_spectrum("floating", body, ["a", "b"], drive, read + others, 10e-9, tmp_path)
    d1, d2 = pa[0] - pb[0], pa[1] - pb[1]
    upper = 0.75 * g3 * d1 ** 2 * np.conj(d2)  # 2 f1 - f2 with f1 = 6.1 GHz is the upper product
    assert abs(currents["a"][6.2e9] - upper) <= 0.01 * abs(upper)
    assert abs(currents["b"][6.2e9] + upper) <= 0.01 * abs(upper)


def test_drive_at_a_second_order_frequency_reaches_the_port(tmp_path):
    # the model drives the products back into the block: a 0.1 GHz term must arrive as asked, within the
    # DC block's 0.16 ohm at that frequency
    _, currents = block_spectrum("mixed", "rload p 0 100", ["p"], {"p": {6.0e9: 0.05, 0.1e9: 0.01j}},
                                 [0.1e9, 6.0e9], 10e-9, tmp_path)
    assert abs(currents["p"][0.1e9] - 0.01j / 100) <= 3e-3 * 1e-4
    assert abs(currents["p"][6.0e9] - 0.05 / 100) <= 1e-3 * 5e-4
