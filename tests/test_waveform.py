"""rfsim/waveform.py: amplitude of a sampled sine over whole periods."""

import math

import numpy as np
import pytest

from rfsim.waveform import (WaveformError, amplitude, decay_time, envelope, rms_envelope, settle_time, sine_fit,
                            tones_fit)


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


def test_envelope_follows_a_step_in_amplitude():
    # 6 GHz, 10 mV for 5 ns, then 30 mV: periods wholly before 5 ns read 10 mV, wholly after 30 mV
    t = np.linspace(0, 10e-9, 100001)
    a = np.where(t < 5e-9, 0.01, 0.03)
    stamps, amps = envelope(t, a * np.sin(2 * math.pi * 6e9 * t + 0.3), 6e9)
    assert stamps.size == 60
    assert amps[stamps <= 5e-9 - 1e-12] == pytest.approx(0.01, rel=1e-4)
    assert amps[stamps - 1 / 6e9 >= 5e-9] == pytest.approx(0.03, rel=1e-4)


def test_envelope_refuses_coarse_or_garbled_records():
    t = np.linspace(0, 1e-9, 20)  # 3 samples a period at 6 GHz
    with pytest.raises(WaveformError):
        envelope(t, np.sin(2 * math.pi * 6e9 * t), 6e9)
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * math.pi * 6e9 * t)
    v[7] = np.nan
    with pytest.raises(WaveformError):
        envelope(t, v, 6e9)
    with pytest.raises(WaveformError):
        envelope(t[::-1], v, 6e9)
    with pytest.raises(WaveformError):
        envelope(t, np.sin(2 * math.pi * 6e9 * t), 6e9, start=0.5e-9, stop=2e-9)


def test_settle_time_of_an_exponential_rise():
    # a(t) = 1 - exp(-t / 10 ns) from 0: within 0.5 dB (a >= 0.944) after t = 10 ns ln(1 / 0.0559) = 28.8 ns
    times = np.arange(1, 2001) * 0.1e-9
    amps = 1 - np.exp(-times / 10e-9)
    tol = 1 - 10 ** (-0.5 / 20)
    assert settle_time(times, amps, 0.0, 1.0) == pytest.approx(10e-9 * math.log(1 / tol), abs=0.11e-9)
    # read from its start time: the same rise started at 50 ns gives the same figure
    assert settle_time(times + 50e-9, amps, 50e-9, 1.0) == pytest.approx(10e-9 * math.log(1 / tol), abs=0.11e-9)


def test_settle_time_reads_the_last_excursion_either_way():
    # in band, then 1 dB high at 40 ns, then 1 dB low at 60 ns: the last excursion (60 ns) counts, in
    # either order of the two excursions
    times = np.arange(1, 1001) * 0.1e-9
    for first, second in ((1.0, -1.0), (-1.0, 1.0)):
        db = np.zeros_like(times)
        db[np.abs(times - 40e-9) < 1e-9] = first
        db[np.abs(times - 60e-9) < 1e-9] = second
        assert settle_time(times, 10 ** (db / 20), 0.0, 1.0) == pytest.approx(61.1e-9, abs=0.11e-9)


def test_settle_time_is_infinite_when_it_never_settles():
    # a tone that never wakes, or one that ends 1 dB low, has not settled: never a zero or a pass
    times = np.arange(1, 101) * 1e-9
    assert settle_time(times, np.zeros_like(times), 0.0, 1.0) == math.inf
    assert settle_time(times, np.full_like(times, 10 ** (-1 / 20)), 0.0, 1.0) == math.inf
    with pytest.raises(WaveformError):
        settle_time(times, np.ones_like(times), 0.0, 0.0)
    with pytest.raises(WaveformError):
        settle_time(times, np.ones_like(times), 200e-9, 1.0)


def test_rms_envelope_reads_a_tone_of_unknown_frequency_and_ignores_dc():
    # 0.2 V at 1.3 GHz on 0.5 V: windows of 10 ns (13 whole periods) read 0.2 V; a lost sqrt(2) or the
    # DC left in would show
    t = np.linspace(0, 40e-9, 200001)
    stamps, amps = rms_envelope(t, 0.5 + 0.2 * np.sin(2 * math.pi * 1.3e9 * t), 10e-9)
    assert stamps == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9])
    assert amps == pytest.approx(0.2, rel=1e-3)


def test_rms_envelope_refuses_garbled_records():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(WaveformError):
        rms_envelope(t, np.sin(t), 20e-9)
    with pytest.raises(WaveformError):
        rms_envelope(t, np.sin(t), 0.0)
    v = np.sin(2 * math.pi * 1e9 * t)
    v[3] = np.inf
    with pytest.raises(WaveformError):
        rms_envelope(t, v, 1e-9)


def test_decay_time_of_a_ringing_tail():
    # a ring decaying as exp(-t / 5 ns) from 1 V falls below 10 mV at 5 ns ln(100) = 23.0 ns
    times = np.arange(1, 1001) * 0.1e-9
    assert decay_time(times, np.exp(-times / 5e-9), 0.0, 0.01) == pytest.approx(5e-9 * math.log(100), abs=0.11e-9)
    # a last burst counts, and a ring that never decays is infinite, never a pass
    amps = np.exp(-times / 5e-9)
    amps[600] = 0.5
    assert decay_time(times, amps, 0.0, 0.01) == pytest.approx(60.2e-9, abs=0.11e-9)
    assert decay_time(times, np.full_like(times, 0.02), 0.0, 0.01) == math.inf
    with pytest.raises(WaveformError):
        decay_time(times, amps, 0.0, -1.0)
