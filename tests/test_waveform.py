"""rfsim/waveform.py: amplitude of a sampled sine over whole periods."""

import math

import numpy as np
import pytest

from rfsim.waveform import WaveformError, amplitude, sine_fit, tones_fit


def uneven_times(t_end, n, seed=1):
    t = np.sort(np.random.default_rng(seed).uniform(0, t_end, n))
    return np.r_[0.0, t, t_end]


def test_known_amplitude_phase_offset_uneven_steps():
    # 0.3 V at 4 GHz, 0.7 rad, on 0.2 V: a factor 2 (peak-to-peak) or a lost offset would show
    t = uneven_times(5e-9, 3000)
    v = 0.2 + 0.3 * np.cos(2 * math.pi * 4e9 * t + 0.7)
    a, ph, c = sine_fit(t, v, 4e9)
    assert a == pytest.approx(0.3, rel=1e-9)
    assert ph == pytest.approx(0.7, abs=1e-9)
    assert c == pytest.approx(0.2, abs=1e-9)


def test_other_tone_and_harmonic_do_not_leak_over_whole_periods():
    # 10 GHz, 1.0 V, with a 20 GHz harmonic of 0.1 V and a 4 GHz tone of 0.5 V: over 1 ns (10 and 4 whole
    # periods, 20 of the harmonic) the fit at 10 GHz reads 1.0 and at 4 GHz 0.5 (to 1e-4: the first and last
    # samples of a whole-period window are one phase counted twice, a leak of order 1/samples)
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * math.pi * 10e9 * t) + 0.1 * np.sin(2 * math.pi * 20e9 * t + 1) + 0.5 * np.cos(2 * math.pi * 4e9 * t)
    assert amplitude(t, v, 10e9, periods=10) == pytest.approx(1.0, rel=1e-4)
    assert amplitude(t, v, 4e9, periods=4) == pytest.approx(0.5, rel=1e-4)


def test_reads_the_end_of_the_record():
    # a tone that grows from 0 to 1 V and then holds: the last whole periods see 1 V, not the ramp
    t = np.linspace(0, 4e-9, 40001)
    env = np.clip(t / 1e-9, 0, 1)
    v = env * np.sin(2 * math.pi * 5e9 * t)
    assert amplitude(t, v, 5e9, periods=10) == pytest.approx(1.0, rel=1e-6)
    assert amplitude(t, v, 5e9) < 0.9  # the whole record includes the ramp


def test_two_amplitudes_in_both_orders():
    t = np.linspace(0, 2e-9, 4001)
    a = 0.8 * np.sin(2 * math.pi * 4e9 * t)
    b = 0.4 * np.sin(2 * math.pi * 4e9 * t)
    assert amplitude(t, a, 4e9) / amplitude(t, b, 4e9) == pytest.approx(2.0, rel=1e-9)
    assert amplitude(t, b, 4e9) / amplitude(t, a, 4e9) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "inf", "short", "few", "order", "shape", "freq0", "freqnan",
                                  "too_many_periods"])
def test_garbled_input_fails(case):
    t = np.linspace(0, 2e-9, 2001)
    v = np.sin(2 * math.pi * 4e9 * t)
    f, periods = 4e9, None
    if case == "nan":
        v[100] = np.nan
    elif case == "inf":
        t[-1] = np.inf
    elif case == "short":
        t, v = t[:100], v[:100]           # 0.1 ns: less than one 0.25 ns period
    elif case == "few":
        t, v = t[::400], v[::400]         # 6 points
    elif case == "order":
        t[10], t[11] = t[11], t[10]
    elif case == "shape":
        v = v[:-1]
    elif case == "freq0":
        f = 0.0
    elif case == "freqnan":
        f = float("nan")
    elif case == "too_many_periods":
        periods = 9                       # the record holds 8
    with pytest.raises(WaveformError):
        sine_fit(t, v, f, periods)


# MULTI-TONE FIT

TONES = {6.0e9: 0.3 * np.exp(0.4j), 6.1e9: 0.12 * np.exp(-2.1j), 5.9e9: 2e-3 * np.exp(1.3j), 6.2e9: 5e-4j}


def multitone(t, tones, offset=0.05):
    return offset + sum((p * np.exp(2j * math.pi * f * t)).real for f, p in tones.items())


def test_multitone_phasors_uneven_steps():
    # two strong tones and two weak products, 1 ps mean step over 15 ns, the last 10 ns fitted
    t = uneven_times(15e-9, 15000)
    found = tones_fit(t, multitone(t, TONES), list(TONES), 10e-9)
    assert set(found) == set(TONES)
    for f, p in TONES.items():
        assert abs(found[f] - p) <= 1e-6 * abs(p), f"{f:.4g} Hz: {found[f]} against {p}"


def test_multitone_order_does_not_matter():
    t = uneven_times(12e-9, 12000, seed=2)
    v = multitone(t, TONES)
    forward = tones_fit(t, v, sorted(TONES), 10e-9)
    backward = tones_fit(t, v, sorted(TONES, reverse=True), 10e-9)
    for f in TONES:
        assert backward[f] == pytest.approx(forward[f], rel=1e-9, abs=1e-15)


def test_multitone_reads_the_end_of_the_record():
    # a start-up transient (decaying 1 GHz ring) before the window does not reach the fit
    t = uneven_times(20e-9, 20000, seed=3)
    v = multitone(t, TONES) + np.where(t < 9e-9, np.sin(2 * math.pi * 1e9 * t), 0.0)
    found = tones_fit(t, v, list(TONES), 10e-9)
    assert abs(found[6.1e9] - TONES[6.1e9]) <= 1e-6 * abs(TONES[6.1e9])


@pytest.mark.parametrize("case", ["nan", "order", "shape", "window_long", "window_zero", "few", "duplicate",
                                  "freq0", "no_freqs"])
def test_multitone_garbled_input_fails(case):
    t = np.linspace(0, 12e-9, 12001)
    v = multitone(t, TONES)
    freqs, window = list(TONES), 10e-9
    if case == "nan":
        v[5000] = np.nan
    elif case == "order":
        t[100], t[101] = t[101], t[100]
    elif case == "shape":
        v = v[:-1]
    elif case == "window_long":
        window = 13e-9
    elif case == "window_zero":
        window = 0.0
    elif case == "few":
        t, v = t[::400], v[::400]        # 26 points in the window: fewer than four a period at 6.2 GHz
    elif case == "duplicate":
        freqs = [6.0e9, 6.1e9, 6.0e9]
    elif case == "freq0":
        freqs = [0.0, 6.0e9]
    elif case == "no_freqs":
        freqs = []
    with pytest.raises(WaveformError):
        tones_fit(t, v, freqs, window)
