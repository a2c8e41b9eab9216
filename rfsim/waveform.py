"""Amplitude of a sampled sine of known frequency, read over whole periods.

A transient's samples v(t) (times increasing, steps need not be equal) hold a tone of known frequency f.
Over the last n whole periods, v = c + a cos(w t) + b sin(w t) is fitted by least squares and the
amplitude sqrt(a^2 + b^2) returned (peak, the units of v). Whole periods keep the fit unbiased by a
part-period; the offset column absorbs a DC level. The fit uses the simulator's own points: no
resampling, so what is read is what the integrator computed.
"""

from __future__ import annotations

import math

import numpy as np


class WaveformError(ValueError):
    """Samples that cannot give an amplitude: not finite, too few, not increasing or too short."""


def sine_fit(t, v, f_hz: float, periods: int | None = None):
    """(amplitude, phase in rad, offset) of v = offset + amplitude cos(w t + phase) over whole periods.

    periods: how many whole periods at the end of the record to fit (default: as many as it holds).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise WaveformError(f"the tone frequency must be a positive number, not {f_hz!r}")
    if t.size < 8:
        raise WaveformError(f"{t.size} samples: too few for a sine fit")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("the samples hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("sample times do not increase")
    period = 1.0 / f_hz
    held = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if held < 1:
        raise WaveformError(f"the record ({t[-1] - t[0]:.3g} s) is shorter than one period ({period:.3g} s)")
    n = held if periods is None else int(periods)
    if n < 1 or n > held:
        raise WaveformError(f"{periods} whole periods asked, the record holds {held}")
    start = t[-1] - n * period * (1 + 1e-12)  # tolerance: a record of exactly n periods keeps its first point
    sel = t >= start
    if sel.sum() < 8:
        raise WaveformError(f"{sel.sum()} samples in the last {n} period(s): too few for a sine fit")
    w = 2 * math.pi * f_hz
    ts = t[sel]
    a = np.vstack([np.ones_like(ts), np.cos(w * ts), np.sin(w * ts)]).T
    (c, ca, sb), *_ = np.linalg.lstsq(a, v[sel], rcond=None)
    # ca cos + sb sin = A cos(w t + phase) with A cos(phase) = ca, -A sin(phase) = sb
    return float(math.hypot(ca, sb)), float(math.atan2(-sb, ca)), float(c)


def amplitude(t, v, f_hz: float, periods: int | None = None) -> float:
    """Peak amplitude of the tone at f_hz in the samples (t, v), fitted over the last whole periods."""
    return sine_fit(t, v, f_hz, periods)[0]
