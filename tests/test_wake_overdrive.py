"""benches/wake.py and benches/overdrive.py: their figures from synthetic records of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import overdrive  # noqa: E402
import wake  # noqa: E402
from rfsim.waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 5e-12


def en_wave(t, rises=wake.RISES, falls=wake.FALLS):
    """EN at the pin: low, then high from each rise to the next fall (100 ps edges)."""
    v = np.zeros_like(t)
    for k, r in enumerate(rises):
        f = falls[k] if k < len(falls) else np.inf
        v = np.maximum(v, VDD * np.clip((t - r) / 100e-12, 0, 1) * np.clip((f + 100e-12 - t) / 100e-12, 0, 1))
    return v


def wake_record(taus, asleep=0.001, awake=0.05):
    """v(outp, outn): the 6 GHz tone at `asleep` V while EN is low; from each EN 50 % point it rises to
    `awake` as 1 - exp(-t / tau) (tau None: the cycle never wakes)."""
    t = np.arange(0, wake.STOP + STEP / 2, STEP)
    en = en_wave(t)
    amp = np.full_like(t, asleep)
    for k, (r, tau) in enumerate(zip(wake.RISES, taus)):
        f = wake.FALLS[k] if k < len(wake.FALLS) else np.inf
        start = r + 50e-12
        on = (t >= start) & (t < f)
        if tau is not None:
            amp[on] = asleep + (awake - asleep) * (1 - np.exp(-(t[on] - start) / tau))
    return t, amp * np.sin(2 * math.pi * wake.TONE_HZ * t), en


def within(tau):
    """The time for 1 - exp(-t / tau) to come within 0.5 dB of 1 (asleep level neglected)."""
    return tau * math.log(1 / (1 - 10 ** (-0.5 / 20)))


def test_wake_time_known_answer_worst_cycle_either_order():
    # taus 8, 12 and 10 ns: 23.0, 34.6 and 28.8 ns (to one 6 GHz period); the worst is the 12 ns cycle
    # wherever it stands, and a factor 2 in the time or a swapped reference would show
    for taus in ((8e-9, 12e-9, 10e-9), (12e-9, 8e-9, 10e-9)):
        out = wake.figures(*wake_record(taus), VDD)
        assert out["wake_ns"] == pytest.approx(within(12e-9) * 1e9, abs=0.4)
        assert out["wake_unsettled"] == 0
        assert out["wake_on_off_db"] == pytest.approx(20 * math.log10(0.05 / 0.001), abs=0.05)
    out = wake.figures(*wake_record((8e-9, 12e-9, 10e-9)), VDD)
    assert out["wake1_ns"] == pytest.approx(within(8e-9) * 1e9, abs=0.4)
    assert out["wake3_ns"] == pytest.approx(within(10e-9) * 1e9, abs=0.4)


def test_sleep_spread_is_the_slower_short_sleep_less_the_long_sleep():
    # short sleeps slower by 4 and 2 ns of tau, in either order: 11.5 ns; a short sleep that is faster
    # gives a negative spread, not its absolute value
    for taus in ((8e-9, 12e-9, 10e-9), (8e-9, 10e-9, 12e-9)):
        out = wake.figures(*wake_record(taus), VDD)
        assert out["wake_sleep_spread_ns"] == pytest.approx((within(12e-9) - within(8e-9)) * 1e9, abs=0.4)
    out = wake.figures(*wake_record((12e-9, 8e-9, 10e-9)), VDD)
    assert out["wake_sleep_spread_ns"] == pytest.approx((within(10e-9) - within(12e-9)) * 1e9, abs=0.4)


def test_a_cycle_that_never_wakes_prints_its_window_and_counts():
    out = wake.figures(*wake_record((8e-9, None, 10e-9)), VDD)
    assert out["wake_unsettled"] == 1
    assert out["wake2_ns"] == pytest.approx((wake.FALLS[1] - wake.RISES[1]) * 1e9, abs=0.2)
    assert out["wake_ns"] > 100


def test_three_cycles_that_never_wake_cannot_pass_on_each_other():
    out = wake.figures(*wake_record((None, None, None)), VDD)
    assert out["wake_unsettled"] == 3
    assert out["wake_ns"] > 100


def test_wake_refuses_a_record_with_the_wrong_en_edges():
    t, vd, en = wake_record((8e-9, 12e-9, 10e-9))
    with pytest.raises(WaveformError):
        wake.figures(t, vd, np.where(t > wake.RISES[2] - 1e-9, 0.0, en), VDD)


def overdrive_record(tau_rec, tau_ring, small=0.07, gain=20.0):
    """v(outp, outn) of the recovery run (tone back at `small` after the burst, reached as
    1 - 0.5 exp(-t / tau_rec)) and of the ringing run (a 1.3 GHz ring from the burst's level decaying
    as exp(-t / tau_ring)). The burst itself reads small * gain."""
    t = np.arange(0, overdrive.STOP + STEP / 2, STEP)
    w = 2 * math.pi * overdrive.TONE_HZ
    amp = np.where(t < overdrive.BURST_ON, small, small * gain)
    after = t >= overdrive.BURST_OFF
    dt = t[after] - overdrive.BURST_OFF
    amp[after] = small * (1 - 0.5 * np.exp(-dt / tau_rec))
    recovery = amp * np.sin(w * t)
    ringing = np.where(t < overdrive.BURST_OFF, amp * np.sin(w * t), 0.0)
    ringing[after] = small * gain * np.exp(-dt / tau_ring) * np.sin(2 * math.pi * 1.3e9 * dt)
    return t, recovery, ringing


def test_recovery_known_answer():
    # 0.5 exp(-t / 4 ns) falls inside 0.5 dB (5.6 %) at 4 ns ln(0.5 / 0.0559) = 8.76 ns
    t, rec, _ = overdrive_record(4e-9, 1e-9)
    level, time = overdrive.recovery(t, rec)
    assert level == pytest.approx(0.07, rel=1e-3)
    assert time == pytest.approx(4e-9 * math.log(0.5 / (1 - 10 ** (-0.5 / 20))), abs=0.4e-9)


def test_ringing_known_answer_and_a_sustained_ring():
    # from 20 times the small-signal level to 1 % of it: exp(-t / 2 ns) = 1 / 2000 at 15.2 ns. The figure
    # is the end of the first 2 ns window (a grid from the burst's end) whose RMS reads below the level; a
    # window reads the ring about 1.4 ns before its end, so 15.2 to 19.2 ns (a factor 2 in tau gives 30)
    t, _, ring = overdrive_record(4e-9, 2e-9)
    decay, end_db = overdrive.ringing(t, ring, 0.07)
    assert 2e-9 * math.log(2000) <= decay <= 2e-9 * math.log(2000) + 2 * overdrive.RING_WINDOW
    assert end_db < -40
    t, _, ring = overdrive_record(4e-9, 1.0)  # a ring that does not decay
    decay, end_db = overdrive.ringing(t, ring, 0.07)
    assert decay == math.inf
    assert end_db > 20
